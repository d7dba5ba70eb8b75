# Duty trim bench (duty)

The duty bench trims the ten output buffers on transistors and reports the worst duty error before and after trim. It runs the extracted ring and replica with all ten buffers (buf), each loaded by its PHY selector copy (benches/selector.spice), the tap buffer, the divider and its load, at the band and vctrl that the spacing fit finds for 3.2 GHz. Every device takes the kit's mismatch with the sample's seed, so the buffers, the ring and the detector differ from sample to sample.

Each buffer carries its trim ahead of a limiting output stage (see the buffer's guide), so the mean of its outp - outn follows the duty of the output's crossings alone, and its zero lies at 50% duty.

The bench decides as the detector does. The detector's comparator compares the filtered mean of a buffer's outp - outn with its own trip point, so each decision of the bench compares the mean of outp - outn over whole periods, in mV, with the trip point of that swap state, in mV, measured by a detector deck of the same sample. Nothing is converted to duty on the way. The duty itself is read only to report it.

## Operation

CI runs the bench from `signoff/pll.toml` with four mismatch samples (seeds 1 to 4) at tt, slow and fast, for the rows duty_trimmed, duty_trimmed_stretch, duty_untrimmed and trip_steps. `make duty` runs the same four samples at one corner through `signoff sim`, two at a time (tt by default, `make duty DUTY_CORNER=slow` for another), and leaves the logs in `build/duty-CORNER/spec/duty/`. `signoff sim` runs two samples or more (`--samples 2`). For one sample, run `benches/handrun.py --corner tt --seed 1 --dir DIR --cells ring,replica,buf,tapbuf,div2,divload,dutydet python3 benches/duty.py`, as `make duty-filters` does.

Each sample runs these decks one after the other:

| Deck | What it does |
|---|---|
| duty_trip | the detector's trip search in each swap state; the trip point is the mean of the last five offsets |
| ring_replica, ringpoints_start, spacing_fit | the spacing bench's fit of band and vctrl for 3.2 GHz on this sample's ring |
| duty_read0 to duty_read8 | one code run a search step |
| duty_check | one code run at the stored codes |

A code run holds every trim input at its code from time zero, pulled to vddl or to ground through 2 kOhm into 20 fF like a logic output. The operating point therefore settles each buffer's DAC node and sign stage, and the run starts the ring from its running pattern at 50 steps a period. From four ring periods after the start it reads, over each buffer's first whole period, the duty from the zero crossings of outp - outn and the mean of outp - outn over the same period (`pllmeasure.period_mean`). The check run reads every whole period within 3.1 periods. No deck is altered or resumed, because a code change inside a transient needs about 3 ns before its read (see the note on the duty bench's code runs).

The code runs hold neither the detector nor its filters. The buffers drive only their selector copies, and none of the 40 code-run decks of the tt run in Results names the detector (the cells file only defines it). A settled filter draws no DC, so the mean over whole periods is the level that the filter settles to, and it is read without a filter capacitor that would start at the operating point's static level and pull the output. The section Filter check compares the decisions with settled filters on one sample, where 18 of 20 agree.

## How the bench decides

The searches follow the logic's rule (rtl/duty_trim.sv). Each phase has two 5-bit successive-approximation searches in offset binary, one in each swap state. The comparator sees line p - n in swap state 0 and line n - p in swap state 1, and the trip points are both given as line p - n at the filter input.

| Swap | dec = 1 when the mean of outp - outn is | The trial bit is kept when |
|---|---|---|
| 0 | above trip0 | dec = 0 |
| 1 | below trip1 | dec = 1 |

A search therefore ends on the lower code of the pair whose means bracket its trip point. The stored code is the mean of the two codes as the logic computes it, (a + b + 1) / 2 in signed values with a half rounded towards zero, which cancels the common part of the comparator's offset.

Each code run sets every buffer to the trial value of its own search, so the ten searches of one swap state advance together. The first run, at code zero, is the first trial of both swap states and gives the untrimmed duty. Four runs finish the swap-0 searches and four more the swap-1 searches (`dutytrim.trim_all`). The last two trials of every search are one code apart, and the difference of their means is that search's one-code step.

The trip deck holds detector input 2 at the mean of a 50% clock and adds a DC offset between its lines. In each swap state it searches like the logic, with 8 steps from 12 mV (each 0.65 of the one before) and 6 repeats of the smallest, three clock cycles a step, and the trip point is the mean of the last five offsets. The trip points depend on the deck's largest time step. On the earlier detector, whose trip points lay near 16 mV, seed 1 at tt read up to 0.36 mV further from zero at the bench's 100 ps than at 25 ps, with their mean within 0.1 mV. This has not been measured again on the present detector.

The fit's operating point holds every buffer at code -16 (magnitude zero with the sign bit low). The first code run takes it with each buffer's two sign levels swapped and without the node that the sign switch pulls down, which gives its operating point in 14 to 24 Newton iterations in the runs of Results. Each later run takes a buffer's inner nodes from the first run's initial transient solution when its sign bit is high and from the fit's point when it is low, less the DAC node and the sink and switch nodes (m and s) of the bits that are on, whose levels both points hold at magnitude zero.

The bench fails when a read cannot be made: a buffer without a whole period in its window or with crossings that do not alternate, a period more than 2% off 312.5 ps, a swing below 50 mV, a ring more than 1% off 3.2 GHz in any run, a run that stops early or an ngspice error, a trip search whose last five offsets do not move both ways, and a search whose last two trials are not one code apart or a one-code step of zero.

## Figures

| Figure | Meaning |
|---|---|
| trim_err_pct | worst \|duty - 50%\| over the ten outputs at the stored codes, from the crossings of the check run |
| untrim_err_pct | the same at code zero, from the first code run |
| trip0_mv, trip1_mv | detector trip point in swap state 0 and 1 (line p - n) |
| trip_residual_mv | mean of the two trip points, the offset that the two searches leave |
| trip_steps | the comparator's raw offset in trim steps: the larger \|trip point\| over the smallest one-code step of the sample's 20 searches |
| step_min_mv, step_max_mv | smallest and largest one-code step of the mean |
| vctrl_v, band_code | the ring's operating point during the trim |
| freq_ghz | the ring's frequency in the check run |
| code_runs | code runs of the sample (ten) |
| cpu_s | CPU seconds of all decks of the sample |

The bench also prints every read with each buffer's code, duty and mean, each phase's two search codes, its stored code, its duty and mean at code zero and after trim, every one-code step, the frequency range of the code runs, and the CPU seconds of the trip deck, the fit (with its operating points), the searches and the check.

## Filter check

`make duty-filters` runs the bench at tt with seed 1 and then, outside CI, reruns three code runs with the detector attached: the last swap-0 step (duty_read4), the last swap-1 step (duty_read8) and the stored codes (duty_check). The detector (spice/dutydet.spice) takes all twenty buffer outputs, parked on select code 12 with its clock held low, after every other instance of the deck, so the ring and the buffers draw the same mismatch as in the code runs (vbn agrees to 1 uV). Each filter output starts (`.ic`) at the mean of its line that the code run read, and the run lasts 100 ns, five to six time constants of the filters. The bench compares the filters' mean over the last eight periods with the code run's mean and decides on both. Set `DUTY_FILTER_NS` for another length.

The figures come from that command's run (`make duty-filters`, revision 4d0037a, extracted ring and replica, the other cells from their schematics), beside two other simulations. Its code runs gave the bench's own figures for this sample: trip points +1.328 / -1.213 mV, one-code steps of 3.93 to 4.14 mV, 1.864% before trim and 0.509% after.

| Run | Largest \|filter - bench\| (mV) | Largest \|filter - output\| over the last periods (mV) | Largest drift of the output (mV) | Decisions, same / all | CPU (s) |
|---|---|---|---|---|---|
| duty_read4 (swap 0, trip +1.328 mV) | 0.497 | under 0.001 | 0.516 | 8 / 10 | 556 |
| duty_read8 (swap 1, trip -1.213 mV) | 0.553 | under 0.001 | 0.573 | 10 / 10 | 648 |
| duty_check (stored codes) | 0.591 | under 0.001 | 0.630 | none taken | 584 |

18 of the 20 decisions agree with the settled filters, and two do not. At the last swap-0 step, buffer 2 read +1.373 mV in the bench and +1.211 mV at the settled filter, and buffer 8 +1.199 mV and +1.450 mV, against a trip point of +1.328 mV. With the settled decisions buffer 2 would end its swap-0 search on +1 instead of 0 and store +1 instead of 0, and buffer 8 would end on -2 and store the same -1. Every filter sits within 0.0004 mV of its output's mean (the run's filter_output_diff_max_mv) over the same periods at the end, so the preset filters neither pull the outputs nor lag them.

The differences come from the outputs themselves. Each buffer's mean moves by up to 0.63 mV between the bench's read at the fifth period and the end of the run, with the same sign and size for a buffer at every code and a pattern over the ten buffers that follows the ring's start state. The input pairs start with one side warmer than the other, because the operating point holds the ring in its start pattern, and the kit's npn13G2 carries self-heating, so the pairs' offsets decay over a few tens of nanoseconds (see the design note on the duty bench's thermal start). With a one-code step of 3.9 to 4.1 mV this is a sixth of a step, enough to flip a decision that lies within it of the trip point. The item stays open in the project's list of open items.

