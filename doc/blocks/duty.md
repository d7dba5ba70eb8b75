# Duty trim bench (duty)

The duty bench trims the ten output buffers on transistors and reports the worst duty error before and after trim. It runs the extracted ring and replica with all ten buffers (buf), each loaded by its PHY selector copy (benches/selector.spice), the tap buffer, the divider and its load, at the band and vctrl that the spacing fit finds for 3.2 GHz. Every device takes the kit's mismatch with the sample's seed, so the buffers, the ring and the detector differ from sample to sample.

## Operation

You run its four mismatch samples at one corner with `make duty` (tt by default, `make duty DUTY_CORNER=slow` for
another), which runs `benches/duty.py` through `benches/handrun.py` with mismatch seeds 1 to 4 and prints each sample's figures. The bench is not in `signoff/pll.toml`, so CI does not judge the rows duty_trimmed, duty_trimmed_stretch and duty_untrimmed, because a sample takes 5 to 8 CPU-minutes against its budget of 2 (see Results).

Each sample runs these decks one after the other:

| Deck | What it does |
|---|---|
| duty_trip | the detector's offset search (8 geometric steps from 12 mV and 6 repeats of the smallest, three clock cycles a step) in each swap state; the trip point is the mean of the last five offsets |
| ring_replica, ringpoints_start, spacing_fit | the spacing bench's fit of band and vctrl for 3.2 GHz on this sample's ring |
| duty_read0 to duty_read8 | one code run a search step |
| duty_check | one code run at the stored codes |

