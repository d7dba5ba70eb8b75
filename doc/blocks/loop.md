# Closed loop

The loop bench (`benches/loop.py`) runs the whole PLL top level (`spice/pll.spice`) at one corner. It starts from the
ring bench's lock point for 3.2 GHz with a 300 ps phase error, steps the reference by 300 ps at 1.0 us and ends at
2.0 us. Every analog block is on transistors unless you name blocks to swap for their behavioural models, which lets
you close the loop before every block exists and follow a problem to one block.

## Top level

`spice/pll.spice` holds the ring, the replica, ten output buffers (phase k against phase k + 180 degrees), five tap
buffers (stage 0 feeds the first divider, stages 1 to 4 feed a divider input copy each), the two dividers, the
converter, the counter, the detector, the pump, the filter and the duty detector. The wires between blocks are
capacitors marked as wire estimates (5 fF on each ring node, tap output, divider output and buffer output, 10 fF on
fb, 20 fF on vctrl and vcm, 50 fF on vbn).

| Port | Direction | Description |
|---|---|---|
| vdda, vddl, vss | supply | 2.5 V analog, 1.2 V logic, ground |
| ref | input | 100 MHz reference, 1.2 V CMOS |
| fb | output | divided clock, also to the logic's counter |
| b0..b3 | input | band code and range bit |
| m0, m1 | input | ratio: 00, 01, 10 give N = 24, 28, 32 |
| u0..u2, hold | input | pump units and hold |
| s0..s3, swap, clk | input | duty detector select, swap and comparator clock |
| dec | output | duty detector decision |
| t00..t94 | input | trim code of buffer k, bits 0 to 4 (tk0..tk4) |
| out0p, out0n .. out9p, out9n | output | buffer outputs, phase 36k degrees on outkp |

Each static code comes from a bench source through an sg13g2_inv_1 on a bench logic supply, one inverter for each
code net and one shared by the fifty trim nets. The ten selector loads hang on the buffer outputs from their own
supply (vdda_load), so their current is not counted. One sg13g2_inv_1 loads fb as the logic's counter input.

## Start of the run

