# Loop bench: the ring bench's lock point runs 1.6% slow in the top level

Cause: at tt the ring bench puts 3.2 GHz at band 0010 and vctrl 1.346 V. In the loop deck the same preset gives
3.149 GHz (feedback period 10.163 to 10.168 ns in the first runs of swap stages 2, 3 and 4), because the top level
adds the routing to the buffers and tap buffers (5 fF wire estimate on each ring node) and the duty detector's
filters on the buffer outputs, which the ring bench does not carry. The loop then starts with a frequency error of
51 MHz instead of a 300 ps phase error. The phase error rises to 1.05 ns at 0.14 us and decays with the filter
zero's time constant (about 0.3 us); it is still 335 ps at 0.5 us, and vctrl settles near 1.41 V.

Fix: not made in the first cut. Either the ring bench loads the ring nodes as the top level does (the wire estimates
of spice/pll.spice), so that its lock points hold in the loop, or the preset table of the loop bench is filled from
a frequency measurement in the loop deck itself (1.41 V at tt). Until then the 2 us run spends its first microsecond
on frequency acquisition.

Run: run folder s2 (ring, replica, buffers, tap buffers and divider copies on transistors, 0.5 us).
