# Ring bench: CPU time far above three minutes a corner

Cause: with the replica, ten buffers with selector loads, five tap buffers, the divider and its copies, one time point costs about 35 ms (about 9 ms an iteration, four iterations a point) on the shared machine. The 16 settings at 7 control points need about 112 x 3 periods at 50 steps a period, which alone is about 17000 points, or 10 minutes. A single long deck with time-fixed windows would have needed 50000 points.

Fix: none that keeps the real loads and 50 steps a period. The bench runs one deck a band, schedules each window from the band below, uses one period of settling and 2.1 of measurement a point, and runs the two ranges in parallel, which halves the wall time. The measured CPU is 1171 s at tt, 1150 s at slow and 1233 s at fast. KLU would save about 30% of the matrix time but stops the ring deck (see the KLU note).

Run: ring bench at tt, slow and fast (cpu_s figure).
