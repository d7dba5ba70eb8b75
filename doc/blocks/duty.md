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
