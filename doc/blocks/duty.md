# Duty trim bench (duty)

The duty bench trims the ten output buffers on transistors and reports the worst duty error before and after trim. It runs the extracted ring and replica with all ten buffers (buf), each loaded by its PHY selector copy (benches/selector.spice), the tap buffer, the divider and its load, at the band and vctrl that the spacing fit finds for 3.2 GHz. Every device takes the kit's mismatch with the sample's seed, so the buffers, the ring and the detector differ from sample to sample.

## Operation

You run its four mismatch samples at one corner with `make duty` (tt by default, `make duty DUTY_CORNER=slow` for
another). The bench is not in `signoff/pll.toml`, so CI does not run it: a sample takes 13 to 15 CPU-minutes against
its budget of 2 (see below), and the twelve samples would not fit the CI's time. The duty rows therefore stay open
in `signoff/pending`.

Each sample runs three steps in one command:

1. A short detector deck (the offset search of the detector bench, 8 geometric steps from 12 mV and 6 repeats of the smallest, three clock cycles a step) finds the comparator's trip point in each swap state. The trip point is the mean of the last five offsets.
2. The spacing fit finds the band and vctrl for 3.2 GHz on this sample's ring.
3. A trim transient runs the ten searches in parallel. The bench pauses the run after every code change, reads each buffer's duty from the zero crossings of outp - outn over 3.1 periods, and decides the next trial bit.

The searches follow the logic's rule (rtl/duty_trim.sv). Each phase has two 5-bit successive-approximation searches in offset binary, one in each swap state, and swap inverts the decision. The stored code is the mean of the two codes as the logic computes it, (a + b + 1) / 2 in signed values with a half rounded towards zero. The detector's trip point of each swap state enters every decision of that state's search, converted to duty through the buffer's own swing (1% of duty is 2 x swing / 100 at the detector, 6 mV at 300 mV). A search therefore ends on the code where the duty error equals that state's trip point, and the mean of the two codes cancels the common part of the offset.

The bench runs the whole swap-0 search before the swap-1 search, so the sign bit moves only a few times. A read starts one period after a magnitude change and 3 ns after a sign change, which the sign stage needs to settle. The final codes are read the same way.

The trim inputs are driven like logic outputs: each is pulled to vddl or to ground through 2 kOhm into 20 fF, and a bit is changed by altering the two pull resistors. After an alteration ngspice-45 stalls on the first step of a later resume. The session then resumes once more, and ngspice restarts the transient from time zero with the codes in force, so each read after such a stall comes from a fresh run of the whole deck at that trial's codes (see the note on the duty bench's resume). The readings stay valid, but the CPU time grows with the square of the number of reads.

## Figures

| Figure | Meaning |
|---|---|
| trim_err_pct | worst \|duty - 50%\| over the ten outputs at the stored codes |
| untrim_err_pct | the same at code zero |
| trip0_mv, trip1_mv | detector trip point in swap state 0 and 1 (line p - n) |
| trip_residual_pct | mean of the two trip points in % of duty, the offset that the two searches leave |
| freq_ghz, vctrl_v, band_code | the ring's operating point during the trim |
| stalled_resumes | resumes repeated after a stall |
| cpu_s | CPU seconds of all decks of the sample |

The bench also prints each phase's two search codes, its stored code and its duty at code zero and after trim.

## Results

The figures below come from `signoff sim signoff/pll.toml duty --corner tt --out build/duty-tt -j 3` at revision
1887fb7, when the bench still had its entry in `signoff/pll.toml`, on the extracted ring and replica with the other cells (buf, tapbuf, div2, divload, dutydet) from their schematics, under the kit's mismatch with seeds 1 to 4. The slow and fast tables come from the same command with --corner slow and --corner fast, with the bench's time-out raised from 20 to 45 minutes.

| Sample (tt) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| untrim_err_pct (%) | 0.828 | 1.105 | 0.839 | 1.005 |
| trim_err_pct (%) | 0.348 | 0.327 | 0.456 | 0.231 |
| trip0_mv / trip1_mv (mV) | +16.31 / -16.90 | -10.33 / +9.74 | +17.49 / -18.07 | -6.95 / +7.23 |
| trip_residual_pct (%) | -0.051 | -0.053 | -0.052 | +0.023 |
| Stored codes, buffers 0 to 9 | 0 0 0 0 -1 0 -1 0 1 1 | 0 1 1 1 0 0 -2 -1 0 1 | 0 -1 1 -1 0 2 -1 -1 0 0 | 1 0 0 0 0 0 -2 0 2 1 |
| freq_ghz during the trim | 3.196 | 3.196 | 3.195 | 3.205 |
| cpu_s (the trim transient alone) | 850 (783) | 775 (697) | 871 (783) | 883 (758) |

| Sample (slow) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| untrim_err_pct (%) | 1.567 | 1.726 | 1.546 | 2.142 |
| trim_err_pct (%) | 0.616 | 0.577 | 0.665 | 0.719 |
| trip0_mv / trip1_mv (mV) | +15.60 / -15.52 | -11.54 / +11.81 | +16.31 / -16.48 | -7.31 / +7.47 |
| freq_ghz during the trim | 3.207 | 3.211 | 3.205 | 3.202 |
| stalled_resumes | 6 | 4 | 6 | 4 |
| cpu_s | 648 | 343 | 638 | 331 |

| Sample (fast) | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| untrim_err_pct (%) | 0.795 | 0.893 | 0.692 | 0.931 |
| trim_err_pct (%) | 0.218 | 0.232 | 0.151 | 0.261 |
| trip0_mv / trip1_mv (mV) | +16.31 / -17.13 | -13.95 / +13.82 | +20.01 / -20.62 | -6.25 / +6.99 |
| freq_ghz during the trim | 3.198 | 3.198 | 3.197 | 3.197 |
| stalled_resumes | 8 | 8 | 8 | 8 |
| cpu_s | 947 | 737 | 911 | 838 |

Every one of the twelve samples trims within the specification's 1.5% and its 0.8% stretch. The stored codes stay within 3 steps of zero, but at fast the search of one swap state reaches 13 of its 15 steps in sample 3, where the comparator trips at 20 mV, so the comparator's offset rather than the buffers' duty error sets how much of the trim range is used.

Every sample trims within the specification's 1.5% and its 0.8% stretch at tt. The detector's trip points are 7 to 18 mV (1.2 to 3.2% of duty) and of opposite sign in the two swap states, so the two searches of a phase end 4 to 14 codes apart and their mean cancels all but about 0.05% of duty. No phase reached the end of its trim range. The buffer swing in this bench is 273 to 285 mV in the samples that run band 0011 and 298 to 305 mV in the one that runs band 0010.

The bench takes 775 to 883 CPU seconds a sample at tt, far over its budget of 2 CPU-minutes. Every sample stalled 8 times, and each stall restarted the trim transient from time zero, so the 23 ns of the final run cost about 125 ns of simulation in all (roughly 6 CPU seconds a nanosecond).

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
