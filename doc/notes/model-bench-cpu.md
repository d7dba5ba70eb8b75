# Model bench: CPU time above six minutes a corner

The model bench took 643 CPU-seconds at tt, 1426 s at slow and 816 s at fast in the clean-clone CI run of 7152490,
against its plan of 360 s a corner.

Cause: most of the time goes to the ring with its real loads. The band survey reads every band that can hold a
ratio at three points, each over eight periods at 50 steps a period, in decks of one band that each pay an
operating point and a start (380, 341 and 523 s). The jitter budget's kick run takes 10700 time points at 100
steps a period (141 to 189 s). At slow, the 20 ring noise decks of the budget fell back to gmin and source stepping
for their operating points (822 s, see the note on the noise decks' operating points).

Fix: four changes that keep what the bench measures.

- The ring noise decks start from the operating point of the bias point before them.
- The survey's decks settle for three periods after the start and one after a control step, instead of the ring
  bench's six and two. Settle runs of one band at tt (0010), slow (0110) and fast (1010) read every point within
  0.003% of the longer settles, and the ring bench keeps its own settles.
- A band that the survey first read at one window end alone is measured at its two other points only.
- The replica's operating point runs once a bench run instead of three times.

| Part (CPU s) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band survey | 379 | 271 | 341 | 275 | 523 | 340 |
| kick run | 141 | 126 | 189 | 170 | 163 | 186 |
| states run | 19 | 16 | 25 | 25 | 20 | 30 |
| ring noise decks | 45 | 59 | 822 | 45 | 40 | 53 |
| pump decks | 29 | 25 | 25 | 24 | 38 | 36 |
| everything else | 29 | 25 | 25 | 23 | 31 | 27 |
| whole bench | 643 | 523 | 1426 | 562 | 816 | 672 |

"Before" is the CI run, "after" the model bench by hand at each corner (`benches/handrun.py --corner C`, commit
6d501a6), both schematic. The hand runs went three corners at a time on a machine shared with other runs, so the
decks that did not change (kick, states, pump) moved by up to 15% with the load. Every figure of the bench stayed
within 0.15% of the CI run, except the figures that are differences of close numbers: bw_ratio_spread_pct moved by
at most 0.11 percentage points (20.61 to 20.72% at slow) and model_step_check_pct by at most 0.015 points (0.930 to
0.914% at tt). The bands' frequencies moved by at most 0.05%, and rj_ps by at most 0.05%.

Still over: the bench stays above 360 s at every corner. What is left is close to its floor with these loads: the
survey's reads of the bands that can hold a ratio (at least 3 x 8.5 periods at 50 steps a period for each of 8 to 10
bands, 15 to 22 ms a time point) and the kick run. Kicks two periods apart instead of three would save about 20% of
the kick run, but they moved rj_ring_devices_ps by -0.7 to +0.4%, so the schedule stays as it is (see the budget's
guide, limits of the estimate).
