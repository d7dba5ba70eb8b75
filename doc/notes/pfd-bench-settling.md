# PFD bench: the pump takes five cycles to settle

Cause: each transient starts from the operating point, and the pump needs some 50 ns of switching to reach its running state. Its rails sit on 1 to 4 pF behind dividers of several kOhm, a time constant of that order. At slow, twelve identical cycles at a fixed fb delay gave -0.68, -0.39, -0.20, -0.09, -0.02 and then 0.00 to +0.04 fC. The bench measured after one warm-up cycle, so its first cycles read up to 4 ps off, and the error depended on where a setting fell in the run. At slow the offset at vcm + 0.3 V read 8.0 ps after one warm-up cycle and 13.7 ps after five.

Fix: every transient starts with five warm-up cycles, after which a cycle is within 0.05 fC (0.3 ps) of its settled charge. To pay for them, each edge setting and each outer control level now takes one cycle instead of two, and its zero charge is found by stepping along the gain measured at vcm. At tt this agrees with a bracketing pair of cycles within 0.25 ps. The bench takes 194 to 244 CPU-seconds a corner on the shared machine, against 139 to 159 s before and a 2-minute budget.

Runs: twelve identical cycles at slow (100 ps edge from 50 Ohm), the PFD and pump bench at the three corners with one and five warm-up cycles, and one against two cycles a setting at tt.
