# Loop bench: the transistor pump is not biased when the loop is released

Cause: the bench starts from zero on every node and releases the loop about 13 to 18 ns later. The pump's rppd
chain charges its 1 pF and 4 pF rail capacitors through about 10 kOhm, so at release vgate is 0.70 V (settled near
1.7 V) and vcas 1.05 V, and both are still rising at 60 ns. The dump node stays near 0.07 V, the matching node near
0.01 V and the sink gate vbias near 0.05 V, so the dump buffer and the matching loop have not started. Once the bench
switch lets go, vctrl falls from 1.34 V to 0.15 V within 50 ns while UP pulses are still arriving, and vcm sags from
1.25 V to 0.95 V. The ring drops to 2.73 GHz, the loop cannot pull vctrl back, and the measurement stops at the
fourth reference edge with no feedback edge within half a period. With the pump's model in its place (swap stages 0
to 3) the same start locks, so the fault is the start of the pump's bias, not the loop.

Fix: not made in the first cut. The bench should start the pump from its own operating point: run the pump with the
replica and the filter alone at the preset vctrl (this converges, as the replica's operating point does), and give
every internal node of xpll.xcp as `.ic` in the `uic` start, in place of the switch that now holds only vcm.
Holding the loop until the pump settles by itself would cost well over 100 ns of the whole deck (about 1000
CPU-seconds).

Runs: run folder s5 (whole loop on transistors, 0.5 us) and p1 (pump, detector and filter on transistors, the
rest behavioural, 60 ns, with the pump's internal nodes saved).

Later runs found the main cause of the collapse: the filter's C1 started empty, because `.ic` does not reach the capacitor inside cap_cmim (see the note on vctrl falling after the release). The bench now charges C1 through a switch, and holds the pump's capacitor nodes at the pump's operating point as well.
