# Ring bench: CPU time above its budget

Cause: the bench reads 16 settings at three control points, each over at least eight periods at 50 time steps a period, on the ring with its real loads (the replica, ten buffers with selector loads, five tap buffers, the first divider and its four input copies). One time point of that deck costs 25 to 45 ms of CPU, measured from ngspice's own count of transient time points and analysis time: about 4.1 Newton iterations a point (6 at -40 C), each evaluating some 600 kit devices (PSP, VBIC with self-heating, r3_cmc). The device models, not the matrix, take the time, and KLU stops the deck (see the KLU note). The eight-period reads alone are 48 x 8 x 50 = 19200 time points, about 9 minutes at 28 ms, before any settling, start, operating point or latch deck, so the seven minutes of the budget at the time could not be met with these loads and 50 steps a period.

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

## Where the time goes at slow and fast, and what was cut

The slow and fast corners were measured deck by deck before any change, through `signoff sim signoff/pll.toml ring`
on the extracted ring and replica at revision df65e6d. The sweep took 28597 time points at slow (five decks, 4.0
Newton iterations a point) and 29572 at fast (seven decks, 5.8 to 6.2 iterations a point). Of the time points that
the schedule plans at slow, 14800 are the eight-period reads at 50 steps a period, 4950 the read's half period for
the first crossing, the 3% margins and the slower points of each deck at its fastest point's step, 7360 the starts
and settles, and about 1100 the second read of the check point. Parsing and the operating point cost 8 to 18 s of
CPU a deck (644 iterations at fast, 1109 at slow), because the direct Newton solution fails and ngspice falls back
to dynamic gmin stepping, even from a .nodeset of all 1000 node voltages of a solved deck. The latch deck took 48
to 52 s and the replica operating points 1 to 4 s.

The settle runs were repeated on these decks, period by period from the release of the start and from every step:

| Step | Period after the step (its frequency against the settled one) |
|---|---|
| start, slow | 2nd within 4.1%, 3rd within 0.10%, 4th and later within 0.03% |
| start, fast | 2nd within 4.1%, 3rd within 0.04%, 4th and later within 0.03% |
| control step | 2nd within 0.05%, 3rd within 0.01% |
| band step (b0 and b1 change), slow | 4th 0.05%, 5th and 6th 0.03%, 7th 0.004% |

Two things were cut. A deck's start now waits 4 periods instead of 6, since the read then begins in the fourth
period or later. A deck's parsing and operating point count as 500 time points in the split of the decks instead
of 300, since 8 to 18 s is 200 to 400 time points at the 40 to 50 ms that a point cost in these runs and 400 to
900 at the 20 ms of an idle machine. The fast corner then runs six decks instead of seven.

What was tried or weighed and kept:

- The band settle (3 periods or 1.5 ns) stays, because a band step that changes b0 and b1 is still 0.03% off in its
  fifth and sixth periods at slow.
- The control settle of 2 periods stays, because the first period after a control step contains the step and the
  second can still be 0.04% off.
- reltol = 2e-3, or abstol = 1e-10 with vntol = 1e-5, left the iterations of a fast-corner deck at 5.84 and 5.77 a
  point against 5.90, and the frequencies within 0.0001%, so the tolerances stay at their defaults.
- KLU cost more than it saved (see the KLU note).
- Decks of points sorted by speed instead of by band gave no fewer planned time points, because a band's window
  spans about four band steps, so a deck of similar speeds pays a band settle at every point.
- The latch deck stays at 14 periods. The ring leaves the latched state 0.6 to 0.8 ns after the release and swings
  fully from 1.4 ns (fast) and 1.8 ns (slow), and the last third begins at 2.0 and 2.8 ns. A deck of 10 periods
  would leave about one period between the full swing and the read at fast.
- Eight periods a read and 50 steps a period stay. The design review asks for eight periods, and the time step
  moves the frequency that a deck reads (a new split of the decks moved preset_2g4_vctrl_v by 0.44 mV at tt, see
  above).

The bench before and after, on the extracted ring and replica ("before" at df65e6d, run from a copy of that
revision). Every run shared the machine with up to eight other simulations, and the load rose during the
afternoon, so the CPU seconds differ by the load more than by the change. The iterations (time points times
iterations a point, summed over the sweep decks) do not depend on the load.

