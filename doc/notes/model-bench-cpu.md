# Model bench: CPU time above six minutes a corner

The model bench took 643 CPU-seconds at tt, 1426 s at slow and 816 s at fast in the clean-clone CI run of 7152490,
against its plan of 360 s a corner.

Cause: most of the time goes to the ring with its real loads. The band survey reads every band that can hold a
ratio at three points, each over eight periods at 50 steps a period, in decks of one band that each pay an
operating point and a start (380, 341 and 523 s). The jitter budget's kick run takes 10700 time points at 100
steps a period (141 to 189 s). At slow, the 20 ring noise decks of the budget fell back to gmin and source stepping
for their operating points (822 s, see the note on the noise decks' operating points).

Fix: six changes that keep what the bench measures.

- The ring noise decks start from the operating point of the bias point before them.
- The survey's decks settle for three periods after the start and one after a control step, instead of the ring
  bench's six and two. Settle runs of one band at tt (0010), slow (0110) and fast (1010) read every point within
  0.003% of the longer settles, and the ring bench keeps its own settles.
- A band that the survey first read at one window end alone is measured at its two other points only.
- The survey's decks start from the operating point of the deck before them, the first from one operating point
  of the ring at the corner, with the bipolar devices started off above 70 C. Each reached its operating point by
  plain Newton instead of gmin stepping (550 to 950 iterations, 2 to 7 s a deck).
- The kick and states runs of the jitter budget start from the survey's last operating point in the same way.
- The replica's operating point runs once a bench run instead of three times.

| Part (CPU s) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band survey | 417 | 323 | 460 | 355 | 469 | 342 |
| kick run | 144 | 145 | 182 | 175 | 178 | 168 |
| states run | 21 | 19 | 23 | 25 | 23 | 26 |
| ring noise decks | 47 | 55 | 1001 | 53 | 45 | 54 |
| pump decks | 29 | 33 | 28 | 33 | 40 | 39 |
| everything else | 28 | 29 | 28 | 28 | 32 | 28 |
| whole bench | 686 | 605 | 1723 | 669 | 787 | 657 |

Both columns of a corner come from the model bench by hand (`benches/handrun.py --corner C`), "before" at commit
6eeb24b and "after" at commit 5fec041, both schematic, run side by side on a machine shared with other runs. The
load made every deck slower than in the CI run of 7152490 (643, 1426 and 816 s there), and the same deck moved by
up to 35% between runs, so compare the two columns of one corner. The survey's Newton iterations, which the load
does not change, fell from 103646 to 82873 at tt, from 74920 to 63797 at slow and from 118702 to 97048 at fast.
The "before" runs gave every figure of the CI run exactly.

Against the CI run, every figure of the bench stayed within 0.12%, except those of the behavioural step check and
the bandwidth spread over ratios. The step check settles one reference edge earlier or later on changes of the
bands' fits below 1e-5 (edge 116 against 115 at tt), and model_step_check_pct then moves by up to 0.03 percentage
points (0.930 to 0.899% at tt, limit 10%), step_whole_diff_pct by up to 0.34% and step_overshoot_behavioural_pct by
up to 0.19%. bw_ratio_spread_pct is a difference of close bandwidths and moved by 0.11 percentage points at slow
(20.61 to 20.72%, limit 5%, failed before and after). The bands' frequencies moved by at most 0.05%, the lock
vctrl by at most 0.11 mV, and rj_ps by at most 0.05%.

Still over: the bench stays above 360 s at every corner. What is left is close to its floor with these loads: the
survey's reads of the bands that can hold a ratio (at least 3 x 8.5 periods at 50 steps a period for each of 8 to 10
bands, 15 to 22 ms a time point) and the kick run. Kicks two periods apart instead of three would save about 20% of
the kick run, but they moved rj_ring_devices_ps by -0.7 to +0.4%, so the schedule stays as it is (see the budget's
guide, limits of the estimate).

