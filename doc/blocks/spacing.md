# Phase spacing bench

The spacing bench (`benches/spacing.py`) measures how evenly the ten ring phases are spaced at 3.2 GHz. It runs the ring with its real loads, with the kit's mismatch of the sample that signoff gives it, and prints the worst error of any adjacent spacing against T/10 (row phase_spacing, at most 3 ps over ten samples). The phases are read at the ring nodes, ahead of the output buffers and without any duty trim.

The ring decks hold the replica on vbn, the pump's reference diode, and the oscillator subcircuit (`spice/oscillator.spice`) with the ten output buffers and their trims at zero, a selector copy on each buffer output, the five tap buffers, the first divider on tap buffer 0 and divider input copies on the others. vcm is vdda / 2. These are the ring bench's deck parts (`ring.loads()`, `ring.supplies()`, `ring.codes()`, `ring.start_state()`), imported from it. The bench reads only the oscillator's nets op0..op4 and on0..on4, so it runs unchanged on the extracted ring and replica, which signoff passes in through `$SIGNOFF_NETLIST`.

## How the bench works

The bench makes four to five ngspice runs a sample, one after the other:

| Run | What it does | Steps a period |
|---|---|---|
| replica operating point | the replica alone, to seed the next deck (`ring.seed()`) | |
| ring operating point | the ring with its loads in band 4 of the fast range (`ringpoints.start_point()`) | |
| one or two fit decks | one setting at vcm - 0.4 V, vcm and vcm + 0.4 V, read over 3 periods each, after 3 periods from the start and 1 period after each vctrl step | 50 |
| spacing deck | the chosen setting and vctrl, 4 periods to settle after the start, then at least 8 periods read | 200 |

Every deck starts from the operating point that the deck before it wrote, as the model bench's ring decks do, and at 125 C its bipolar devices start off for the operating point.

The first fit deck measures the setting whose first-guess frequency at vcm lies nearest 3.2 GHz. When 3.2 GHz lies more than half a typical band step (3%) from the measured frequency at vcm, the neighbouring band on that side is measured too. The setting whose vcm frequency is nearer 3.2 GHz is kept, and vctrl comes from the quadratic through its three points, as for the ring bench's presets (`ring.preset()`). A fit deck whose points run outside their schedule is rescheduled and run again, as in the ring bench.

The spacing deck sets that code and vctrl and starts the ring from its running pattern (bench currents released at 50 ps). Phase k is the rising zero crossing of opk - onk for k = 0..4 and of on(k-5) - op(k-5) for k = 5..9, that is op0 op1 op2 op3 op4 on0 on1 on2 on3 on4 at 0, 36, ..., 324 degrees. The crossings from the end of the settle on go to `pllmeasure.phase_spacing_error`, which pairs every edge with the next phase's edge nearest T/10 later, T being the mean period of the ten lists. Each phase must hold at least eight whole periods. The deck must run within 1% of 3.2 GHz, or the bench fails. In the runs below it ran between 0.13% below and 0.29% above 3.2 GHz.

Settle runs of 30 periods (tt without mismatch, tt with seed 1, slow with seed 9) showed every pair within 0.05 ps of its error at the run's end from the fourth period after the release. A slow drift goes on after that, so the read lies up to 0.04 ps above the worst error after 30 periods. Without mismatch every pair at tt was within 0.06 ps of T/10 from the fourth period on.

## Figures

| Figure | Unit | Meaning |
|---|---|---|
| spacing_err_ps | ps | worst \|spacing - T/10\| over the ten pairs and every cycle read |
| freq_ghz | GHz | frequency at which the spacing was read |
| swing_mv | mV | single-ended peak-to-peak swing of the ten ring nodes over the read, mean |
| swing_min_mv | mV | the same, smallest node |
| vctrl_v | V | control voltage set from the fit |
| band_code | | setting b3..b0 as a number (2 is 0010) |
| cpu_s | s | CPU seconds of all ngspice runs of the sample |

The bench also prints the signed error of each pair (`pllmeasure.pair_spacing_errors`), the worst pair, the swing of each node, and the duty of each stage's differential output opk - onk. A stage whose duty is off 50% has its rising crossing early and its falling crossing late, or the other way round, so the pairs on either side of it move in opposite directions on the op and on halves of the ring.

## Results on the extracted ring