| Figure | slow before | slow after | fast before | fast after |
|---|---|---|---|---|
| sweep decks | 5 | 5 | 7 | 6 |
| sweep_points | 28597 | 27853 | 29572 | 29002 |
| sweep iterations | 115117 | 112071 | 176981 | 173472 |
| step_cost_ms | 47.22 | 58.91 | 47.06 | 63.45 |
| cpu_s | 1362.6 | 1547.1 | 1453.6 | 1657.0 |
| fmin_ghz | 1.30969 | 1.30968 | 2.11045 | 2.11044 |
| fmax_ghz | 3.43981 | 3.43982 | 5.75794 | 5.75823 |
| overlap_min_pct | 11.7743 | 11.7758 | 13.1626 | 13.1671 |
| kvco_min_ghz_per_v, kvco_max_ghz_per_v | 0.418517, 0.647172 | 0.418513, 0.647146 | 0.681522, 1.14722 | 0.681513, 1.14782 |
| oscillator_current_ma | 15.1305 | 15.1306 | 19.0822 | 19.0814 |
| ring_swing_min_mv | 176.870 | 176.865 | 197.378 | 197.377 |
| preset_2g4 code, vctrl (V) | 2, 1.15975 | 2, 1.15977 | 8, 1.32269 | 8, 1.32269 |
| preset_2g8 code, vctrl (V) | 5, 1.07415 | 5, 1.07409 | 10, 1.42603 | 10, 1.42608 |
| preset_3g2 code, vctrl (V) | 7, 1.21080 | 7, 1.21087 | 13, 1.20433 | 13, 1.20436 |
| kvco_3g2_ghz_per_v | 0.63018 | 0.63024 | 0.828549 | 0.828528 |
| swing_3g2_mv | 200.006 | 200.032 | 237.819 | 237.818 |
| schedule_diff_pct | 0.0223 | 0.0209 | 0.0068 | 0.0076 |
| latch_start_osc | 1 | 1 | 1 | 1 |
| replica_swing_mv, unit_current_ua, iref_ua, vbn_v | 395.301, 44.4549, 18.4541, 1.72059 | unchanged | 400.692, 55.4113, 22.4421, 1.35474 | unchanged |

At tt both revisions ran at the same time, after the slow and fast runs, so their CPU seconds compare directly.

| Figure | tt before | tt after |
|---|---|---|
| sweep decks | 6 | 6 |
| sweep_points | 30291 | 29434 |
| sweep iterations | 125842 | 122329 |
| step_cost_ms | 43.30 | 42.39 |
| cpu_s | 1349.9 | 1282.2 |
| fmin_ghz, fmax_ghz | 1.66632, 4.47941 | 1.66632, 4.47936 |
| overlap_min_pct | 12.5855 | 12.5846 |
| kvco_min_ghz_per_v, kvco_max_ghz_per_v | 0.533248, 0.86598 | 0.533245, 0.865855 |
| oscillator_current_ma | 17.0328 | 17.0329 |
| ring_swing_min_mv | 195.116 | 195.069 |
| presets 2g4, 2g8, 3g2: code, vctrl (V) | 12, 1.20947; 0, 1.32118; 2, 1.34939 | 12, 1.20957; 0, 1.32124; 2, 1.34931 |
| kvco_3g2_ghz_per_v | 0.806246 | 0.806654 |
| swing_3g2_mv | 264.991 | 264.987 |
| schedule_diff_pct | 0.0139 | 0.0119 |
| latch_start_osc | 1 | 1 |
| replica_swing_mv, unit_current_ua, iref_ua, vbn_v | 398.86, 49.7629, 20.3573, 1.52244 | unchanged |

The cut saves 2.6% of the iterations at slow, 2.0% at fast and 2.8% at tt, and 5% of the CPU at tt, and every
frequency stayed within 0.01%. kvco_3g2_ghz_per_v moved by 0.05%, since a slope divides a difference of two
frequencies, each within 0.005% of its old value, by 0.4 V. At the
cost an iteration had in the "before" runs, the "after" runs would have taken about 1327 s (slow) and 1425 s
(fast). On the clean-clone CI's 845 s and 940 s that is about 820 s and 920 s, so the bench stays above its
10-minute budget at slow and fast. At tt the hand run after the centre-read cut took 519 s. Nearly all of the sweep is reads, read offsets, margins and settles, which can
only shrink with fewer points, fewer periods or fewer steps a period, or with first guesses close enough for smaller
margins, and the 6 iterations a point at -40 C did not follow the tolerances.

Runs: the ring bench at slow, fast and tt before and after (figures above), the operating point of the first slow
deck alone with and without a .nodeset of every node, and a fast-corner deck of band 7 with each tolerance.
