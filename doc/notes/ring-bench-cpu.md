# Ring bench: CPU time far above seven minutes a corner

Cause: the bench reads 16 settings at three control points, each over at least eight periods at 50 time steps a period, on the ring with its real loads (the replica, ten buffers with selector loads, five tap buffers, the first divider and its four input copies). One time point of that deck costs 25 to 45 ms of CPU, measured from ngspice's own count of transient time points and analysis time: about 4.1 Newton iterations a point (6 at -40 C), each evaluating some 600 kit devices (PSP, VBIC with self-heating, r3_cmc). The device models, not the matrix, take the time, and KLU stops the deck (see the KLU note). The eight-period reads alone are 48 x 8 x 50 = 19200 time points, about 9 minutes at 28 ms, before any settling, start, operating point or latch deck, so seven minutes cannot be met with these loads and 50 steps a period.

What the bench does to stay near that floor: each deck starts the ring once and steps the codes and vctrl, so an operating point and a start (six periods) are paid once for two to three bands. A point waits two periods after a control step and three periods or 1.5 ns after a band step, the settles that the settle runs showed to be enough, and its read starts at the first zero crossing of either direction. Decks are cut where the estimated cost is least, because one deck has one time step, set by its fastest point, and a deck that spans many bands spends steps on its slow points. The multiprocessing pool is gone, since signoff gives each run one core. At tt the sweep takes about 36000 time points. 19200 of them are the eight-period reads, 9000 the settles, starts, read offsets and the 3% scheduling margin, and 7700 the steps that the slower points of a deck take at its fastest point's step.

Measured (schematic, `signoff sim signoff/pll.toml ring`, one corner at a time on a machine shared with other runs):

| Corner | Sweep time points | ms a time point | Iterations a point | Bench CPU (s) |
|---|---|---|---|---|
| tt | 35971 | 26.5 | 4.0 to 4.4 | 1044 |
| slow | 35713 | 38.1 | 4.0 to 4.1 | 1474 |
| fast | 36362 | 41.3 | 5.8 to 6.1 | 1648 |

The CPU time follows the load of the machine: the same decks took 24 to 32 ms a point at tt on a quieter machine and 40 to 50 ms with all eight cores busy. At -40 C the deck needs about six iterations a point instead of four. The latch deck and the replica operating points add 60 to 90 s a corner.

Fix: none that keeps the real loads, 50 steps a period and eight periods a point. The overrun is listed in the open items with the measured figure.

Run: ring bench at tt, slow and fast (figures sweep_points, step_cost_ms, cpu_s).

## Centre reads only where a preset needs them

No range figure uses a setting's point at vcm: fmin, fmax and the overlap come from the window ends, and the slope at
vcm of the quadratic through three points equal distances apart is the chord of the two ends. The presets need the
vcm frequency to pick the nearest setting, its quadratic to solve for the target, and its points for the swing at
3.2 GHz. The sweep therefore reads vcm only in the settings whose guessed vcm frequency (the schedule's guess, raised
by its 1.5%) lies within 5% of 2.4, 2.8 or 3.2 GHz, and the other settings at the window ends alone. After the sweep,
every setting whose vcm frequency, estimated from its ends as their geometric mean times the schedule's rise of the
centre, lies within 2% of the nearest setting's is read at vcm in a deck of its own before a preset is chosen, and
a preset fails if a setting within that reach still has no vcm point. The estimate from the ends misses band 0 of the
fast range by 1.3% at tt, because that band bends down at the low end of the window, and the other settings by at
most 0.25%, so the reach is 2%. At tt the sweep read vcm in 0000, 0001, 0010, 0011, 1100, 1110 and 1111 and needed
no read after it, and the first guesses put the presets of the clean-clone CI run of cae5c1d at slow and fast inside
the sweep's own reads too. The seven-point sweep of `make tuning-plot` still reads every point.

The bench at tt before and after, both through `signoff sim signoff/pll.toml ring --corner tt` on the extracted ring
and replica, run on the same machine beside one other run ("before" at commit 67a042d):

| Figure | Before | After |
|---|---|---|
| points read | 48 | 39 |
| sweep_points | 36153 | 30291 |
| cpu_s | 578.5 | 518.8 |
| step_cost_ms | 14.57 | 15.38 |
| fmin_ghz | 1.66632 | 1.66632 |
| fmax_ghz | 4.47938 | 4.47941 |
| overlap_min_pct | 12.585 | 12.5855 |
| kvco_min_ghz_per_v | 0.533306 | 0.533248 |
| kvco_max_ghz_per_v | 0.86598 | 0.86598 |
| oscillator_current_ma | 17.0371 | 17.0328 |
| ring_swing_min_mv | 195.148 | 195.116 |
| preset_2g4_code, preset_2g4_vctrl_v | 12, 1.20903 | 12, 1.20947 |
| preset_2g8_code, preset_2g8_vctrl_v | 0, 1.32118 | 0, 1.32118 |
| preset_3g2_code, preset_3g2_vctrl_v | 2, 1.34939 | 2, 1.34939 |
| kvco_3g2_ghz_per_v | 0.806246 | 0.806246 |
| swing_3g2_mv | 264.991 | 264.991 |
| schedule_diff_pct | 0.0124 | 0.0139 |
| latch_start_osc | 1 | 1 |
| replica_swing_mv, unit_current_ua, iref_ua, vbn_v | 398.86, 49.7629, 20.3573, 1.52244 | unchanged |

The sweep lost 5862 of its 36153 time points (16%) and the bench 60 CPU-seconds (10%). The CPU time saved is less
than the time points, because one deck of the "after" run met a busier machine (23.8 ms a point against 14 to 15 ms
for the others). At the clean-clone CI's 19 to 25 ms a point the saving is 110 to 150 CPU-seconds a corner. Every
figure stayed within 0.04%. oscillator_current_ma is now the mean over the window ends, so that it does not depend
on which settings were read at vcm. preset_2g4_vctrl_v moved by 0.44 mV because 1100 now shares a deck with band 3
alone, whose slower top sets a longer time step (7.39 ps against 6.96 ps), and its reads moved in the fourth digit. The table of the bench prints "-" at vcm for a
setting read at its ends alone, and the band steps line gives the steps of the ends' geometric mean when a range
holds such a setting.

Runs: ring bench at tt before and after (figures above).

With the centre reads cut, `signoff sim signoff/pll.toml ring --corner slow` and `--corner fast` (at revision 16a043a,
extracted ring and replica, on a machine running other simulations) gave the same fmin, fmax, overlap, latch start and
3.2 GHz swing as the clean-clone CI of cae5c1d (1.310 / 3.440 GHz and 11.8% at slow, 2.110 / 5.758 GHz and 13.2% at
fast) and the same preset settings, in 805 s and 883 s of CPU against 845 s and 940 s in that CI.
