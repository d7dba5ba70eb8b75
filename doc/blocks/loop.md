# Closed loop

The loop bench (`benches/loopsplit.py`, bench `loop` in sign-off) closes the whole PLL at one corner and judges lock,
static phase error, reference spur and power on transistors. The whole transistor deck costs 8.5 to 10 CPU-seconds a
nanosecond (see the note on the loop's CPU budget), so a run that settles on transistors alone would take hours. The
bench therefore makes the two runs that the specification allows in its place, and each figure names its run.

| Step | Run | What it gives |
|---|---|---|
| fit | ring decks of the real ring with its loads (spice/oscillator.spice), vcm = vdd / 2 | the setting nearest 3.2 GHz at vcm, its quadratic f(vctrl) over the window ends and centre, and the preset vctrl for 3.2 GHz, refined on the ring |
| settle | the fitted oscillator and an ideal divide-by-32 (`model/vcodiv_model.spice`) around the transistor replica, PFD, pump, filter and duty detector (parked on code 12) | hold_err_ps, static_err_ps, ref_spur_dbc, the release and settling figures |
| cycles | the whole transistor deck (`spice/pll.spice`) for ten reference cycles from the preset | count_ok, correction_ok, power_mw, the ring frequency at the preset |
| model | the behavioural loop (`model/`) on both scenarios, exact and with its oscillator detuned by 0.3% | step_err_pct, detune_shift_pct |

## Preset

The bench finds its own preset, so no table of lock points is kept. It measures the ring at vcm in the setting that
it expects nearest 3.2 GHz, moves to the setting that the measurement points to, and stops when the nearest setting
has been measured. Each point is read over eight periods after two periods of settling. It then reads that setting at
the window ends (vcm ± 0.4 V), fits a quadratic through the three points, and solves it for 3.2 GHz. The quadratic
misses the tuning curve by up to 0.2% between its points, so the bench then reads the ring at that vctrl and moves
vctrl by the fitted gain until the ring runs within 0.05% of 3.2 GHz (at most three readings). The quadratic keeps
the gain and curvature of the behavioural oscillator. The ten cycles on transistors check the preset: the ring
frequency in the whole deck, held at the preset, must lie within 0.3% of 3.2 GHz (row loop_fit).

## Settling run

Both runs are steered through ngspice's pauses (pipe mode, `benches/spicerun.py` Session), so that the bench can
decide during the run when to apply the reference step and when to stop.

| Time | Event |
|---|---|
| 0 | every node starts from zero (`uic`); supplies rise in 0.2 ns; bench switches (10 Ohm) hold vctrl, C1 and the detector's vctrl tap at the preset, vcm at vdd / 2, vbn at the replica's own operating point, and the pump's capacitor nodes at the pump's own operating point |
| 0 to 1 ns | the fitted oscillator's phase is held, so its feedback edges fall on whole periods of N / f0 |
| first edge - 5 ns | one clearing reference edge resets the DN state that the early feedback edges left in the detector |
| first edge - 1 ns | the switches open and the loop runs |
| first edge | the reference, 300 ps ahead of the feedback edge |
| settled | at the first reference edge where the slope of the phase error over 20 cycles has stayed under 0.1 ps a cycle for ten windows in a row, the reference moves 300 ps later, between two of its edges |
| settled again | the run ends at the first edge where the same holds after the step, and fails if that has not happened by 4 us |

One window alone would pass at the extreme of the overshoot, where the error's slope goes through zero, so the bench
asks for ten in a row. Between checks the run advances by only the cycles that the rule still needs, so it stops at
the first edge where the rule holds. The hold and static errors are taken over the last 20 cycles of the settled run,
and the spur from the oscillator's cycle count over the same cycles. The step is limited to 0.2 ns with reltol 2e-4
(see the note on the settling run's step). The settling run and the ten cycles solve with KLU, which takes the same
iterations as the default solver in 15 to 20% less CPU time. The ring decks of the preset search keep the default
solver, because with KLU the deck of 0011 stopped on a time step too small at tt (see the note on the loop's CPU
budget). The reference is a 100 MHz PWL of 1.2 V with 125 ps edges (100 ps from 10 to 90%) through 200 Ohm, inside
the range that the detector accepts (see the detector's guide).

## Ten cycles on transistors

The whole deck starts from zero with the same holds. A 1 mA current pulse on the ring nodes at 2 ns starts the ring
as a travelling wave. The run goes on in 2 ns pieces until it passes the first feedback edge after 30 ns, then places
the reference so that its first edge comes 300 ps before the next feedback edge (one fitted feedback period later),
with the clearing edge between them, and lets go 1 ns before that edge. It runs ten reference cycles and ends 1 ns
after the reference edge that closes the tenth, past the feedback edge that follows it. Every feedback cycle must
hold exactly 32 ring cycles, and the error must shrink towards zero while vctrl moves the right way. The ring
frequency while the loop is held is read from op0 - on0 between 24 ns and the release. The hold lasts 30 ns because
every device starts at ambient and its self-heating slows the ring by about 0.03% until some 30 ns, which in the first
cycle is as large as the first pump pulse's correction (see the note on the ten cycles' thermal start). The power is the mean of both
supplies over the last five cycles, with the selector loads on their own supply.

## Figures

| Figure | Run | Meaning |
|---|---|---|
| hold_err_ps | settle | largest phase error at the detector inputs over the last 20 reference cycles (t_fb - t_ref) |
| static_err_ps | settle | magnitude of the mean phase error over the last 20 cycles, untrimmed |
| ref_spur_dbc | settle | reference spur from the oscillator's edge times over the last 20 cycles |
| release_overshoot_ps | settle | largest error of the opposite sign after the release |
| release_within_20ps_ns | settle | time from the release until the error stays within 20 ps |
| slope_before_step_ps, slope_at_end_ps | settle | slope of the error over the 20 cycles before the step and at the end, per cycle |
| count_ok, correction_ok | cycles | 1 when every feedback cycle holds 32 ring cycles, and when the error is corrected |
| power_mw | cycles | power of both supplies, ten buffers running |
| held_freq_ghz, fit_diff_pct | cycles | ring frequency at the preset in the whole deck, and its distance from the fit |
| settle_step_err_pct, cycles_step_err_pct | model | largest difference between the model and the transistors after the step, and over the ten cycles, as a share of the 300 ps step |
| step_err_pct | model | the larger of the two |
| step_err_detuned_pct | model | the same with the model's oscillator 0.3% fast |
| detune_shift_pct | model | change of settle_step_err_pct with the detuned oscillator, in points |
| cpu_s | all | CPU seconds of every simulation of the bench |

## Results

Every figure below is from the loop bench in the `signoff run` of one clean-clone CI run (`bash .ci/run`) of
revision 7152490, on the schematic. The settling figures are of the fitted oscillator and divider around the
transistor replica, PFD, pump and filter; the cycles figures are of the whole transistor deck; the step_err
figures compare the behavioural model with both.

| Figure | tt | slow | fast |
|---|---|---|---|
| preset_vctrl_v | 1.3555 | 1.1968 | 1.4125 |
| fit_kvco_ghz_per_v | 0.802 | 0.678 | 0.835 |
| hold_err_ps | 14.4 | 5.8 | 10.3 |
| static_err_ps | 13.9 | 5.7 | 10.0 |
| ref_spur_dbc | -57.9 | -54.8 | -62.0 |
| release_overshoot_ps | 28.6 | 29.1 | 39.5 |
| release_within_20ps_ns | 490 | 570 | 500 |
| slope_before_step_ps | 0.046 | 0.048 | 0.022 |
| slope_at_end_ps | 0.010 | 0.008 | 0.005 |
| step_time_us | 1.33 | 1.43 | 1.33 |
| settle_end_us | 2.62 | 2.92 | 2.42 |
| count_ok | 1 | 1 | 1 |
| correction_ok | 1 | 1 | 1 |
| power_mw | 52.8 | 44.5 | 62.2 |
| held_freq_ghz | 3.2056 | 3.2070 | 3.2049 |
| fit_diff_pct | 0.18 | 0.22 | 0.15 |
| settle_step_err_pct | 4.1 | 1.9 | 6.6 |
| cycles_step_err_pct | 12.1 | 10.7 | 10.9 |
| step_err_pct | 12.1 | 10.7 | 10.9 |
| step_err_detuned_pct | 49.8 | 54.6 | 48.6 |
| detune_shift_pct | 0.47 | 0.41 | 0.28 |
| cpu_s | 1786 | 1808 | 2252 |

The power limit is stated at tt. At fast the deck draws 62.2 mW. `make loop-long` at tt (0.5 us past the settled end) moved the hold error by 0.82 ps and
the static error by 0.41 ps in a hand run on the schematic.

## Running the bench

You run the loop bench at a corner with

```
python3 benches/handrun.py --corner tt --dir build/loop \
    --cells ring,replica,buf,tapbuf,divload,div2,cml2cmos,tspc,pfd,cp,lf,dutydet python3 benches/loopsplit.py
```

`--settle-only` skips the ten cycles on transistors, and `--extend 0.5e-6` runs the settling run on past its end and
prints the hold and static errors at both ends. `make loop-long` does both at tt (design review R11).
`make lock-plot` draws doc/plots/lock_transient.png from the settling run that the last `signoff run` left in
build/signoff/pll/spec/loop/tt.

`benches/loop.py` runs the whole deck on transistors for as long as you ask (`--stop`), with any blocks swapped for
the behavioural copies in model/ (`--model ring,replica` or `--model all`). It served to close the first loop one block
at a time and is not part of sign-off.

## Swap record of the first loop

The first loop was closed on behavioural blocks and the blocks were then moved onto transistors a group at a time,
with `benches/loop.py` at tt from a fixed preset of the lighter ring of that time. These runs were made before the
present ring loading, pump start and reference, so they record the order of the work, not today's figures.

| Stage | Blocks on transistors | Run | Outcome |
|---|---|---|---|
| 0 | none (behavioural loop) | 2.0 us | locked, hold error 6.2 ps |
| 1 | ring, replica | 2.0 us | locked, hold error 7.7 ps |
| 2 | + 10 buf, 5 tapbuf, 4 divload | 0.5 us | still acquiring (the preset ran 1.6% slow on the loaded ring) |
| 3 | + 2 div2, cml2cmos, tspc | 0.5 us | still acquiring, within 30 ps of stage 2 |
| 4 | + pfd, cp, lf, dutydet (all) | 0.5 us | lost lock after the release, because C1 started empty (see the notes) |

The causes of stages 2 and 4 were repaired since: the ring bench and the loop now run the same loaded ring, the
bench finds its preset on it, and C1, the detector's tap and the pump's nodes start at their operating points.
