# Duty trim bench (duty)

The duty bench trims the ten output buffers on transistors and reports the worst duty error before and after trim. It runs the extracted ring and replica with all ten buffers (buf), each loaded by its PHY selector copy (benches/selector.spice), the tap buffer, the divider and its load, at the band and vctrl that the spacing fit finds for 3.2 GHz. Every device takes the kit's mismatch with the sample's seed, so the buffers, the ring and the detector differ from sample to sample.

## Operation

You run its four mismatch samples at one corner with `make duty` (tt by default, `make duty DUTY_CORNER=slow` for
another), which is `signoff sim signoff/pll.toml duty --corner tt --out build/duty-tt -j 2`. CI runs the bench through its entry in `signoff/pll.toml` for the rows duty_trimmed, duty_trimmed_stretch and duty_untrimmed.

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
