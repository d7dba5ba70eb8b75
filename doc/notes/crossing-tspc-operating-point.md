# Counter bench: no operating point in the slow and cold crossing

Cause: in the crossing of ss transistors with bcs passives at -40 C and vddl = 1.14 V, the counter bench stopped before its first time point. The operating point of the three counters with their detector loads failed in gmin stepping, in source stepping and in the transient operating point, with every node of the counters at NaN. The deck of one counter with its load, and the deck of the three counters without the detector loads, each found an operating point at the same corner, so the failure is one of convergence in a deck of dynamic nodes that have no defined DC level, not one of the counter. The bench had run at tt, slow and fast, and at the fast and hot crossing.

Fix: the bench ramps vddl and the loads' supply from zero over the first 1 ns. The operating point is then that of an unpowered deck, and the counters start from whatever state the ramp leaves. The counts are read after 12 settling clocks as before (9.2 ns at 1.3 GHz), so the counter must also correct itself from its power-up state within that time, which it did at every corner.

| Run | Counts at 1.3 GHz (6 / 7 / 8) | Counts at 0.45 GHz (6 / 7 / 8) | count_error | vddl current at 1.3 GHz (uA) |
|---|---|---|---|---|
| tt, fixed supply | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 6 / 7 7 7 / 8 8 | 0 | 152.8 |
| tt, ramped supply | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 / 7 7 7 / 8 8 8 | 0 | 152.0 |
| slow, ramped supply | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 / 7 7 7 / 8 8 8 | 0 | 141.1 |
| fast, ramped supply | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 / 7 7 7 / 8 8 8 | 0 | 165.6 |
| slow and cold crossing, ramped supply | 6 6 6 6 / 7 7 7 / 8 8 | 6 6 6 / 7 7 7 / 8 8 8 | 0 | 140.0 |
| fast and hot crossing, ramped supply | 6 6 6 / 7 7 7 / 8 8 8 | 6 6 6 / 7 7 7 / 8 8 8 | 0 | 153.6 |

The ramp moves where the output cycles fall in the read window, so one more or one fewer whole cycle is counted. The vddl current, averaged over that window, moved by 0.5%.

Runs: the counter bench (benches/tspc.py) on the schematic, by benches/handrun.py at tt with the fixed supply, by `signoff sim signoff/pll.toml tspc --corner tt` (and slow, fast) with the ramp, and by `make crossings` at both crossings.
