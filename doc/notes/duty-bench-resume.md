# Duty bench: the trim transient stops at the second resume after a code change

The duty bench runs its ten parallel searches in one transient and pauses it after every code change to read the buffer outputs. The run stops with "Timestep too small" (timestep 3.9e-24 s, reported at the replica's xqd) at the first time point of the second resume after any real change to the circuit, whatever was altered and whenever the pause falls.

Cause: not found yet. The same deck resumes three times without a fault when nothing is altered, and after a change of one resistor from 2000 to 2001 Ohm. A single altered trim source, ten altered sources, altered pulse sources, a stop condition set before the alteration, and trim inputs switched by altering their pull-up and pull-down resistors between 2 kOhm and 1 GOhm all fail in the same way at the same time point.

Fix: none yet. A way around it is still to be found, for example one transient for each code step started from a saved state, or code drivers that take their values from the logic through d_cosim.

Runs: hand runs of benches/duty.py at tt with mismatch seed 1 (extracted ring and replica, through benches/handrun.py), and probe sessions of its trim deck that resumed at 2.3, 5.0 or 6.36 ns and 7 and 8 ns.