A code run holds every trim input at its code from time zero, pulled to vddl or to ground through 2 kOhm into 20 fF like a logic output. The operating point therefore settles each buffer's DAC node and sign stage, and the run starts the ring from its running pattern and reads each buffer's duty from the zero crossings of outp - outn over its first whole period from four ring periods after the start, at 50 steps a period. The check run reads three whole periods. No deck is altered or resumed. A code change inside a transient would need about 3 ns before its read (see the note on the duty bench's code runs).

The searches follow the logic's rule (rtl/duty_trim.sv). Each phase has two 5-bit successive-approximation searches in offset binary, one in each swap state, and swap inverts the decision. The stored code is the mean of the two codes as the logic computes it, (a + b + 1) / 2 in signed values with a half rounded towards zero. The detector's trip point of each swap state enters every decision of that state's search, converted to duty through the buffer's swing in the same read (1% of duty is 2 x swing / 100 at the detector, 6 mV at 300 mV). A search therefore ends on the code where the duty error equals that state's trip point, and the mean of the two codes cancels the common part of the offset.

Each code run sets every buffer to the trial value of its own search, so the ten searches of one swap state advance together. The first run, at code zero, is the first trial of both swap states and gives the untrimmed duty. Four runs finish the swap-0 searches and four more the swap-1 searches (`dutytrim.trim_all`).

The first code run also writes its operating point, in which every sign bit is high. Each later run takes a buffer's inner nodes for its nodeset from that point when the buffer's sign bit is high, and from the fit's point (code -16) when it is low. From the fit's point alone, a run with some sign bits high needed true gmin stepping.

The bench fails when a read cannot be made: a buffer without a whole period in its window or with crossings that do not alternate, a period more than 2% off 312.5 ps, a swing below 50 mV, a ring more than 1% off 3.2 GHz in any run, a run that stops early or an ngspice error, and a trip search whose last five offsets do not move both ways.

## Figures

| Figure | Meaning |
|---|---|
| trim_err_pct | worst \|duty - 50%\| over the ten outputs at the stored codes |
| untrim_err_pct | the same at code zero |
| trip0_mv, trip1_mv | detector trip point in swap state 0 and 1 (line p - n) |
| trip_residual_pct | mean of the two trip points in % of duty, the offset that the two searches leave |
| vctrl_v, band_code | the ring's operating point during the trim |
| freq_ghz | the ring's frequency in the check run |
| code_runs | code runs of the sample (ten) |
| cpu_s | CPU seconds of all decks of the sample |

The bench also prints every read, each phase's two search codes, its stored code and its duty at code zero and after trim, the frequency range of the code runs, and the CPU seconds of the trip deck, the fit (with its operating points), the searches and the check.

## Results

The figures below come from `signoff sim signoff/pll.toml duty --corner tt --out DIR -j 2` (and the same with --corner slow and --corner fast), when signoff/pll.toml still held the bench's entry, on revision 4544e1f of the bench (tt) and on 7ca4f28, whose bench is the same (slow and fast), on the extracted ring and replica with the other cells (buf, tapbuf, div2, divload, dutydet) from their schematics, under the kit's mismatch with seeds 1 to 4. The CPU seconds were taken on a machine shared with other simulations (a load of about nine on eight cores), where the unchanged trip deck took 68 to 95 s against about 35 s when the earlier figures were recorded.

| Sample (tt) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| untrim_err_pct (%) | 0.784 | 1.137 | 0.876 | 1.025 |
| trim_err_pct (%) | 0.325 | 0.258 | 0.519 | 0.296 |
| trip0_mv / trip1_mv (mV) | +16.31 / -16.90 | -10.33 / +9.74 | +17.49 / -18.07 | -6.95 / +7.23 |
| trip_residual_pct (%) | -0.051 | -0.053 | -0.052 | +0.023 |
| Stored codes, buffers 0 to 9 | 0 0 0 0 -1 0 -1 0 1 1 | 0 1 1 1 0 0 -2 -2 0 1 | 0 0 1 -1 0 1 -1 -1 0 0 | 1 0 0 0 0 0 -2 0 2 1 |
| freq_ghz (check run) | 3.193 | 3.193 | 3.192 | 3.202 |
| cpu_s | 295 | 302 | 329 | 368 |
| trip / fit / searches / check (s) | 93 / 51 / 137 / 14 | 93 / 71 / 125 / 14 | 69 / 92 / 156 / 13 | 71 / 142 / 139 / 17 |

| Sample (slow) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| untrim_err_pct (%) | 1.563 | 1.744 | 1.542 | 2.148 |
| trim_err_pct (%) | 0.507 | 0.485 | 0.341 | 0.602 |
| trip0_mv / trip1_mv (mV) | +15.60 / -15.52 | -11.54 / +11.81 | +16.31 / -16.48 | -7.31 / +7.47 |
| Stored codes, buffers 0 to 9 | 0 -1 0 0 -2 1 -1 0 1 1 | -1 1 1 1 0 0 -2 -1 1 2 | 0 -1 1 -2 0 2 -1 -1 2 0 | 1 0 0 0 0 0 -3 0 1 0 |
| freq_ghz (check run) | 3.210 | 3.213 | 3.208 | 3.203 |
| cpu_s | 338 | 380 | 373 | 341 |
| trip / fit / searches / check (s) | 89 / 61 / 166 / 22 | 91 / 57 / 216 / 18 | 100 / 56 / 202 / 15 | 97 / 57 / 173 / 14 |

| Sample (fast) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| untrim_err_pct (%) | 0.813 | 0.878 | 0.669 | 0.903 |
| trim_err_pct (%) | 0.233 | 0.266 | 0.188 | 0.258 |
| trip0_mv / trip1_mv (mV) | +16.31 / -17.13 | -13.95 / +13.82 | +20.01 / -20.62 | -6.25 / +6.99 |
| Stored codes, buffers 0 to 9 | 0 -1 -1 0 -2 0 -1 0 1 1 | -1 1 1 1 0 0 -2 -1 0 2 | 0 -1 1 -2 0 2 -1 -1 1 0 | 1 0 0 0 0 -1 -2 0 2 1 |
| freq_ghz (check run) | 3.195 | 3.195 | 3.194 | 3.194 |
| cpu_s | 478 | 497 | 485 | 456 |
| trip / fit / searches / check (s) | 115 / 79 / 263 / 22 | 109 / 86 / 280 / 22 | 87 / 80 / 297 / 21 | 99 / 76 / 260 / 21 |

Every one of the twelve samples trims within the specification's 1.5% and its 0.8% stretch, worst 0.52% (tt), 0.60% (slow) and 0.27% (fast). The detector's trip points are 6 to 21 mV and of opposite sign in the two swap states, and the mean of the two searches' codes leaves at most 0.07% of duty. The stored codes stay within 3 steps of zero, but at fast one search of sample 3 reaches 13 of its 15 steps, where the comparator trips at 20 mV, so the comparator's offset rather than the buffers' duty error sets how much of the trim range is used.

Against the bench with altered transients (revision 1887fb7, 100 steps a period, reads over 3.1 periods), 37 of the 40 stored codes at tt are the same and three differ by one step (sample 2 buffer 7, sample 3 buffers 1 and 5). untrim_err_pct differs by -0.04 to +0.04% of duty. The two benches differ in the time step (50 against 100 steps a period) and in the read (one period against three). trim_err_pct moves by -0.07 to +0.07%, and the trip points are the same, because the trip deck has not changed.

At slow and fast the earlier runs recorded figures but no codes. untrim_err_pct agrees within 0.02% at slow and 0.03% at fast, and trim_err_pct is 0.09 to 0.32% lower at slow and between 0.003% lower and 0.04% higher at fast.

The bench takes 295 to 368 CPU seconds a sample at tt, 338 to 380 at slow and 456 to 497 at fast on the shared machine, against 775 to 883, 331 to 648 and 737 to 947 for the altered transients when the machine was quieter, and it stays over its budget of 2 CPU-minutes. The trip deck (69 to 115 s) and the fit (51 to 142 s, two fit decks when the neighbouring band is measured) alone exceed the budget. At tt the first code run takes 29 to 48 s, because it solves its operating point twice, and each later run 10 to 17 s, of which 322 time points take about 9 s and an operating point of 14 to 24 Newton iterations the rest. Before the later runs took their nodesets from points of the same sign, a hand run of read 1 at tt spent 39 iterations and about 10 s in its operating point.

## Serial trim on transistors

The logic trims one phase at a time through the shared detector, and this bench cannot afford that (about 21 us of simulation for the ten phases). `make duty-serial` therefore runs the serial trim once, for buffer 0, and checks that it stores a code within one trim step of the code that the bench's parallel search finds for the same buffer. It runs at tt with mismatch seed 1 through benches/handrun.py, and the logic's own trim engine decides every step: rtl/duty_trim.sv with its decision and reset synchronisers and the register block, compiled by Icarus and run through d_cosim, drives the detector's select and swap and the buffer's trim code through kit inverters and reads dec at every reference edge. The comparator clock is the logic's reference. The run covers phase 0 from the start pulse to the store, ten decisions of 21 cycles (2.19 us).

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

The parallel search follows the duty bench. The detector bench's trip-point search (12 steps from 12 mV, four repeats at 0.1 mV) gives the comparator's trip point in each swap state, and a code sweep of the same deck, without alter, holds each of the 31 codes in turn (6 ns each, 16 ns after the one sign change) and reads the buffer's duty from its output crossings. The duty bench's search rule then runs on that table, with the trip point converted to duty through the buffer's own swing. The three decks place the detector in the same position of the netlist, so it draws the same mismatch in each, and the bench checks this on the detector's window divider, which sits at 0.951425, 1.253176 and 1.551721 V in all three. The bench fails when a decision is not a logic level, when a code of the logic does not follow the decisions read at the detector, when a read window is missing, or when the two stored codes are more than one step apart.

The figures come from `make duty-serial` at revision 3e270ab (schematic buffer and detector, no extracted cells in the trim decks).

| Figure | Serial trim (logic, detector) | Parallel search (code sweep) |
|---|---|---|
| Trip point, swap 0 / swap 1 (mV) | comparator on transistors | +16.43 / -16.93 (trip search) |
| Swap-0 search ends on | +1 | +5 |
| Swap-1 search ends on | -3 | -8 |
| Stored code | 0 | -1 |
| Duty at the stored code (%) | 50.473 | 49.958 |
| Difference of the stored codes (trim steps) | +1 | |
| CPU (s) | 3651 (2.19 us) | 383 (the sweep, 217 ns) |

The logic's ten decisions, with the duty of buffer 0 read in the serial run over the 35 ns before each sample and the filtered difference at detector input 0 over the same window:

| Decision | Swap | Trial code | Duty in the serial run (%) | Filtered input 0 (mV) | dec |
|---|---|---|---|---|---|
| 1 | 0 | +0 | 50.452 | +3.09 | 0 |
| 2 | 1 | +0 | 50.452 | +3.08 | 0 |
| 3 | 0 | +8 | 54.183 | +61.66 | 1 |
| 4 | 1 | -8 | 46.728 | -55.23 | 1 |
| 5 | 0 | +4 | 52.262 | +32.20 | 1 |
| 6 | 1 | -4 | 48.560 | -25.99 | 1 |
| 7 | 0 | +2 | 51.352 | +17.46 | 1 |
| 8 | 1 | -2 | 49.487 | -11.26 | 0 |
| 9 | 0 | +1 | 50.937 | +10.71 | 0 |
| 10 | 1 | -3 | 49.004 | -18.88 | 1 |

The whole target took 4166 CPU-seconds. In the sweep the duty rises from 43.18% at code -15 to 57.73% at +15, a mean step of 0.485%, more than the buffer bench's 0.388% because the ring stand-in's edges are slower than that bench's source. Code 0 gives 50.35%. The trip points are 2.93% and -3.02% of duty at the buffer's 280 mV swing, so the parallel search ends each search about 3% of duty from 50%, and both of its codes sit about half a step inside their brackets.

The serial trim stored 0, one step from the parallel search's -1, which meets the design review's test (R10) of one step. Its two searches, however, ended on +1 and -3, not on +5 and -8. The comparator decided as its trip points predict (at swap 0 it read 17.46 mV above 16.43 mV as high and 10.71 mV as low), but the filtered difference at the detector moved about 7.3 mV a trim step (3.09 mV at code 0, 61.66 mV at +8), while 2 x swing x (D - 0.5) gives about 2.6 mV a step. The trim current also shifts the DC level of the output that it is drawn from (about 8 mV a step on a load, see the buffer's guide), and the detector averages that shift with the duty. The duty bench's conversion of a trip point to duty through the swing alone therefore moves each search too far, by 4 to 5 steps here, and the two errors cancel in the mean only as far as the shift is the same for both signs. The duty at the serial trim's stored code is 50.47%, and at the parallel search's 49.96%.

The log of this run also holds lines of a second copy of the same command, which ran in the same folder and was stopped during its serial transient. Both copies ran the same decks, and their trip points, divider check and sweep agree line for line. The figures above come from the copy that finished.
