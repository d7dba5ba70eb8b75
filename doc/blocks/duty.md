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

The code runs hold neither the detector nor its filters. The buffers drive only their selector copies, and none of the 120 code-run decks of the run in Results names the detector (the cells file only defines it). A settled filter draws no DC, so the mean over whole periods is the level that the filter settles to, and it is read without a filter capacitor that would start at the operating point's static level and pull the output. The section Filter check compares the decisions with settled filters on one sample, where 18 of 20 agree.

## How the bench decides

The searches follow the logic's rule (rtl/duty_trim.sv). Each phase has two 5-bit successive-approximation searches in offset binary, one in each swap state. The comparator sees line p - n in swap state 0 and line n - p in swap state 1, and the trip points are both given as line p - n at the filter input.

| Swap | dec = 1 when the mean of outp - outn is | The trial bit is kept when |
|---|---|---|
| 0 | above trip0 | dec = 0 |
| 1 | below trip1 | dec = 1 |

A search therefore ends on the lower code of the pair whose means bracket its trip point. The stored code is the mean of the two codes as the logic computes it, (a + b + 1) / 2 in signed values with a half rounded towards zero, which cancels the common part of the comparator's offset.

Each code run sets every buffer to the trial value of its own search, so the ten searches of one swap state advance together. The first run, at code zero, is the first trial of both swap states and gives the untrimmed duty. Four runs finish the swap-0 searches and four more the swap-1 searches (`dutytrim.trim_all`). The last two trials of every search are one code apart, and the difference of their means is that search's one-code step.

The trip deck holds detector input 2 at the mean of a 50% clock and adds a DC offset between its lines. In each swap state it searches like the logic, with 8 steps from 12 mV (each 0.65 of the one before) and 6 repeats of the smallest, three clock cycles a step, and the trip point is the mean of the last five offsets. The trip points depend on the deck's largest time step. On the earlier detector, whose trip points lay near 16 mV, seed 1 at tt read up to 0.36 mV further from zero at the bench's 100 ps than at 25 ps, with their mean within 0.1 mV. This has not been measured again on the present detector.

The fit's operating point holds every buffer at code -16 (magnitude zero with the sign bit low). The first code run takes it with each buffer's two sign levels swapped and without the node that the sign switch pulls down, which gives its operating point in 14 to 30 Newton iterations in the runs of Results. Each later run takes a buffer's inner nodes from the first run's initial transient solution when its sign bit is high and from the fit's point when it is low, less the DAC node and the sink and switch nodes (m and s) of the bits that are on, whose levels both points hold at magnitude zero.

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

In the clean-clone CI of revision cdd484e, on eight cores shared with the rest of the sign-off run, a sample took 153 to 172 CPU-seconds at tt, 138 to 182 at slow and 221 to 245 at fast, 2189 in all for the twelve, against the design guide of 168 a sample. The trip deck takes 37 to 47 s. The fit takes 27 to 44 s where one setting is measured and 43 to 90 s where the neighbouring band is measured as well, which happened in three samples at slow and all four at fast. Each code run takes 7 to 9 s at tt and 8 to 11 s at fast, where a time point takes more Newton iterations.

| Sample | Trip (s) | Fit (s) | Searches (s) | Check (s) | Sample (s) |
|---|---|---|---|---|---|
| tt, seed 1 | 37.9 | 28.5 | 76.2 | 10.4 | 153.0 |
| tt, seed 4 | 39.1 | 44.0 | 80.3 | 8.6 | 172.0 |
| slow, seed 1 | 43.3 | 54.8 | 76.0 | 8.1 | 182.2 |
| fast, seed 4 | 39.4 | 89.9 | 103.5 | 12.3 | 245.1 |

The same trip deck took 36 to 47 s over the twelve samples, and the same tt sample took 177 CPU-seconds in an earlier clean-clone CI (revision f33b92e) whose run was busier, so the machine's load alone moves a sample by a sixth or more.

## Results

The figures come from the clean-clone CI of revision cdd484e (`bash .ci/run`, the `signoff run` of `signoff/pll.toml`), four mismatch samples (seeds 1 to 4) at each corner, on the extracted ring and replica with the other cells (buf, tapbuf, div2, divload, dutydet) from their schematics. None of the 120 code-run decks of that run names the detector.

