# Divider chain: the transient stalled at the slow corner

Cause: at the slow corner (125 C, hbt wcs) the 1.0 GHz point of the divider-chain bench stopped at 0.67 ns with "timestep too small" in an npn13G2 of the tap buffer. The step was capped at 1/50 of the input period, 20 ps at 1 GHz. Trap and gear integration both stopped at the same time, and the run completed with the step capped at 10 ps or less. The same stall had first been taken for a fault of the replica, which was the bias source of that run.

Fix: the bench caps the step at 1/50 of the input period or 10 ps, whichever is shorter. This costs about 5 s of CPU at the 1.0 and 1.8 GHz points.

Run: divider-chain bench (benches/divchain.py) at slow, 1.0 GHz point, with the 20 ps and the 10 ps cap.
