# Spacing bench: one mismatch sample misses 3 ps at slow

Cause: with seed 9 at the slow corner the worst adjacent spacing error is 3.10 ps against 3 ps. The pair op2 -> op3 is 3.10 ps short and on2 -> on3 3.07 ps long, because the differential outputs of stages 2 and 3 have duties of 48.78% and 50.75% (mean op - on of -6.6 and +5.0 mV), which move each stage's rising and falling crossings in opposite directions. At slow the 3.2 GHz setting is band 7 of the fast range, where the ring swings about 205 mV single-ended instead of the 400 mV that the spacing budget assumed, so the same offsets cost more time. The 100 pair errors of the ten samples have an rms of 1.20 ps at slow and 0.65 ps at tt, against 0.6 ps planned. A 30-period run of the same sample read 3.06 ps at its end, so the miss is not a settling effect.

Fix: none yet. The ring's input pairs and loads are unchanged, and the miss stays open under the design review's R8. The row phase_spacing judges tt, where every sample meets 3 ps (1.48 ps at worst).

Run: the spacing bench, ten seeds at tt (`signoff sim signoff/pll.toml spacing -j 2`) and at slow (`make spacing-slow`), schematic; the settle run of seed 9 at slow by hand with `--settle 1 --read 30`.

On the extracted ring and replica, with the replica ahead of the code drivers in every deck (which changes which values each instance draws), the ten seeds at slow give 0.78 to 3.17 ps (`make spacing-slow`). Seed 5 misses by 0.17 ps at the wrap pair op4 -> on0, where stage 0's duty is 48.79%, and the 100 pair errors have an rms of 1.09 ps. The ring swings 180 to 242 mV there.
