# Duty detector bench: time step too small in the reference clock path

Cause: runs on DC inputs stopped with "timestep too small" about 1 ns after a rising clock edge, when the comparator decided. ngspice named the bare internal node of the kit buffer (sg13g2_buf_2) that drove clk, and after the buffer was replaced by two kit inverters, the node between them. It happened only at a 200 ps maximum step, at fast and at tt, in one run in three.

Fix: the clock passes through two sg13g2_inv_2 with 5 fF of wiring between them, and every deck of the bench uses a maximum step of 100 ps or less. No run has stopped since.

Run: duty detector bench, search deck at fast and tt, and a hysteresis hand run at tt.