| Sample | untrim_err_pct (%) | trim_err_pct (%) | trip0_mv / trip1_mv (mV) | trip_steps | step_min_mv / step_max_mv (mV) | Stored codes, buffers 0 to 9 |
|---|---|---|---|---|---|---|
| tt, seed 1 | 1.864 | 0.509 | +1.33 / -1.21 | 0.34 | 3.93 / 4.14 | +2 -1 0 +2 0 0 0 0 -1 -1 |
| tt, seed 2 | 2.227 | 0.214 | -1.45 / +1.56 | 0.42 | 3.74 / 4.10 | +3 -1 -2 -1 +1 0 -3 -1 0 +1 |
| tt, seed 3 | 1.329 | 0.472 | -1.45 / +1.56 | 0.40 | 3.92 / 4.18 | 0 0 +1 -2 0 +1 +1 +1 +1 0 |
| tt, seed 4 | 1.858 | 0.570 | -3.99 / +3.87 | 0.99 | 4.04 / 4.30 | +1 0 0 -2 +2 0 0 0 0 +1 |
| slow, seed 1 | 3.613 | 0.781 | +0.78 / -1.09 | 0.18 | 6.15 / 6.43 | +2 -1 +1 +3 0 0 0 0 -1 -1 |
| slow, seed 2 | 3.990 | 0.552 | -2.15 / +2.03 | 0.35 | 6.14 / 6.39 | +3 -2 -3 -1 +1 0 -3 -1 +1 +2 |
| slow, seed 3 | 3.037 | 0.783 | -1.80 / +1.92 | 0.31 | 6.13 / 6.49 | +1 -1 +1 -2 0 +2 +2 +1 +1 0 |
| slow, seed 4 | 3.898 | 0.650 | -3.99 / +3.88 | 0.65 | 6.18 / 6.53 | +2 0 -1 -2 +4 0 0 +1 -1 +1 |
| fast, seed 1 | 1.546 | 0.343 | +0.89 / -1.24 | 0.31 | 4.01 / 4.24 | +2 -1 0 +2 -1 +1 0 0 -1 -1 |
| fast, seed 2 | 1.722 | 0.366 | -1.45 / +1.56 | 0.41 | 3.83 / 4.24 | +2 -1 -2 -1 +1 0 -2 -1 0 +1 |
| fast, seed 3 | 1.112 | 0.559 | -1.45 / +1.56 | 0.39 | 3.99 / 4.26 | 0 0 0 -1 0 +1 +1 +1 +1 0 |
| fast, seed 4 | 1.619 | 0.697 | -3.96 / +3.84 | 0.95 | 4.17 / 4.46 | +1 0 0 -2 +2 0 0 0 0 0 |

| Corner | Setting, vctrl (V) | Ring in the check runs (GHz) |
|---|---|---|
| tt | 0010, 1.28 to 1.34 | 3.200 to 3.204 |
| slow | 0111 (seed 4: 0110), 1.14 to 1.32 | 3.197 to 3.206 |
| fast | 1101 (seeds 3 and 4: 1100), 1.19 to 1.43 | 3.193 to 3.205 |

Every sample meets the specification's 1.5% after trim, and the 0.8% stretch as well, with the worst at slow (0.783%, seed 3) 0.017% inside it. The trim takes the worst phase from 1.11 to 3.99% down to 0.21 to 0.78%. A one-code step moves the mean by 3.7 to 4.5 mV at tt and fast and by 6.1 to 6.5 mV at slow, where the ring's slower edges turn the same offset into more duty. The residual after trim is up to one code step of duty, because each search ends on the lower code of the pair that brackets its trip point and the stored code is the mean of the two, rounded towards zero (design review U7).

The comparator's raw offset is at most 0.99 of the smallest step (row trip_steps, limit 5), because the detector's two-stage preamplifier puts the trip points within 4 mV of zero, so no search comes near the end of its range. The trip search ends in steps of 0.59 mV, so the trip points of different samples often fall on nearly the same values.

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