In the clean-clone CI run of c6c479f, with all six changes and alone on the machine, the bench took 611 s (tt),
530 s (slow) and 773 s (fast). Against the CI run of 02403c6, its printed figures moved in the sixth digit at most,
except those of the behavioural step check: model_step_check_pct went from 0.914, 0.676 and 1.173% to 0.899, 0.703
and 1.173%, step_whole_diff_pct by at most 0.034 points and step_overshoot_behavioural_pct by at most 0.027 points.

## Shorter kick run

The kick run of the jitter budget now puts 20 kicks two periods apart into op0 instead of 24 kicks three periods
apart, with the same ten periods of start, four quiet periods, vbn steps and 100 steps a period. The run falls from
109 to 76 periods. The model bench before and after, each through `signoff sim signoff/pll.toml model --corner C` on
the extracted ring and replica, run beside one other bench ("before" at commit 67a042d):

| Figure | tt before | tt after | slow before | slow after |
|---|---|---|---|---|
| kick run (CPU s) | 110.6 | 75.3 | 122.9 | 69.3 |
| rj_cpu_s | 176.4 | 137.0 | 181.6 | 121.2 |
| cpu_s | 505.9 | 435.4 | 442.0 | 355.8 |
| rj_ps | 3.0267 | 3.0433 (+0.55%) | 4.4656 | 4.4938 (+0.63%) |
| rj_ring_devices_ps | 2.7602 | 2.7781 (+0.65%) | 3.9380 | 3.9704 (+0.82%) |
| rj_vbn_bias_ps | 1.0517 | 1.0524 | 1.9828 | 1.9819 |
| kvbn_ghz_per_v | 0.8413 | 0.8419 | 0.9430 | 0.9425 |

Every other figure of the bench (the survey, the pump, filter and divider figures, the bandwidths and margins, the
step check and the other jitter shares) came out the same to every printed digit, because the kick run comes after
them. The kick run took 32% (tt) and 44% (slow) less CPU, and rj_ps moved by +0.6%, inside the 1% that the budget's
schedule already carries. Part of the difference in the whole bench's time is the load of the machine (the survey
moved by some tens of seconds between the runs of one corner). At the clean-clone CI's 202 to 241 s a kick run, the
cut saves about 65 to 100 CPU-seconds a run, six runs a CI with the filter fault's three reruns.

Runs: model bench at tt and slow before and after (figures above).

## Five-period survey reads

With the shorter kick run the bench still took more than its budget of 9 CPU-minutes a corner, and the planted
filter fault runs it three times more. Most of the time went to the survey's eight-period reads.

Tried: the survey read each point over five whole periods instead of eight, after the same settles. Its time
points, which the load on the machine does not change, fell from 19815 to 14257 at tt, from 15971 to 11474 at slow
and from 16145 to 11604 at fast (28%).

A coarser kick run was tried with it and taken out again: 50 steps a period instead of 100, six periods of start
instead of ten, and vbn read over four periods after two instead of six after four. It halved the kick and states
runs, but rj_ps moved by -0.8% at tt, +0.3% at slow and -3.6% at fast (rj_ring_devices_ps -4.3%), more than the 2%
that the budget's estimate may move for its CPU time. The kick run keeps its schedule.

| Part (CPU s) | tt before | tt before, second run | tt after | slow before | slow after | fast before | fast after | fast, survey reads alone |
|---|---|---|---|---|---|---|---|---|
| band survey | 703 | 772 | 562 | 566 | 472 | 811 | 728 | 655 |
| pump decks | 72 | 59 | 65 | 60 | 70 | 74 | 98 | 88 |
| kick run | 180 | 223 | 110 | 201 | 115 | 217 | 176 | 215 |
| states run | 34 | 43 | 16 | 31 | 20 | 38 | 26 | 51 |
| ring noise decks | 78 | 117 | 105 | 59 | 96 | 101 | 129 | 118 |
| everything else | 45 | 47 | 47 | 41 | 55 | 40 | 50 | 49 |
| whole bench (cpu_s) | 1112 | 1260 | 905 | 959 | 827 | 1281 | 1207 | 1177 |

