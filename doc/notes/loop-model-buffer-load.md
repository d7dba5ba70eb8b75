# Behavioural buffers load the ring too lightly

Cause: buf_model and tapbuf_model put 8 fF on each input, less than the npn13G2 pairs of the transistor buffers. With
the transistor ring and replica in the loop and every other block behavioural (swap stage 1), the ring ran at
3.43 GHz at the preset (band 0010, 1.345 V) instead of the 3.15 GHz that the same preset gives with the transistor
buffers, 9% faster. The loop still locked, after a 4.5 ns phase excursion.

Fix: not made. The input capacitance of the behavioural buffers has to be fitted from the buffer bench (about 12 fF
a side by the frequency ratio, assuming some 130 fF on a ring node) before the behavioural loop is compared with the
transistors at the ring.

Runs: run folder s1 (first run, feedback period 9.33 ns) against s2 (10.16 ns).
