# Loop bench: the whole transistor deck cannot run 2 us in 15 CPU-minutes

Cause: the whole loop on transistors holds about 1300 kit devices (940 MOS with PSP, 230 npn13G2 with VBIC, 170
rppd) plus the ten selector loads. Each Newton iteration evaluates every device, about 10 us each, so an iteration
costs 11 to 15 ms, and the bench takes about 4.1 iterations for every time point at the 6.25 ps step (maxstep
1/(50 x 3.2 GHz)). That is 8.5 to 10 CPU-seconds for every nanosecond, so the 2 us run with its 25 ns first run
needs about 17000 to 20000 CPU-seconds (4.7 to 5.5 hours) at tt against 900 s. KLU instead of the default solver
saves only 11% (13.8 against 15.4 ms an iteration over the same 4 ns), because the device models, not the matrix,
take the time.

The cost grows with each block as follows (CPU-seconds a nanosecond at tt on a loaded machine, from the first runs
of each swap stage and 12 ns runs with one block group added):

| Blocks on transistors | s/ns | Share |
|---|---|---|
| none (behavioural loop, bench inverters, selector loads) | 0.34 | 4% |
| ring, replica | +1.5 | 17% |
| 10 buf, 5 tapbuf, 4 divload | +2.35 | 27% |
| 2 div2, cml2cmos, tspc | +1.0 | 11% |
| pfd, cp, lf | +1.3 to 2.4 | 20% |
| dutydet (static during the run) | +0.8 | 9% |

The output buffers are the largest single group: each carries 16 separate tail-unit transistors, 4 trim and 3 sign
devices, 24 MOS in all, so the ten buffers hold 240 MOS. Merging each buffer's tail units into one device of ng=16
would save about 8% of the deck and leave its currents unchanged. Nothing within the rules brings the 2 us run near
15 minutes; the split that the specification allows (a settling run with the behavioural oscillator and dividers,
and ten reference cycles on transistors started in lock, about 100 ns or 15 CPU-minutes) is the way to meet the row.

Runs: run folder s1, s2, s3, s5 (first runs, loop_pre), c_s3, c_duty, c_pump (12 ns), klu (4 ns).

## Preset search in fewer decks

A preset search that reads each setting at the window ends and centre in one deck, starting from the setting that
the ring bench's first guesses put nearest 3.2 GHz, was tried at tt (`signoff sim signoff/pll.toml loop --corner tt`,
extracted ring and replica, against the same bench at commit 67a042d). The guess put 0011 first, so the search read
0011 and 0010 at three points each (27.2 and 29.0 s) and refined twice (12.8 and 12.5 s), 81.5 CPU-seconds against
85.3 s for the five decks of the search at 67a042d (16.1, 15.4, 24.4, 14.0 and 15.4 s). The preset vctrl stayed at
1.3459 V, but the centre read inside a deck moved fit_kvco_ghz_per_v by -0.1%, and the settling run's hold_err_ps and
static_err_ps by +1.3 and +1.2 ps (14.31 to 15.63 and 13.80 to 14.99 ps). It saved 4 s and moved figures, so it was
not kept. The search takes 80 to 90 of the bench's 1160 to 1390 CPU-seconds at tt, and the settling run (578 s) and
the ten transistor cycles (686 s) take the rest.

Runs: loop bench at tt at commit 67a042d and with the search above (figures above).

## Cuts of the loop bench's CPU time

The loop bench took 1559 s (tt), 1567 s (slow) and 1815 s (fast) of CPU in the clean-clone CI of cae5c1d against
its budget of 24 CPU-minutes (1440 s). Three cuts were kept.

| Cut | Part | Effect on the work |
|---|---|---|
| KLU solver (`.options klu`) | settling run, ten cycles | the same iterations and time points as the default solver; back to back on the same decks, 20% less CPU on 100 ns of the settling deck (43.8 against 54.9 s) and 15% less on 3 ns of the whole deck (26.6 against 31.2 s) |
| the settling rule checked at every edge, advancing only by the cycles that it still needs | settling run | the step and the end come at the first edge where the rule holds, where checks every ten cycles ran up to nine cycles past it each time; 40041 against 42697 time points at tt |
| the ten-cycle run ends 1 ns after its tenth reference cycle instead of 3 ns | ten cycles | 2 ns less of the whole deck; the feedback edge that closes the tenth cycle stays inside the run |

The settling deck also lost the two code inverters of the counter's ratio bits, which drive nothing in that deck.

Three further cuts were tried and not kept.

- KLU in the ring decks of the preset search. On the 0010 centre deck it read the same frequency (within 7e-9) in
  27.7 against 42.6 CPU-seconds, but the 0011 centre deck stopped on "timestep too small" in the replica's xqd at
  38 ps (run cut2_tt).
