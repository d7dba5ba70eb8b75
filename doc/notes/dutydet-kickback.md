# Duty detector: comparator kickback swamped the compare nodes

Cause: in the first cut the comparator inputs hung on the swap switches with only their wiring and gate capacitance. Each clock edge kicked both nodes by 0.35 to 0.46 V, and the nodes recovered through the series resistance of the mux over several nanoseconds, so the differential voltage at the decision instant was off by several millivolts from the filtered value.

Fix: a 0.1 pF cap_cmim sits on each comparator input, after the swap switches. It takes up the kick and, with the mux resistance, adds a second pole against the clock ripple.

Run: hand deck at tt with inputs 0 and 1 at 48% and 52% duty, compare nodes written every 0.25 ns.
