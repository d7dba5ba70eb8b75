# TSPC counter: the plain twisted-ring feedback can lock in a wrong cycle

Cause: with four flops and only the ratio feedback into the first flop, some of the 16 states form a second cycle of the same length that has two or three output edges per cycle (for example 0100, 1010, 1101 at ratio 8, and a similar one at ratio 6). The flops start in whatever state the operating point gives, so the counter could divide wrongly for ever.

Fix: the third flop takes d2 = q1 + q0 q2 instead of q1. An enumeration of every start state at each ratio shows that all of them enter the single legal cycle, with one rising output edge per cycle, and no other two-literal correction in the first flop does this at all three ratios.

Run: the state enumeration of the counter (all 16 start states, three ratios), then benches/tspc.py at tt, slow and fast.
