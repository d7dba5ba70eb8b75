# Loop bench: the operating point of the whole deck does not converge

Cause: the operating point of the loop deck at full supply fails. Gmin stepping, source stepping and the transient
operating point all give up, and the log shows "The temperature limiting function received NaN" and "trouble with
xpll.xring.xs0.xqp1". It fails whenever a `.ic` holds a node of the deck (vctrl at its preset, or the ring nodes to
start the ring), even with the supplies at zero. Without `.ic` the deck converges, but then vctrl is not preset and
the ring sits at its balanced point and never starts. The first behavioural buffer, which drove its output from an
ideal voltage, failed the same way with two or more selector loads (each has an ideal tail current source).

Fix: the bench skips the operating point. It starts the transient with `uic` from zero on every node and raises
every supply from zero in 0.2 ns. Bench switches on the internal nodes xpll.vctrl, xpll.vcm and xpll.vbn hold them at
their presets (the supply ramp, 1.345 V, vdd / 2 and the replica's own operating point) until 1 ns before the first
reference edge. `.ic` charges only the filter capacitor node (xpll.xlf.zero) to the preset, and a 100 ps current
pulse on the ring nodes at 2 ns starts the ring as a travelling wave. Presetting vctrl by `.ic` at zero supply
forward-biases the pump's pmos drains and stops the run at its first step ("trouble with node xpll.vctrl"), which is
why the preset rises with the supply. The behavioural buffers now steer a tail current into load resistors, as the
transistor buffer does.

Runs: run folder t2 and t3 (operating point with `.ic`, failed), t3/noic2.sp (no `.ic`, converged, ring not
started), the first s5 (vctrl `.ic` at zero supply, stopped at 8 fs), s1 and s5 (the start described here).