The ring and replica are simulated as drawn (their reduced extraction, see the ring's guide), with the schematics and wire estimates of the buffers, tap buffers, divider and divider copies. The tt run is the signoff run in the clean-clone CI of cae5c1d (row phase_spacing), and the slow run is `make spacing-slow` on the same revision of the bench (afa1d72), seeds 1 to 10 of the kit's MOS, resistor, capacitor and HBT mismatch. Every ring deck now places the replica ahead of the code drivers, so each seed draws other values than in the schematic runs below.

Typical corner (tt, 27 C, 2.5 V):

| Seed | Spacing error (ps) | Worst pair | Frequency (GHz) | Swing, mean / smallest (mV) | Setting b3..b0 | vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | 0.85 | on3 -> on4 | 3.196 | 251 / 248 | 0011 | 1.142 | 61 |
| 2 | 1.06 | op3 -> op4 | 3.197 | 246 / 242 | 0011 | 1.154 | 72 |
| 3 | 0.89 | on4 -> op0 | 3.195 | 248 / 245 | 0011 | 1.131 | 87 |
| 4 | 1.15 | op4 -> on0 | 3.206 | 270 / 266 | 0010 | 1.343 | 110 |
| 5 | 1.29 | op3 -> op4 | 3.197 | 254 / 248 | 0011 | 1.155 | 68 |
| 6 | 1.10 | op2 -> op3 | 3.207 | 257 / 256 | 0010 | 1.359 | 84 |
| 7 | 1.96 | on2 -> on3 | 3.197 | 248 / 243 | 0011 | 1.162 | 60 |
| 8 | 0.63 | op4 -> on0 | 3.197 | 258 / 255 | 0011 | 1.149 | 64 |
| 9 | 0.69 | op0 -> op1 | 3.206 | 259 / 257 | 0010 | 1.349 | 84 |
| 10 | 1.24 | on0 -> on1 | 3.204 | 301 / 295 | 0010 | 1.298 | 111 |

Slow corner (ss, 125 C, 2.375 V):

| Seed | Spacing error (ps) | Worst pair | Frequency (GHz) | Swing, mean / smallest (mV) | Setting b3..b0 | vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | 1.27 | op3 -> op4 | 3.208 | 187 / 185 | 0111 | 1.268 | 55 |
| 2 | 2.11 | on3 -> on4 | 3.210 | 180 / 176 | 0111 | 1.292 | 50 |
| 3 | 1.12 | on4 -> op0 | 3.206 | 187 / 185 | 0111 | 1.245 | 52 |
| 4 | 2.02 | on1 -> on2 | 3.203 | 206 / 203 | 0111 | 1.194 | 50 |
| 5 | 3.17 | op4 -> on0 | 3.208 | 192 / 186 | 0111 | 1.271 | 53 |
| 6 | 1.36 | op2 -> op3 | 3.205 | 195 / 193 | 0111 | 1.225 | 54 |
| 7 | 2.68 | op2 -> op3 | 3.210 | 182 / 177 | 0111 | 1.291 | 53 |
| 8 | 0.91 | op1 -> op2 | 3.206 | 198 / 196 | 0111 | 1.254 | 53 |
| 9 | 0.78 | op0 -> op1 | 3.205 | 196 / 193 | 0111 | 1.219 | 49 |
| 10 | 1.72 | on0 -> on1 | 3.197 | 242 / 236 | 0111 | 1.076 | 47 |

At tt every sample meets 3 ps, with 1.96 ps at worst, so the row is met. At slow, seed 5 misses 3 ps by 0.17 ps at the wrap pair op4 -> on0, where stage 0's differential output has a duty of 48.79%. The 100 pair errors have an rms of 1.09 ps at slow. The miss stays open under the design review's R8, as on the schematic.

## Results on the schematic, before layout

These figures come from the schematic of the ring, replica, buffers, tap buffers, divider and divider copies, with the wire estimates of the oscillator netlist. The tt run is `signoff sim signoff/pll.toml spacing -j 2` (the row's ten samples at tt), and the slow run is `make spacing-slow` (`signoff sim signoff/pll.toml spacing --corner slow -j 2`), both on revision 97faec8 of the bench with the kit's MOS, resistor, capacitor and HBT mismatch and seeds 1 to 10.

Typical corner (tt, 27 C, 2.5 V):

| Seed | Spacing error (ps) | Worst pair | Frequency (GHz) | Swing, mean / smallest (mV) | Setting b3..b0 | vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | 1.42 | op4 -> on0 | 3.196 | 260 / 257 | 0011 | 1.134 | 53 |
| 2 | 1.14 | op4 -> on0 | 3.198 | 285 / 277 | 0011 | 1.132 | 52 |
| 3 | 0.74 | op2 -> op3 | 3.198 | 253 / 251 | 0011 | 1.169 | 50 |
| 4 | 1.08 | on4 -> op0 | 3.197 | 263 / 260 | 0011 | 1.151 | 55 |
| 5 | 1.13 | op2 -> op3 | 3.208 | 274 / 269 | 0010 | 1.352 | 76 |
| 6 | 1.08 | op1 -> op2 | 3.197 | 274 / 271 | 0011 | 1.140 | 57 |
| 7 | 0.86 | on2 -> on3 | 3.208 | 272 / 268 | 0010 | 1.363 | 76 |
| 8 | 1.07 | op3 -> op4 | 3.207 | 280 / 277 | 0010 | 1.353 | 79 |
| 9 | 1.48 | op2 -> op3 | 3.208 | 270 / 267 | 0010 | 1.344 | 71 |
| 10 | 0.88 | on1 -> on2 | 3.208 | 269 / 267 | 0010 | 1.361 | 65 |

Slow corner (ss, 125 C, 2.375 V):

| Seed | Spacing error (ps) | Worst pair | Frequency (GHz) | Swing, mean / smallest (mV) | Setting b3..b0 | vctrl (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 1 | 2.39 | op1 -> op2 | 3.205 | 194 / 191 | 0111 | 1.220 | 51 |
| 2 | 1.60 | op4 -> on0 | 3.203 | 225 / 218 | 0111 | 1.187 | 50 |
| 3 | 2.57 | on3 -> on4 | 3.209 | 183 / 180 | 0111 | 1.276 | 97 |
| 4 | 2.08 | on2 -> on3 | 3.206 | 198 / 195 | 0111 | 1.235 | 63 |
| 5 | 1.58 | op2 -> op3 | 3.202 | 208 / 203 | 0111 | 1.179 | 59 |
| 6 | 0.89 | on2 -> on3 | 3.205 | 208 / 205 | 0111 | 1.220 | 54 |
| 7 | 0.99 | on2 -> on3 | 3.204 | 205 / 201 | 0111 | 1.205 | 57 |
| 8 | 2.41 | on3 -> on4 | 3.201 | 218 / 213 | 0111 | 1.157 | 53 |
| 9 | 3.10 | op2 -> op3 | 3.202 | 205 / 200 | 0111 | 1.177 | 49 |
| 10 | 1.17 | on1 -> on2 | 3.203 | 203 / 200 | 0111 | 1.196 | 53 |

At tt every sample meets 3 ps, with 1.48 ps at worst. The 100 pair errors of the ten samples have an rms of 0.65 ps at tt and 1.20 ps at slow, against the architecture's 0.6 ps sigma a spacing, and their mean is below 0.001 ps at both corners.

At slow, seed 9 misses 3 ps by 0.10 ps. The pair op2 -> op3 is 3.10 ps short and its twin on2 -> on3 3.07 ps long, because the differential output of stage 2 has a duty of 48.78% and that of stage 3 50.75% (mean op - on of -6.6 and +5.0 mV). The error is therefore set by the differential offsets of the ring stages, not by a delay of one stage. It follows from the swing: the 3.2 GHz setting at slow is band 7 of the fast range, where the swing is about 205 mV, against the 400 mV that the spacing budget assumed. The design review's estimate of 0.84 ps sigma at 300 mV scales to about 1.2 ps at 205 mV, as measured. The row phase_spacing judges tt alone, so sign-off does not see this miss. The ring's sizes are unchanged, and the miss stays open under the design review's R8 (see the design notes).

## Run time

The architecture gives the bench 2 CPU-minutes a sample. On the extracted ring the samples took 60 to 111 s at tt in the CI of cae5c1d and 47 to 55 s at slow in `make spacing-slow` (a quieter machine). On the schematic they took 50 to 79 s at tt and 49 to 97 s at slow. The spacing deck is 2683 time points at 10 to 11 ms a point, 28 to 38 s with its operating point. A fit deck costs 14 to 20 s, so a sample at tt that needs the neighbouring band (seeds 5 and 7 to 10) takes about 20 s more. At slow, seed 3's fit deck ran outside its schedule and was run twice more, which took 97 s in all. The row's ten samples are about 10 CPU-minutes at either corner.

On a machine running eight other simulations, two samples at tt (`signoff sim signoff/pll.toml spacing --samples 2 --seed 4`, seeds 40001 and 40002, extracted ring and replica) took 180 and 150 CPU-seconds, with fit decks at 37 to 41 ms a time point, against 60 to 111 s in the CI of cae5c1d. The overrun follows the machine's load. A spacing deck at 100 steps a period and fit reads over two periods cut seed 40002's time points from 4628 to 2942 and moved its pair errors by at most 0.01 ps, but they were not kept, because the spacing deck keeps 200 steps a cycle and a frequency read over two periods is the case that design review L2 found noisy.

## Running the bench

You run the row's ten samples at tt as sign-off does with

```
signoff sim signoff/pll.toml spacing -j 2
```

and the ten samples at slow with `make spacing-slow`, which leaves each sample's run in `build/spacing-slow/spec/spacing/`, the figures in `build/spacing-slow/spec/values.csv` and the summary in `build/spacing-slow.log`. It exits non-zero when a sample misses the row's limit. `SPACING_OUT` and `SPACING_JOBS` move the output and set the number of samples run side by side (2 by default).

You run one sample by hand with

```
python3 benches/handrun.py --corner slow --seed 9 --dir build/spacing-s9 --cells ring,replica,buf,tapbuf,div2,divload python3 benches/spacing.py
```

where `--seed` selects the kit's mismatch sections and sets the seed as signoff does. The hand run of seed 1 at tt gave the same figures as signoff's sample 1. `--settle N` and `--read N` on the bench change the periods before and during the read, for settle runs.