The operating point of the whole deck does not converge (see the note on the loop's operating point), so the run
starts from zero on every node (`uic`) and the bench sets the lock point as follows.

| Time | Event |
|---|---|
| 0 to 0.2 ns | every supply rises from zero; bench switches (10 Ohm) hold vctrl at the preset, vcm at vdd / 2 and vbn at the replica's own operating point, each rising with the supply; `.ic` charges the filter capacitor node to the preset |
| 2.0 ns | a 100 ps current pulse on the ring nodes starts the ring as a travelling wave |
| before the run | a first run with the reference held low (25 ns) finds the first feedback edge after 12 ns |
| 5 ns before the first edge | one clearing reference edge resets the DN state that the early feedback edges left in the detector |
| 1 ns before the first edge | the switches open and the loop runs |
| first reference edge | 300 ps ahead of the feedback edge (init_err_ps reports the measured error) |
| 1.0 us | the reference is delayed by 300 ps |
| 2.0 us | end; figures over the last 20 reference cycles |

The reference is a 1.2 V PWL with 50 ps edges through 50 Ohm into the ref port. The time step is limited to
1/(50 x 3.2 GHz), with trap integration and one thread.

| Corner | Band (b3 b2 b1 b0) | vctrl (V) | From |
|---|---|---|---|
| tt | 0010 | 1.346 | ring bench, band nearest 3.2 GHz at vcm |
| slow | 0111 | 1.301 | ring bench |
| fast | 1100 | 1.333 | ring bench |

## Sign-off runs

The whole transistor deck costs 8.5 to 10 CPU-seconds a nanosecond at tt (see the note on the loop's CPU budget), so
a 2 us run on transistors alone would take about 5 CPU-hours. The sign-off bench `benches/loopsplit.py` therefore
makes the two runs that the specification allows in its place, and each figure names its run.

| Step | Run | What it gives |
|---|---|---|
| fit | the ring bench's deck for the preset band at the corner, seven control points | frequency and gain of the oscillator at the preset vctrl (fit_f0_ghz, fit_kvco_ghz_per_v) |
| settle | 2 us: the fitted oscillator and an ideal divide-by-32 (`model/vcodiv_model.spice`) around the transistor replica, PFD, pump, filter and duty detector (parked on code 12); released 250 ns after the start, when the pump's bias rails have settled; reference 300 ps ahead, stepped by 300 ps at 1.0 us | hold_err_ps, static_err_ps, ref_spur_dbc (from the oscillator's cycle count over the last 20 reference cycles), settle_init_err_ps |
| cycles | the whole transistor deck: a 25 ns run at the preset finds the ring frequency and the first feedback edge, then the deck runs again from the vctrl that gives 3.2 GHz (from the fitted gain) for ten reference cycles, the reference 300 ps ahead | count_ok (every feedback cycle holds 32 ring cycles), correction_ok (the error shrinks and vctrl rises), cycles_first_err_ps, cycles_last_err_ps, power_mw, freq_ghz |

In the cycles run bench switches hold the pump's capacitor nodes (match, dump, vcas, vgate, vlow) at the pump's own
operating point until the loop is let go, as they hold vctrl, vcm and vbn. Without them the pump's rails are still
charging at the release and vctrl collapses (see the note on the pump's start-up).

## Figures

| Figure | Meaning |
|---|---|
| hold_err_ps | largest phase error at the detector inputs over the last 20 reference cycles (t_fb - t_ref) |
| static_err_ps | magnitude of the mean phase error over the last 20 cycles, untrimmed |
| ref_spur_dbc | reference spur from the op0 - on0 edge times over the last 20 cycles |
| power_mw | mean power of the vdda and vddl supplies over the last 20 cycles, selector loads excluded |
| freq_ghz | ring frequency over the last 20 cycles |
| init_err_ps | phase error at the first reference edge |
| cpu_s | CPU seconds of every simulation of the bench |

## Results

All runs are at tt (27 C, 2.5 V and 1.2 V) from the preset 0010 and 1.345 V (the ring bench's first figure; the table
above now holds its final 1.346 V), and all figures are schematic
(transistor blocks with estimated wire loads) unless the row names behavioural blocks. A run of 0.5 us ends before
the reference step, so its figures describe the end of frequency acquisition, not lock.

Swap record (blocks on transistors are added from the row above):

| Stage | Blocks on transistors | Run | Locked | hold_err_ps | static_err_ps | ref_spur_dbc | power_mw | freq_ghz | init_err_ps | CPU (s) | CPU a ns (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | none (behavioural loop) | 2.0 us | yes | 6.2 | 4.7 | -75.9 | 51.7 (models) | 3.2001 | 299.0 | 828 | 0.41 |
| 1 | ring, replica | 2.0 us | yes | 7.7 | 5.9 | -72.3 | 51.2 (mixed) | 3.2001 | 289.4 | 3007 | 1.48 |
| 2 | + 10 buf, 5 tapbuf, 4 divload | 0.5 us | acquiring | 735 | 518 | -33.0 | 56.6 (mixed) | 3.2067 | 293.0 | 2516 | 4.8 |
| 3 | + 2 div2, cml2cmos, tspc | 0.5 us | acquiring | 711 | 499 | -32.9 | 52.6 (mixed) | 3.2066 | 297.9 | 3277 | 6.3 |
| 4 | + pfd, cp, lf, dutydet (all) | 0.5 us | no | failed | failed | failed | failed | 2.73 | failed | 5037 | 9.6 |

Stage 1 runs the transistor ring into behavioural buffers and dividers, whose input load is lighter than the real
one, so the ring runs at 3.43 GHz at the preset, 7% fast. The loop still pulls in: the phase error reaches -4.5 ns at
0.17 us, vctrl settles at 1.075 V, and the loop holds 7.7 ps after the step. From stage 2 on the ring carries its real
loads and runs at 3.149 GHz at the preset, 1.6% slow (see the note on the preset offset). The phase error then rises
to 1.05 ns at 0.14 us and decays with the filter zero's time constant; it is 335 ps at 0.5 us with vctrl near 1.41
V, and stages 2 and 3 follow the same curve within 30 ps, so the transistor dividers count and time exactly as their
models do. In stages 0 to 3 every pairing of reference and feedback edges passed the measurement's count check, so
no run slipped a cycle.

The behavioural loop keeps 4.7 ps of mean error at 2.0 us. This is the tail of the step response (the filter zero
at 0.5 MHz), not an offset, so a loop run that ends 1 us after the step carries a few picoseconds of settling in its
static error.

Stage 4 puts the whole loop on transistors and does not lock. The pump's internal rails and its matching loop are
still charging when the loop is released, vctrl falls from 1.34 V to about 0.15 to 0.7 V, the ring drops to
2.73 GHz and the reference and feedback edges drift apart (see the note on the pump's start). A short run with only
the detector, pump and filter on transistors (60 ns) shows the same fall, so the cause is the start of the pump's
bias in this bench, and the bench has to start the pump from its own operating point before the whole loop can be
judged.

The lock transient of stage 3, the run with the most blocks on transistors that acquires lock, is drawn in
doc/plots/lock_transient.png (pfd, cp, lf and dutydet as models, 0.5 us).

The whole transistor deck costs 8.5 to 10 CPU-seconds a nanosecond, so the 2 us bench needs about 5 CPU-hours at tt
against the 15 minutes of the run-time budget (see the note on the loop's CPU budget). No 2 us run of the whole
deck has been completed.

## Running the bench

You run the whole loop at a corner with

```
python3 benches/handrun.py --corner tt --dir build/loop \
    --cells ring,replica,buf,tapbuf,divload,div2,cml2cmos,tspc,pfd,cp,lf,dutydet python3 benches/loop.py
```

`--model ring,replica` (or `--model all`) swaps the named blocks for the behavioural models in model/, `--stop`
ends the run earlier, and `benches/plot_lock.py RUN/loop.txt --corner tt` draws the phase error and vctrl of a run
into doc/plots/lock_transient.png.
