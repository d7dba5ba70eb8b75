# TSPC divide-by-6/7/8 counter (tspc)

The counter divides the 1.2 V CMOS clock from the CML-to-CMOS converter by 6, 7 or 8 and gives the phase detector its fb input. It is built of sg13_lv devices on vddl.

Four true single-phase-clock flops form a twisted ring. The first flop takes not(q3 a + q2 b), where a enables q3 (ratios 7 and 8) and b enables q2 (ratios 6 and 7), so the ring has 6, 7 or 8 states. The third flop takes q1 + q0 q2 instead of q1. This removes every state cycle other than the legal one, so the counter falls into the right count from any start state within a few clocks. The output is q0 through a larger inverter, with one rising edge per count cycle and a duty cycle of 3/6, 3/7 or 4/8. The clock passes through two inverters, so the converter sees one small inverter input.

| m1 | m0 | Ratio |
|---|---|---|
| 0 | 0 | 6 |
| 0 | 1 | 7 |
| 1 | 0 | 8 |
| 1 | 1 | 8 |

## Ports

| Port | Direction | Description |
|---|---|---|
| vddl | supply | 1.2 V logic supply |
| vss | supply | ground |
| clk | input | CMOS clock, up to 1.3 GHz |
| m0, m1 | input | ratio code, 1.2 V static levels |
| out | output | divided clock to the phase detector's fb input |

## Measured results

benches/tspc.py drives clk through 200 Ohm with 80 ps edges (at 1.3 GHz) and loads each counter as the top level loads it. The load is the phase detector's input stage, taken from the detector's netlist with the sg13g2_dfrbpq_1 whose clock it drives, together with the logic's sg13g2_inv_1 and 10 fF of wire. The loads run from their own supply, so the vddl current is the counter's alone. The codes come through sg13g2_inv_1 gates. The bench counts clock edges between consecutive output edges after 12 settling clocks, for each ratio at 1.3 GHz and at 0.45 GHz (the lowest clock that the band search can produce). Its largest time step is a 25th of the clock period, and the simulator takes smaller steps at the edges.

| Corner | Counts at 1.3 GHz (6 / 7 / 8) | Counts at 0.45 GHz (6 / 7 / 8) | count_error | vddl current at 1.3 GHz (uA) | CPU (s) |
|---|---|---|---|---|---|
| tt | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 6 / 7 7 7 / 8 8 | 0 | 153 | 84 |
| slow | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 6 / 7 7 7 / 8 8 | 0 | 142 | 103 |
| fast | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 6 / 7 7 7 / 8 8 | 0 | 166 | 97 |

Each entry lists the clock count of every complete output cycle in the window, from `signoff sim signoff/pll.toml tspc --corner tt` (and slow, fast) on the schematic. The vddl current is the average for one counter with its code inverters, over the three ratios. The CPU times were taken on a shared, loaded machine. The bench now ramps vddl and the loads' supply from zero over the first 1 ns, because the operating point of the three counters failed in the slow and cold crossing (see the design notes). With the ramp the same runs gave count_error 0 and 152, 141 and 166 uA at tt, slow and fast, and at 0.45 GHz three whole cycles of each ratio fall in the read window instead of four, three and two. The counts at both crossings at 2.375 / 1.14 V (ss at -40 C, ff at 125 C) with this load are in the guide Corner crossings. Self-correction from illegal states was checked by enumerating the logic, not by simulation. The dynamic nodes hold for half a clock period, so the counter is not meant for clocks much below 0.45 GHz.

The planted fault `tests/faults/tspc_code_bits_swapped.patch` swaps m0 and m1 at the ratio decode. The counter then divides by 8 at code 7 and by 7 at code 8, and the counter bench's count_error becomes 1, which fails the row counter_ratio. A hand run of the patched copy at tt (`signoff sim signoff/pll.toml tspc --corner tt`, schematic) gave counts of 6, 8 and 7 for the codes of 6, 7 and 8, and so did the same run with the present bench's 25 steps a period. At that step the bench gave the same counts at every corner and vddl currents of 151.6, 141.0 and 164.2 uA at tt, slow and fast.
