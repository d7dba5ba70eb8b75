# Output buffer (buf)

The output buffer copies one ring phase to the PHY at 300 mV single-ended swing and lets the logic trim its duty cycle. It has two CML stages. The first stage is what the ring node sees, and it carries the duty trim at its outputs. The second stage is a limiting output stage that drives the PHY selector and the duty detector. Because the trim acts ahead of the output stage, the mean of outp - outn follows the duty of the output's crossings alone, and the detector's filter averages a level whose zero lies at 50% duty (see the design note on the detector's mean). Because the trim current flows only in a load resistor, the current of the pair that the ring drives, and so the ring's load, is the same at every code.

## Design

### First stage

The first stage is an npn13G2 pair with three instances a side. Each emitter has its own tail of 3 units, and a 1.5 kohm rppd resistor joins the two emitters. Each collector load is 1 kohm of rppd in two segments, 205 ohm from vdda to a tap and 795 ohm from the tap to the output, so the stage swings about 300 mV at DC into the output stage, at 6 units in all.

The emitter resistor drops 225 mV when the stage switches fully, far more than the transistors' 2 kT/q, so the stage stays near linear through the crossing and its gain there varies little with temperature and corner. In an AC run at balance the gain is 0.98 at slow, 1.06 at tt and 1.12 at fast, with a bandwidth of 7.3, 8.3 and 9.4 GHz. The ring's lines swing about 265 mV, so in the ring the first stage does not switch fully, and the output stage does the limiting.

The emitter resistor also sets how closely the emitters follow the ring node, and so the ring's load. With 1.5 kohm and two instances a side the ring ran 4.3% faster than with the earlier 420 ohm. The third instance a side holds the free-running ring within 2% of its earlier frequencies of 3.106 and 3.119 GHz, and it lowers the stage's offset under the kit's per-instance area mismatch.

### Duty trim

The trim current is drawn from the tap of one first-stage load. It lowers that output by I x 205 ohm, about 4.9 mV for the least significant bit of half a tail unit. The output stage switches where the first stage's two outputs cross, so the offset moves each crossing by the offset over the slope of the first stage's output edge. The current and the tap both follow the replica, so the offset in millivolts is the same at every corner, and the step in duty follows the slope of the first stage's edge. In the buffer bench, whose source is the same at every corner, the mean step is 0.44% at fast, 0.48% at tt and 0.56% at slow. In the ring the step also follows the ring's own edge at each corner.

- The magnitude has four binary-weighted current sinks. Each is two tail units in series (w = 1, 2, 4 and 8 um, l = 1 um, one finger a micrometre), which carry 0.48 to 0.49 of a unit at every corner in a DC run at 1.4 V. A single device drawn twice as long gave 0.38 to 0.47 of a unit over the corners. Each sink stands on a grounded-source sg13_lv_nmos switch driven by its code bit, and the switches scale with their bits.
- The sign is turned into two vdda-level gate drives inside the block, as before: one tail unit on a t4 switch pulls signb low against 114 kohm, and signb drives a second stage that gives signa. One of the two stages always draws about 22 uA.
- Two sg13_hv_nmos steering devices (w = 16 um, l = 0.5 um) with their gates at signa and signb connect the sinks to the tap of the load of the inp side's transistors (t4 = 1) or of the inn side's (t4 = 0). A steering device works as a source follower, so its width sets the sinks' headroom. In a DC run at code ±15 the sinks' node sits at 1.06 V at slow, 1.24 V at tt and 1.42 V at fast, where the earlier emitter trim had 1.0 V at slow, and the taps stay at 2.24 V or more.
- A dummy node with the drains of the four sinks (one device, w = 15 um) hangs on the other tap through a second pair of steering devices, so that each side's load always sees one on steering device and one sink node.

A code of t4 = 1 lowers mn, the output of the inp side's transistors, and so raises the duty cycle of outp - outn. A code of t4 = 0 lowers mp and the duty. The magnitude is t0 + 2 t1 + 4 t2 + 8 t3. A magnitude of zero turns the trim current off whatever t4 is, and both codes of magnitude zero give the same duty within 0.0002%.

The largest offset, about 74 mV at code ±15, also lowers the trimmed side's low level, which biases the base-collector junction of the transistor that is on by 74 mV more. This most likely accounts for the small change of the ring's period that remains, at most 0.15% (see the measured results).

### Output stage

The output stage is an npn13G2 pair with one instance a side, a tail of 11 units (0.55 mA) and loads of 572 ohm a side. The stage is driven far beyond its linear range, so its output is a limited copy of the first stage's crossings. Its own input offset shifts the crossings and is trimmed out like any other duty error. With two instances a side the null of the mean lay 0.12% rms from 50% under the kit's mismatch at tt, against 0.08% with one (see the design notes). The load gives about 315 mV at DC, so that the swing at 3.2 GHz into the selector copy is 300 mV.

Each load is two rppd segments in series (w = 5.6 um, l = 5.9 um, 286 ohm each). A relative mismatch e between the two loads shifts the mean of outp - outn by e x R x I / 2 and puts the null of the mean about 0.15 e of duty away from 50% at 3.2 GHz (a hand run with one load 1.01% high moved the null by 0.146% at tt and 0.157% at fast). With the kit's rppd mismatch, 1.5% over the square root of w x l in um, each segment has 0.26% sigma, each side 0.18% and the difference 0.26%, which leaves a sigma of about 0.04% of duty at the null. Even with ideal edges the shift cannot exceed e / 4, which would be 0.065%.

Every resistor whose drop follows a tail current (emitter resistor, loads of both stages) is drawn at the ring load's length of 5.9 um and sized in width, so it keeps the ring load's share of contact resistance and tracks the replica over temperature.

### Devices

| Part | Devices | Size | Why |
|---|---|---|---|
| First-stage pair | 6 npn13G2 | Nx = 1, three a side | matched as every ring load, and the ring's load with a large emitter resistor |
| Emitter resistor | rppd | w = 1.07 um, l = 5.9 um, 1.5 kohm | 225 mV drop, a near linear stage through the crossing |
| First-stage tails | 2 sg13_hv_nmos | w = 3 um, l = 1 um, ng = 3 each | 3 units an emitter |
| First-stage loads | 4 rppd | w = 7.82 um, l = 5.9 um (205 ohm) and w = 2.02 um, l = 5.9 um (795 ohm), in series a side | 300 mV at 6 units, 4.9 mV a step at the tap |
| Output pair | 2 npn13G2 | Nx = 1, one a side | least load on the first stage (see above) |
| Output loads | 4 rppd | w = 5.6 um, l = 5.9 um, two in series a side | 66 um2 a side against mismatch |
| Output tail | sg13_hv_nmos | w = 11 um, l = 1 um, ng = 11 | 11 units |
| Trim sinks | 8 sg13_hv_nmos | two in series a bit, w = 1, 2, 4, 8 um, l = 1 um | half a unit a step that tracks the unit |
| Trim switches | 4 sg13_lv_nmos | w = 1, 2, 4, 8 um, l = 0.13 um | equal drop in every bit |
| Sign stage | 3 sg13_hv and lv nmos, 2 rppd | as before | vdda-level sign drives |
| Steering and dummy | 4 sg13_hv_nmos, 1 dummy drain | w = 16 um, l = 0.5 um; w = 15 um, l = 1 um | headroom at full code, equal loads on both taps |

## Schematic

```
           vdda                                       vdda
       205 ─┴─ 205                           572 ──────┴────── 572
        │       │                             │                  │
   tp ──┤       ├── tn                       outp              outn
       795     795                            │                  │
        │       │                    mn ──── Q4                 Q3 ──── mp
        mp      mn                            └────── tail ──────┘
        │       │                                       │
 inn ── Q2a/b/c Q1a/b/c ── inp                      11 units
        │       │
        en ─ 1.5k ─ ep
        │       │
    3 units  3 units

   tn ◄─ steer ◄─ dac ─► steer ─► tp     signa steers dac to tn, signb to tp;
                   │                     the dummy node takes the other tap
   four sinks of two units in series, on switches t0..t3
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vss | supply | ground |
| inp, inn | input | a ring phase and its complement, 400 mV swing, high level vdda |
| outp, outn | output | buffered phase, 300 mV swing, high level vdda |
| vbn | input | tail gate voltage from the replica |
| t0..t3 | input | trim magnitude, 0 / vddl gate drives, t0 least significant |
| t4 | input | trim sign, 0 / vddl gate drive, 1 raises the duty of outp - outn |

The load in every bench is a copy of the PHY selector's input (benches/selector.spice): an npn13G2 pair with two instances a side, a 0.4 mA tail from a bench current source, 750 ohm rppd loads and 40 fF from each input to vss.

## Benches

### Buffer bench

The buffer bench (benches/buf.py) runs two decks with the replica as bias. You run it by hand at one corner with

```
python3 benches/handrun.py --corner tt --dir build/buf-tt --cells replica,buf,tapbuf,div2,divload,cml2cmos python3 benches/buf.py
```

The trim deck holds 32 buffers, one at each code from -15 to +15 (code zero with t4 high, as the logic sets it) and one at code zero with t4 low. Each buffer has its own selector copy and its own ring-like source: 1 mA steered into 400 ohm loads to vdda with 20 fF, with current ramps of 0.37 of the period, which gives about 95 ps from 10% to 90% at the buffer input, close to the ring's own 93 ps at tt. The codes come through kit inverters on vddl. The deck runs 12 periods at 3.2 GHz at 200 steps a period and reads the duty at the crossings and the mean of outp - outn over whole periods from the fourth period on. The block deck drives the buffer, the tap buffers and the divider chain from one ring-like source with 25% edges and reads the delays, swings and supply currents.

| Figure | Meaning |
|---|---|
| untrim_duty_pct | duty at code zero |
| trim_low_pct, trim_high_pct | duty at codes -15 and +15 less the duty at code zero |
| trim_step_pct, trim_step_min_pct, trim_step_max_pct | mean, smallest and largest step over the 30 steps, the carries and the sign change included |
| trim_monotonic | 1 when the duty and the mean of outp - outn rise at every step |
| zero_sign_diff_pct | duty at code zero with t4 high less with t4 low |
| mean_step_mv, mean_step_min_mv, mean_step_max_mv | mean, smallest and largest step of the mean of outp - outn, the level that the detector's filter settles to |
| source_edge_ps | 10% to 90% rise time of the source at the buffer input |
| buf_delay_ps, buf_swing_mv, buf_ma | delay from the input to the output crossing, peak-to-peak swing on outp and vdda current at code zero, from the block deck |

### Tracking bench

The tracking bench (benches/buftrack.py) is the bench of the row duty_tracking in signoff/pll.toml. It checks that the trim code at which the detector's filtered level is zero also gives 50% duty at the crossings. Two ring-like sources at 3.2 GHz, of 48% and of 52% duty and with the same edges as above, each drive one buffer with its selector copy. Each deck holds both buffers in the same order and runs 10 periods, and the bench reads a code of each buffer a deck: first +4 and -5, then the codes next to the null of a line through the readings, until two neighbouring codes bracket the zero of the mean of outp - outn (period_mean, whole periods from the fourth). It interpolates the null code linearly between those two codes, reads the duty at the crossings (duty_cycle) at the same two codes and interpolates it the same way. Because every deck holds the same instances in the same order, each buffer keeps its mismatch from deck to deck in a mismatch sample.

The bench exits non-zero when a run fails or stops early, when a read has fewer than five whole periods, when a source reads more than 0.5% from its set duty, when the mean falls with the code, when the null lies outside the trim range, and when six decks bracket no null.

| Figure | Meaning |
|---|---|
| null_err_pct | worst \|duty - 50%\| at the null of the mean over the two sources (row duty_tracking, at most 0.3%) |
| null_err_48_pct, null_err_52_pct | signed duty - 50% at the null for each source |
| null_code_48, null_code_52 | interpolated null code for each source |
| mean_step_mv | the smaller of the two steps of the mean of outp - outn at the brackets |
| source_edge_ps | the slower source's 10% to 90% rise time at the buffer input |
| cpu_s | CPU seconds of the bench |

### Ring-load check

The ring-load check (benches/ringload.py) runs the extracted ring with its loads, as the free-running bench does, once with all ten buffers at code zero and once at each other code, and compares the periods. You run it by hand at one corner with

```
python3 benches/handrun.py --corner tt --dir build/rl-tt --cells ring,replica,buf,tapbuf,div2,divload python3 benches/ringload.py
```

By default it runs codes 0, +8 and -15 at b3 = 0, band 2 and vctrl = vcm, the free-running bench's setting. The options --codes, --range, --band and --control change the codes and the setting, for example `--band 3 --control 1.157` for the duty bench's 3.2 GHz setting at tt. Every trim input sits behind 2 kohm and 20 fF from a bench source, as in the duty bench. Each run starts from the ring's running pattern and reads the mean period over the last 8 periods, at 100 steps a period, which must begin at least 6 periods after the start. The check exits non-zero when a run fails, when a run has fewer than 8 whole periods or they begin too early, and when the ring's crossings are irregular.

| Figure | Meaning |
|---|---|
| period_p0_ps, period_p8_ps, period_m15_ps | the ring's period with every buffer at code 0, +8 and -15 |
| period_shift_max_pct | the largest change of the period against code zero |
| cpu_s | CPU seconds of the check |

## Measured results

All figures come from the schematic of the buffer with the extracted replica as bias and without mismatch, unless a table says otherwise.

### Buffer bench

The buffer bench ran by hand at each corner with the command above (folders build/buf-tt, build/buf-slow and build/buf-fast).

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 0 (%) | 50.27 | 50.25 | 50.31 |
| Trim range, code -15 / +15 (% of duty) | -7.24 / +7.28 | -8.35 / +8.41 | -6.52 / +6.55 |
| Mean step (% a code) | 0.484 | 0.559 | 0.436 |
| Smallest and largest step over all 31 codes (%) | 0.477 / 0.495 | 0.550 / 0.575 | 0.428 / 0.443 |
| Monotonic over all 31 codes | yes | yes | yes |
| Code 0 with t4 high less with t4 low (%) | +0.000 | +0.000 | -0.000 |
| Mean of outp - outn a step, mean (mV) | 2.98 | 3.36 | 2.73 |
| Mean of outp - outn a step, smallest and largest (mV) | 2.95 / 3.04 | 3.33 / 3.43 | 2.71 / 2.77 |
| Source rise time, 10% to 90% (ps) | 92.8 | 93.2 | 92.7 |
| Delay (ps) | 47.0 | 57.7 | 39.0 |
| Output swing, peak to peak on outp (mV) | 298 | 279 | 308 |
| vdda current at code 0 (mA) | 0.870 | 0.775 | 0.973 |
| CPU of the bench (s) | 117 | 149 | 169 |

The step spreads over the corners by the first stage's edge, from 0.44% at fast to 0.56% at slow, 10 to 15% either side of tt. At each corner the smallest and largest steps lie within 5% of each other, because the first stage is near linear over the trim's offsets. At code ±15 the buffer draws about 0.36 mA more than at code zero (1.23 against 0.87 mA at tt in a DC run), as before.

The delay grew from 35 to 47 ps at tt with the first stage's lower gain and its third instance a side. Every buffer has the same delay, so the phases keep their spacing. At slow the swing on outp is 279 mV, against 285 mV with the earlier first stage. The vdda current at code zero is that of the emitter-trimmed buffer, so the estimate of about 54 mW for the loop's power at tt still holds (52.8 mW measured with the single-stage buffer at 0.825 mA, plus 10 x 0.046 mA x 2.5 V). The loop bench has not been run with this buffer.

### Tracking bench

The tracking bench ran with `signoff sim signoff/pll.toml buftrack --corner C --out build/sim-buftrack-C` at each corner. The CPU seconds were taken on a machine that other simulations shared.

| Figure | tt | slow | fast |
|---|---|---|---|
| null_err_pct (%) | 0.013 | 0.043 | 0.022 |
| null_err_48_pct / null_err_52_pct (%) | -0.013 / -0.013 | -0.043 / +0.019 | -0.022 / -0.003 |
| null_code_48 / null_code_52 | +3.68 / -4.92 | +3.34 / -4.31 | +3.92 / -5.43 |
| mean_step_mv (mV) | 2.96 | 3.33 | 2.72 |
| source_edge_ps (ps) | 92.8 | 93.0 | 92.9 |
| cpu_s (s) | 10.0 | 11.6 | 11.7 |

### Tracking under mismatch

The same bench ran by hand under the kit's mismatch (`benches/handrun.py --seed N --cells buf,replica`). Each sample holds two buffers, so every seed gives two values. These runs are a look at the spread, not a row. The first stage's third instance a side changes the order in which the kit draws the mismatch, so the same seed draws different values than it did for the earlier buffer.

| Corner, seeds | Buffers | rms of duty - 50% at the null (%) | Worst (%) | CPU (s) |
|---|---|---|---|---|
| tt, 1 to 10 | 20 | 0.088 | 0.253 | 149 |
| tt, 11 to 20 | 20 | 0.065 | 0.144 | 130 |
| tt, 21 to 40 | 40 | 0.098 | 0.242 | 311 |
| tt, 1 to 40 | 80 | 0.088 | 0.253 | 590 |
| slow, 1 to 4 | 8 | 0.114 | 0.274 | 62 |
| fast, 1 to 4 | 8 | 0.080 | 0.194 | 72 |

The earlier buffer, with the emitter trim, ran the same way at tt gives 0.085% rms over seeds 1 to 10 (worst 0.177%), 0.092% over seeds 11 to 20, 0.103% over seeds 21 to 40 and 0.096% over seeds 1 to 40 (worst 0.260%). Its figures at slow and fast were 0.112% and 0.066% rms over seeds 1 to 4. Seeds 1 to 10 alone read a little higher for this buffer than for the earlier one, but the two buffers draw different values at the same seed, and over 80 buffers this one is the lower. The spread comes mostly from the npn13G2 area mismatch of the selector copy and of both stages, which the kit draws at 10% an instance (see the design notes). With two output instances a side, runs with the HBT mismatch alone gave 0.12% rms at tt for the earlier buffer.

### Crossings

`make crossings CROSSING_BENCHES=buf` ran the buffer bench at both crossings, and the tracking bench ran by hand at each (`benches/handrun.py --corner C --cells buf,replica`).

| Figure | Slow and cold | Fast and hot |
|---|---|---|
| Trim range, code -15 / +15 (% of duty) | -6.84 / +6.88 | -7.82 / +7.86 |
| Smallest and largest step over all 31 codes (%) | 0.447 / 0.470 | 0.516 / 0.535 |
| Monotonic over all 31 codes | yes | yes |
| Mean of outp - outn a step, mean (mV) | 2.87 | 3.12 |
| Delay (ps) and swing on outp (mV) | 44.3, 306 | 50.7, 282 |
| vdda current at code 0 (mA) | 0.976 | 0.762 |
| null_err_pct of the tracking bench (%) | 0.016 | 0.032 |
| CPU of the buffer bench and the tracking bench (s) | 559, 10.0 | 147, 10.9 |

### Load on the ring

The ring-load check ran at each corner with the command above (folders build/rl-tt, build/rl-slow and build/rl-fast), at b3 = 0, band 2 and vctrl = vcm, with the extracted ring and replica and this buffer from its schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| Period at code 0 (ps) | 315.85 | 406.51 | 249.97 |
| Period at code +8 (ps) | 315.95 (+0.032%) | 406.79 (+0.070%) | 250.02 (+0.020%) |
| Period at code -15 (ps) | 316.06 (+0.067%) | 407.13 (+0.152%) | 250.07 (+0.040%) |
| CPU of the check (s) | 105 | 146 | 175 |

At the duty bench's 3.2 GHz setting at tt (`--band 3 --control 1.157`) the periods are 304.41, 304.51 (+0.032%) and 304.61 ps (+0.067%), in 103 CPU seconds. The duty bench read 313.1 ps there at code zero with the earlier buffer. It fits its own setting and vctrl, so the faster ring moves its fit, not its reads. With the emitter trim the same check at tt read 321.57 ps at code 0, 330.28 ps at +8 (+2.71%) and 336.70 ps at -15 (+4.70%) (see the design notes).

The free-running bench (`signoff sim signoff/ring.toml freerun --corner tt --out build/sim-freerun-tt`, extracted ring and replica, this buffer from its schematic) reads 3.163 GHz in 48.9 CPU seconds, 1.4% above the 3.119 GHz of the single-stage buffer and 1.8% above the 3.106 GHz of the emitter-trimmed buffer. The emitter trim's steering devices and sink node hung on the first stage's emitters, and now they hang on the taps of its loads.

## What is not covered

The duty bench and the serial trim (make duty-serial) have not been run with this buffer, and neither have the ring, loop, model and spacing benches. The duty bench's operating-point guesses hold each buffer's inner nodes at their levels at code zero, less the DAC node and the sink and switch nodes of the bits that are on. A code now also moves the tap and the output of the trimmed side of the first stage, by up to 74 mV at code ±15, and those two nodes stay among the guesses. The step figures come from the buffer bench's ring-like source, which has the same edge at every corner. In the ring the step also follows the ring's edge. The behavioural detector of the model and the logic's co-simulations still hold the earlier buffer's step at tt, 0.460% and 2.83 mV a code, where this buffer gives 0.484% and 2.98 mV. No layout of the buffer exists, so every figure comes from its schematic with estimated output wiring.
