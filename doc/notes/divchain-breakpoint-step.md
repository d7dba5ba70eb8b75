# Divider chain: a time step that divides the clock period stops the run

Cause: at 5.2 GHz the bench's largest step was exactly 1/50 of the clock period. After 50 steps the simulator's time lay within rounding of the clock source's breakpoint, the remaining step was 4.8e-24 s, and the run stopped with "timestep too small" at 0.192 ns. The message named the replica's start-up transistor, which had nothing to do with it. The same deck ran with a largest step of 3.0, 3.8 or 5.0 ps.

A second case of the same fault stopped the slow corner at the end of the run, where the stop time, printed to seven digits, lay 2e-16 s from the clock's 34th period breakpoint.

Fix: the largest step is the period over 50.3183, slightly over 50 steps a cycle and never an exact divisor of the period, and the run stops 0.37 of a period after a clock edge.

Run: divider-chain bench, 5.2 GHz point, at tt and slow, by hand and through signoff sim.
