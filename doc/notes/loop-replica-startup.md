# Loop bench: the replica takes 30 ns to charge vbn

Cause: from a cold start the replica charges its 1.4 pF vbn capacitor slowly. In the all-transistor loop run vbn
was 0.93 V at 5 ns, 1.09 V at 10 ns and 1.46 V at 24 ns against 1.52 V settled. The ring kick at 2 ns found almost no
tail current and died out, the ring started by itself near 15 ns with a growing swing, and the first feedback edge
(22.9 ns) came before the bias had settled, so the initial phase error was not defined.

Fix: the bench first runs the replica's operating point alone (deck loop_bias, under a second of CPU) and holds vbn at
that value through a bench switch until the loop is released. The ring then runs at full swing from 2 ns.

Run: run folder s5, first attempt (pre-run data, loop_pre.txt), against the second attempt.