## CPU

A sample costs 104 to 143 CPU-seconds (see Results). The trip deck takes a quarter to a third, the fit 16 to 54 s (two fit decks when the neighbouring band is measured, as in sample 4 at tt), and each code run 5 to 7 s at tt and slow and 6 to 8 s at fast, where a time point takes half as many Newton iterations again. Nearly all of a code run is its 300 or so time points.

| Run of tt, seed 1 | Trip (s) | Fit (s) | Searches (s) | Check (s) | Sample (s) |
|---|---|---|---|---|---|
| Before (revision 5dd2ce7), alone | 34.3 | 18.2 | 59.0 | 5.9 | 117.5 |
| Before (revision 5dd2ce7), beside the after run | 33.5 | 19.2 | 57.9 | 6.7 | 117.3 |
| After (revision fcd5ccc), beside the before run | 32.6 | 17.9 | 51.1 | 6.2 | 107.8 |
| After (revision c664ec5), beside the same at fast | 32.1 | 18.0 | 46.2 | 7.0 | 103.3 |

The runs were `benches/handrun.py --corner tt --seed 1` on an eight-core machine. The first had it to itself, and the others ran beside one to three other simulations. The main cut is the first code run's second operating point. It used to solve its operating point once to write it and again for its transient, and its buffers started from no nodeset, so it took 15 to 16 s against about 5.5 s for the later runs. It now solves one operating point from the swapped sign levels, and the later runs take the buffers' nodes from its initial transient solution, in 7 s. Each code run also stops 0.05 periods after its read instead of a quarter period. The stored codes and every figure stayed the same (see the design note on the duty bench's CPU, which also lists what was tried and not kept).

The same trip deck took 32 to 39 s in the runs above, so the machine's load alone moves a sample by a sixth.

## Results

The figures come from `signoff sim signoff/pll.toml duty --corner tt --out build/duty-tt -j 2` (four samples, two at a time) and from `benches/handrun.py --corner C --seed 1` at slow and at fast, run side by side, all at revision c664ec5, on the extracted ring and replica with the other cells (buf, tapbuf, div2, divload, dutydet) from their schematics. Beside the tt run the machine ran about two simulations of other work, and it ran none when the slow and fast runs started. `signoff sim` takes no single sample, so slow and fast ran by hand. Seeds 2 to 4 at slow and fast have not been run with this rule. The same runs at revision fcd5ccc, whose code runs went on for a quarter period after their reads, gave the same figures, with 104.6 to 138.8 s a sample at tt and 131.5 s (slow) and 165.5 s (fast) beside two or three other simulations.

| Sample (tt) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| untrim_err_pct (%) | 0.784 | 1.137 | 0.876 | 1.025 |
| trim_err_pct (%) | 0.587 | 0.850 | 0.588 | 1.013 |
| trip0_mv / trip1_mv (mV) | +16.31 / -16.90 | -10.33 / +9.74 | +17.49 / -18.07 | -6.95 / +7.23 |
| trip_residual_mv (mV) | -0.29 | -0.29 | -0.29 | +0.14 |
| trip_steps | 2.52 | 1.66 | 2.78 | 1.04 |
| step_min_mv / step_max_mv (mV) | 6.70 / 7.69 | 6.21 / 7.52 | 6.50 / 7.83 | 6.98 / 7.35 |
| Stored codes, buffers 0 to 9 | 0 0 0 0 -1 0 0 0 0 0 | 0 0 1 0 0 0 -1 0 0 0 | 0 0 0 -1 0 1 0 0 0 0 | 0 0 0 0 0 0 0 0 0 0 |
| freq_ghz (check run) | 3.193 | 3.193 | 3.192 | 3.202 |
| cpu_s | 119.3 | 125.5 | 127.3 | 143.2 |
| trip / fit / searches / check (s) | 38.6 / 20.6 / 52.6 / 7.5 | 39.4 / 27.3 / 52.1 / 6.7 | 32.4 / 39.1 / 49.7 / 6.2 | 33.5 / 53.5 / 50.4 / 5.8 |

| Seed 1 | slow | fast |
|---|---|---|
| untrim_err_pct (%) | 1.563 | 0.813 |
| trim_err_pct (%) | 1.161 | 0.623 |
| trip0_mv / trip1_mv (mV) | +15.60 / -15.52 | +16.31 / -17.13 |
| trip_residual_mv (mV) | +0.04 | -0.41 |
| trip_steps | 2.15 | 3.15 |
| step_min_mv / step_max_mv (mV) | 7.25 / 7.95 | 5.44 / 6.92 |
| Stored codes, buffers 0 to 9 | 0 0 0 0 -1 0 0 0 0 0 | 0 0 0 0 -1 0 0 0 0 0 |
| freq_ghz (check run) | 3.210 | 3.195 |
| vctrl_v, band_code | 1.268, 0111 | 1.229, 1101 |
| cpu_s | 104.9 | 136.8 |
| trip / fit / searches / check (s) | 33.3 / 20.7 / 45.1 / 5.8 | 35.6 / 27.6 / 64.6 / 9.1 |

Every sample trims within the specification's 1.5%, but two of the four at tt and the one at slow miss the 0.8% stretch. The trim does little. 35 of the 40 stored codes at tt are zero, as are 9 of the 10 at slow and at fast, and the worst buffer of sample 4 at tt goes from 51.025% to 51.013%. Each search now ends where the mean of outp - outn meets its trip point, and that mean follows the trim current's DC shift on one output as well as the duty (a one-code step of 6.2 to 7.8 mV, where the duty alone would give about 2.7 mV). A buffer's own DC offset therefore sets its null, not its duty. With the earlier rule, which converted the trip points to duty through the swing, the same seeds read 0.26 to 0.52% after trim at tt and 0.51% and 0.23% at slow and fast (seed 1), but the transistor detector does not decide that way (design review U1). The cure lies in the buffer and the detector, whose mean must follow the duty alone.

trip_steps is 1.0 to 2.8 at tt, 2.2 at slow and 3.1 at fast, inside the row's 5 because today's one-code step is large. It rises by the same factor by which the step falls.

## Serial trim on transistors

The logic trims one phase at a time through the shared detector, and this bench cannot afford that (about 21 us of simulation for the ten phases). `make duty-serial` therefore runs the serial trim once, for buffer 0, and checks that each of its two searches ends, and that it stores a code, within one trim step of the bench's parallel search for the same buffer. It runs at tt with mismatch seed 1 through benches/handrun.py, and the logic's own trim engine decides every step: rtl/duty_trim.sv with its decision and reset synchronisers and the register block, compiled by Icarus and run through d_cosim, drives the detector's select and swap and the buffer's trim code through kit inverters and reads dec at every reference edge. The comparator clock is the logic's reference. The run covers phase 0 from the start pulse to the store, ten decisions of 21 cycles (2.19 us).

| Part | How it is simulated |
|---|---|
| Duty detector (spice/dutydet.spice) | transistors, kit tt models with mismatch |
| Buffer 0 (spice/buf.spice) with its PHY selector copy | transistors, kit tt models with mismatch |
| Kit inverters of the clock, select, swap, trim code and dec load | transistors, kit tt models with mismatch |
| Trim engine (rtl/duty_trim.sv, sync_bit, reset_sync, registers) | Icarus through d_cosim |
| Ring phase 0 | ideal differential trapezoid at 3.2 GHz, exactly 50% duty, 2.187 to 2.452 V on each line, 117 ps edges (0 to 100%) |
| Buffer bias vbn | a source at the replica's own operating point for the seed, 1.5057 V |
| Detector inputs 1 to 9, vctrl | tied as in the detector bench |

The ring stand-in takes its swing and edge rate from op0 and on0 of the free-running bench at tt (`signoff sim signoff/ring.toml freerun --corner tt`, extracted ring, 3.119 GHz): each line swings 265 mV, and op0 - on0 rises from 10% to 90% in 93.5 ps. The ring was left out for its cost. In 30 ns probes of the deck (`benches/dutyserial.py --cost 30`) the detector and one buffer cost 2.97 CPU-seconds a nanosecond at 100 steps a period and 1.63 at 50, the start included, and the ring with its real loads would add about 1.5, so the 2.19 us would have taken about two CPU-hours. The trim decks run at 50 steps a period. The deck with the extracted replica as bias found no operating point, and every trim deck finds its own by a short transient (see the design notes).

The parallel search follows the duty bench. The detector bench's trip-point search (12 steps from 12 mV, four repeats at 0.1 mV) gives the comparator's trip point in each swap state, and a code sweep of the same deck, without alter, holds each of the 31 codes in turn (6 ns each, 16 ns after the one sign change) and reads, over the whole periods of each code's last 3 ns, the buffer's duty from its output crossings and the mean of i0p - i0n. The duty bench's search rule then runs on that table, each decision comparing the mean with the trip point of its swap state, both in mV. The sweep also prints the detector's filtered difference at input 0 for each code. It is not used, because a filter does not settle in 6 ns. With the code stepping every 6 ns, the filter lags the output by about 10 mV (the sweep's mean and filter columns, at 4.2 mV a code), which pulls the output's mean by about 0.15 mV through the buffer's 572 Ohm load against the filter's 40 kOhm. The three decks place the detector in the same position of the netlist, so it draws the same mismatch in each, and the bench checks this on the detector's window divider, which sat at 0.951425, 1.253176 and 1.551721 V in all three. The bench fails when a decision is not a logic level, when a code of the logic does not follow the decisions read at the detector, when a read window is missing, or when either search's end code or the stored code lies more than one step from the parallel search's. Unit tests check the parallel search and this comparison on made-up sweeps and codes (tests/test_dutyserial.py), and a 5 ns cost probe of the serial deck (`benches/dutyserial.py --cost 5`, tt, seed 1) ran at revision fcd5ccc in 7.5 CPU-seconds, 1.5 a nanosecond with the start.

## Serial trim results

The figures below come from `make duty-serial` at revision 4d0037a (buffer and detector from their schematics, the logic through d_cosim), beside up to two other simulations. The target passed.

| Figure | Serial trim (logic, detector) | Parallel search (code sweep) |
|---|---|---|
| Trip point, swap 0 / swap 1 (mV) | comparator on transistors | +1.328 / -1.213 (trip search) |
| Swap-0 search ends on | +1 | +1 |
| Swap-1 search ends on | 0 | +1 |
| Stored code | +1 | +1 |
| Duty at the stored code (%) | 49.941 | 49.839 |
| Difference from the parallel search (trim steps) | 0, 1 and 0 | |
| CPU (s) | 2249 (2.19 us, 1.03 a nanosecond) | 217 (the sweep) |

The logic's ten decisions, with the duty of buffer 0 read in the serial run over the window before each sample, the filtered difference at detector input 0 over the same window, and the sweep's mean of i0p - i0n at the same code:

| Decision | Swap | Trial code | Duty in the serial run (%) | Filtered input 0 (mV) | Sweep's mean (mV) | dec |
|---|---|---|---|---|---|---|
| 1 | 0 | +0 | 49.219 | -4.82 | -5.93 | 0 |
| 2 | 1 | +0 | 49.219 | -4.82 | -5.93 | 1 |
| 3 | 0 | +8 | 54.861 | +28.57 | +28.41 | 1 |
| 4 | 1 | +8 | 54.861 | +28.57 | +28.41 | 0 |
| 5 | 0 | +4 | 52.042 | +11.81 | +11.46 | 1 |
| 6 | 1 | +4 | 52.042 | +11.81 | +11.46 | 0 |
| 7 | 0 | +2 | 50.649 | +3.49 | +2.91 | 1 |
| 8 | 1 | +2 | 50.649 | +3.49 | +2.91 | 0 |
| 9 | 0 | +1 | 49.928 | -0.67 | -1.45 | 0 |
| 10 | 1 | +1 | 49.928 | -0.67 | -1.45 | 0 |

The whole target took 2515 CPU-seconds. In the sweep the duty rises from 38.54% at code -15 to 59.79% at +15, a mean step of 0.71%, and the mean of i0p - i0n from -67.97 to +57.74 mV, 4.2 mV a step. Code 0 gives 49.10%. The comparator decided as its trip points predict at every step. The one difference lies in the last swap-1 decision: the filtered input settled at -0.67 mV at code +1 in the serial run, against the sweep's -1.45 mV read over the last 3 ns of the code's 6 ns, and the trip point of -1.213 mV lies between them, so the serial search kept 0 where the parallel one kept +1. Both pairs of end codes round to the same stored code, +1.

The earlier run of this target (revision 3e270ab), on the single-stage buffer whose trim shifted one output's DC level, ended its searches on +1 and -3 where the parallel search, which then converted the trip points to duty through the swing, ended on +5 and -8. That disagreement was the finding of design review U1 (see the design note on the detector's mean).
