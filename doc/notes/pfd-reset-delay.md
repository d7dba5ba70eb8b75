# Detector: the flops' own reset time left the DN switch drive short

Cause: with only an sg13g2_buf_1 in the reset path, the overlap was 0.28 ns at the fast corner and 0.36 ns in the fast-and-hot crossing at 2.375 / 1.14 V. There the DN switch gate, driven from the 0.68 vdda rail through one more inversion than UP, rose to only 1.39 V for 83 ps, while the UP switch conducted for 219 ps. The offset was -51 ps and the charge gain 290 to 350 uA instead of about 150 uA. In the slow-and-cold crossing the offset was +32 ps.

Fix: an sg13g2_dlygate4sd2_1 replaces the reset buffer, so every switch drive reaches full swing. With full pulses the DN switch then conducted about 30 ps longer than UP at every corner, and the pull-up of the pmos switch driver was reduced from w=3u to w=1.7u to hold the pmos switch on for the same time.

Run: benches/pfd.py at tt, slow and fast and at the two crossings, with the 1.25 V coincident deck written out for the switch gates.