Every column comes from one run of `signoff sim signoff/pll.toml model --corner C` on the extracted ring and
replica: "before" at commit df65e6d, "after" at commit 2a899e6 (five-period reads and the coarser kick run) and the
last column at commit 1ecb3a8 (five-period reads alone). They ran two at a time
on a machine that other runs loaded to 7 to 10, where every deck took 1.5 to 2 times its CPU time in the
clean-clone CI (631 s at tt, 549 s at slow and 654 s at fast, before the kick run was cut). The pump and noise
decks are the same in every column, so their spread (59 to 129 s) shows what the load alone does. The second
"before" run at tt ran beside the "after" run at tt. tt and slow were not run at commit 1ecb3a8.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after | fast, reads alone |
|---|---|---|---|---|---|---|---|
| bw_min_mhz | 3.1020 | 3.1017 | 2.8487 | 2.8401 | 3.0173 | 3.0228 | 3.0228 |
| bw_max_mhz | 5.8606 | 5.8613 | 3.7685 | 3.7597 | 4.6685 | 4.6773 | 4.6773 |
| pm_min_deg | 58.866 | 58.865 | 61.649 | 61.664 | 60.793 | 60.802 | 60.802 |
| bw_ratio_spread_pct | 7.259 | 7.266 | 32.288 | 32.382 | 10.218 | 10.229 | 10.229 |
| model_step_check_pct | 0.933 | 0.914 | 0.686 | 0.703 | 1.923 | 1.923 | 1.923 |
| icp_gain_ua | 154.29 | 154.29 | 153.07 | 152.75 | 153.28 | 153.58 | 153.58 |
| rj_ps | 3.0433 | 3.0186 | 4.4938 | 4.5077 | 3.1175 | 3.0041 | 3.1235 |
| rj_ring_devices_ps | 2.7781 | 2.7506 | 3.9704 | 3.9853 | 2.8248 | 2.7031 | 2.8339 |
| kvbn_ghz_per_v | 0.8419 | 0.8427 | 0.9425 | 0.9404 | 1.1701 | 1.1636 | 1.1666 |

Every band's three frequencies moved by at most 0.004% at tt, 0.015% at slow and 0.005% at fast. The largest change,
at slow at the top of the window in band 7 of the slow range, is above the 0.01% aimed at: after a control step the
slow range at the slow corner still rings by a few parts in 1e5, and the shorter read catches a different part of
that ringing. The pump deck runs at the lock vctrl to 0.1 mV, which moved at slow and fast (1.2108 V against
1.2107 V at slow), and its charge gain moved by 0.2%, which moved the bandwidths by up to 0.30%. The filter and divider
figures came out the same to every printed digit. With the reads alone, rj_ps at fast moved by +0.19%, through the
kept band's fit and lock vctrl (kvbn_ghz_per_v -0.3%). model_step_check_pct moved by up to 0.02
percentage points, as it does for any small change of the fits (see above).

The planted filter fault, applied to a copy of the tree at commit 2a899e6 and run at tt, still fails phase_margin:
R1 fell to 1767.6 Ohm and pm_min_deg to 45.92 deg against at least 55 (the kick run comes after the margin, so the
coarser kick run did not bear on it).

Two further cuts were tried and not kept. One deck for all 20 ring noise bias points would save a parse of the
ring's netlist and the kit's models for each of the other 19 (2.1 of the 4.2 CPU-seconds of one deck at tt), but
ngspice starts every operating point of a deck from the same .nodeset, and at slow 19 of the 20 needed gmin stepping
(482 s for the one deck). The pump deck's five warm-up cycles cannot be shortened, because at slow the charge a
cycle was still rising in them (0.86, 0.97 and 1.07 fC in cycles 3, 4 and 6).

Not kept: design review L2 asks for a frequency read over at least eight periods after the ring settles, and the
survey's fits also serve the loop bench, so the survey keeps its eight-period reads and the bench is as it was before
these runs. On the loaded machine the bench took 1177 s at fast with the five-period reads, and every corner stayed
above 540 s in these runs. The survey still takes about two thirds of the bench, and the kick run keeps the schedule
that its estimate needs. The CPU time in a clean-clone CI has not been measured since.

Runs: model bench at tt, slow and fast at commits df65e6d and 2a899e6, a second tt run at df65e6d, fast at commit
1ecb3a8, and the filter fault at tt (figures above).
