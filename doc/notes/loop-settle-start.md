# Loop settling run: the fitted oscillator ignored its start phase

Cause: the behavioural oscillator holds its phase node at the start phase only through the operating point. The settling run starts from zero on every node (uic), so the node started at 0, the first feedback edge came 2.5 ns earlier than the bench placed the reference, and the loop started 5 ns out of phase instead of 300 ps.

Fix: the run sets the phase node with .ic as well.

A second fault in the same run: with trap integration at the default tolerance the run stopped with "timestep too small" at a reference edge, naming the replica's start-up transistor. With reltol 1e-4 it ran through, as did Gear integration; the bench keeps trap with reltol 1e-4.

Run: loop bench at tt, settling run, by hand.