- A preset search that starts at the setting that the ring bench's first guesses for the corner put nearest the
  target, in place of 0011. At tt the guess is 0011 itself. At fast it read 1101 at 3.2889 GHz, estimated 1100 at
  3.097 GHz from the typical band step, and stopped on 1101 at 1.2123 V, where the search from 0011 ends on a
  setting that held 3.2 GHz at 1.4125 V in CI. The stopping rule trusts the estimate of the neighbour that it has not
  read, so the end depends on the start (run cut_fast).
- A release 6 ns after the start of the ten-cycle run instead of 12 ns (arming on the first feedback edge after 6 ns).
  The reference then came at 17.7 ns instead of 27.7 ns, which saved 10 ns of the whole deck, but vctrl moved
  -0.27 mV after the first pump pulse against a +280 ps error, so correction_ok read 0, and cycles_step_err_pct rose
  from 12.0 to 19.2 (run cut_tt).

Each run below is `signoff sim signoff/pll.toml loop --corner tt` with the extracted ring and replica, the rest on
the schematic. base_tt is revision df65e6d, and cut_tt is revision 9c61b4e, which holds the three kept cuts, the
search start and the 6 ns release. Its preset search and settling run are those of the kept code, and its ten cycles
are not. The load average was 7 to 10 on 8 cores. Under that load the CPU time of an unchanged deck varied by up to
55% (the model's pump deck took 46.5 s in base_tt and 71.1 s in cut_tt), so the time points of the settling run show
its work better than its CPU time.

| Part | base_tt (s) | cut_tt (s) |
|---|---|---|
| preset search, five ring decks, unchanged | 181.1 | 215.2 |
| replica and pump operating points | 4.4 | 4.7 |
| settling run | 1246.2 (42697 time points, end at 2.72 us) | 1107.7 (40041 time points, end at 2.55 us) |
| ten cycles | 1390.2 (released at 26.7 ns, end at 130.7 ns) | 1209.9 (released at 16.7 ns, end at 118.7 ns, not kept) |
| model decks | 71.9 | 111.6 |
| cpu_s | 2894 | 2649 |

| Figure | base_tt | cut_tt |
|---|---|---|
| preset_vctrl_v | 1.3459 | 1.3459 |
| fit_kvco_ghz_per_v | 0.8075 | 0.8075 |
| hold_err_ps | 14.31 | 15.59 |
| static_err_ps | 13.80 | 15.07 |
| ref_spur_dbc | -57.72 | -57.60 |
| release_overshoot_ps | 28.29 | 28.59 |
| release_within_20ps_ns | 490 | 480 |
| slope_before_step_ps | 0.038 | 0.016 |
| slope_at_end_ps | 0.0085 | 0.0038 |
| step_time_us | 1.4297 | 1.3797 |
| settle_end_us | 2.72 | 2.55 |
| count_ok | 1 | 1 |
| correction_ok | 1 | 0 (6 ns release, not kept) |
| power_mw | 52.80 | 52.79 |
| held_freq_ghz | 3.2058 | 3.2062 |
| fit_diff_pct | 0.182 | 0.193 |
| settle_step_err_pct | 3.90 | 3.65 |
| cycles_step_err_pct | 11.98 | 19.17 (6 ns release) |
| step_err_pct | 11.98 | 19.17 (6 ns release) |
| step_err_detuned_pct | 51.0 | 56.0 |
| detune_shift_pct | 0.41 | 0.35 |

The hold and static errors rose by 1.3 ps. Up to the step both runs stay within 0.85 ps of each other, which is
the settling run's own numerical spread (see the note on its step), and KLU's rounding differs from the default
solver's. The error still falls by about a picosecond over the 20 cycles after the rule first holds (0.1 ps a cycle
allows 2 ps), and base_tt ended 12 cycles later after the step (130 cycles against 118), where its error had come
down to 13.7 ps while cut_tt's read 15.0 to 15.4 ps. Both stay well inside 50 and 20 ps.

The ten cycles with KLU, the 12 ns release and the 1 ns end have not been run at tt, and slow has not been run.

Run cut_fast (`signoff sim signoff/pll.toml loop --corner fast`, revision 57acf25) holds the kept cuts and the
guessed search start, so its preset is 1101 at 1.2123 V, not the setting of the CI run. Its preset search took 234 s
in four ring decks. Its settling run with KLU took 1033 s, stepped at 1.12 us and ended at 2.26 us, and read
hold_err_ps 10.84, static_err_ps 10.01, ref_spur_dbc -61.89, release_overshoot_ps 39.9, release_within_20ps_ns 510,
slope_before_step_ps 0.065 and slope_at_end_ps 0.034, beside 10.3, 10.0, -62.0, 39.5, 500, 0.022 and 0.005 in the
clean-clone CI of 7152490 at fast. Its ten cycles with KLU and the 1 ns end took 1346.8 s (released at 26.2 ns,
end at 128.2 ns) and read count_ok 1, correction_ok 1, power_mw 62.13, held_freq_ghz 3.2053 and fit_diff_pct 0.166,
beside 1, 1, 62.2, 3.2049 and 0.15 in that CI run. The model part had not ended when this note was written.
