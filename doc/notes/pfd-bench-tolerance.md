# PFD bench: offsets not converged at the default tolerance

Cause: the offset is the fb delay at which the UP and DN charges of some 70 fC each cancel, so one picosecond is about 0.15 fC, 0.2 % of either charge. The default reltol of 1e-3 moved the offsets by up to 2.2 ps. For the first input stage at tt the spread read 4.30 ps at reltol 1e-3 and a 20 ps step, 5.24 ps at a 10 ps step, 6.59 ps at reltol 1e-4, and 5.81 and 5.82 ps at reltol 1e-5 and 3e-6.

Fix: the transients run at reltol 1e-5 and a 50 ps step (200 steps a cycle), which agree with reltol 3e-6 at a 20 ps step within 0.13 ps on every offset. The tighter tolerance made the operating point of the pump fail at the fast corner ("trouble with node fb", 80 CPU-seconds before the failure), and `noopiter`, which starts from gmin stepping, solves it in 2 s. The pump's DC sweep failed at its first point, 0.85 V, after the pump's unit sources became one device with ng = 2, and it now sweeps down from the top of the window.

Runs: PFD and pump bench at tt by hand with reltol 1e-3, 1e-4, 1e-5 and 3e-6 and steps of 10, 20 and 50 ps; the failing edge deck at fast with gmin, rshunt, itl and noopiter options.
