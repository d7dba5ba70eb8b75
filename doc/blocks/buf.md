# Output buffer (buf)

The output buffer copies one ring phase to the PHY at 300 mV single-ended swing and lets the logic trim its duty cycle. It has two CML stages. The first stage is what the ring node sees, and it carries the duty trim. The second stage is a limiting output stage that drives the PHY selector and the duty detector. Because the trim acts ahead of the output stage, the mean of outp - outn follows the duty of the output's crossings alone, and the detector's filter averages a level whose zero lies at 50% duty (see the design note on the detector's mean).

## Design

### First stage

The first stage is an npn13G2 pair with two instances a side against the kit's per-instance area mismatch, as every ring load has. Each emitter has its own tail of 3 units, and a 420 ohm rppd resistor joins the two emitters. The collectors carry 1 kohm rppd loads, so the stage swings about 300 mV at DC into the output stage, at 6 units in all.

### Duty trim

The trim current is drawn from one emitter of the first stage. The two collector currents are equal when the two base-emitter voltages are equal, and with an extra current I on one emitter that happens when half of I flows through the emitter resistor. The input crossing of the first stage therefore moves by I x R / 2, whatever the pair's transconductance, temperature or corner. With half a tail unit for the least significant bit, one step is about 5 mV at the input. Both I and the emitter resistor follow the replica, so the step in millivolts stays the same at every corner, and the step in duty is that offset over the slope of the ring's edge.

- The magnitude has four binary-weighted current sinks. Each is two tail units in series (w = 1, 2, 4 and 8 um, l = 1 um, one finger a micrometre), which carry 0.48 to 0.49 of a unit at every corner in a DC run at 1.4 V. A single device drawn twice as long gave 0.38 to 0.47 of a unit over the corners. Each sink stands on a grounded-source sg13_lv_nmos switch driven by its code bit, and the switches scale with their bits.
- The sign is turned into two vdda-level gate drives inside the block, as before: one tail unit on a t4 switch pulls signb low against 114 kohm, and signb drives a second stage that gives signa. One of the two stages always draws about 22 uA.
- Two sg13_hv_nmos steering devices (w = 16 um, l = 0.5 um) with their gates at signa and signb connect the sinks to the emitter of the inp side (t4 = 1) or of the inn side (t4 = 0). They are wide because a steering device works as a source follower, and at w = 4 um it left the sinks about 0.6 V at full code at the slow corner, where they lost a quarter of a step.
- A dummy node with the drains of the four sinks (one device, w = 15 um) hangs on the other emitter through a second pair of steering devices. Without it the sinks' capacitance sat on one emitter only, and the two codes of magnitude zero differed by 0.21% of duty at the fast corner.

A code of t4 = 1 raises the duty cycle of outp - outn, and t4 = 0 lowers it. The magnitude is t0 + 2 t1 + 4 t2 + 8 t3. A magnitude of zero turns the trim current off whatever t4 is, and both codes of magnitude zero give the same duty within 0.003%.

### Output stage

The output stage is an npn13G2 pair with one instance a side, a tail of 11 units (0.55 mA) and loads of 572 ohm a side. The stage is driven far beyond its linear range, so its output is a limited copy of the first stage's crossings. Its own input offset shifts the crossings and is trimmed out like any other duty error. With two instances a side the null of the mean lay 0.12% rms from 50% under the kit's mismatch at tt, against 0.08% with one (see the design notes). The load gives about 315 mV at DC, so that the swing at 3.2 GHz into the selector copy is 300 mV.

Each load is two rppd segments in series (w = 5.6 um, l = 5.9 um, 286 ohm each). A relative mismatch e between the two loads shifts the mean of outp - outn by e x R x I / 2 and puts the null of the mean about 0.15 e of duty away from 50% at 3.2 GHz (a hand run with one load 1.01% high moved the null by 0.146% at tt and 0.157% at fast). With the kit's rppd mismatch, 1.5% over the square root of w x l in um, each segment has 0.26% sigma, each side 0.18% and the difference 0.26%, which leaves a sigma of about 0.04% of duty at the null. Even with ideal edges the shift cannot exceed e / 4, which would be 0.065%.

Every resistor whose drop follows a tail current (emitter resistor, loads of both stages) is drawn at the ring load's length of 5.9 um and sized in width, so it keeps the ring load's share of contact resistance and tracks the replica over temperature.

### Devices

| Part | Devices | Size | Why |
|---|---|---|---|
| First-stage pair | 4 npn13G2 | Nx = 1, two a side | the ring's load, matched as every ring load |
| Emitter resistor | rppd | w = 3.8 um, l = 5.9 um, 420 ohm | 5 mV a step at half a unit |
| First-stage tails | 2 sg13_hv_nmos | w = 3 um, l = 1 um, ng = 3 each | 3 units an emitter |
| First-stage loads | 2 rppd | w = 1.6 um, l = 5.9 um, 1 kohm | 300 mV at 6 units |
| Output pair | 2 npn13G2 | Nx = 1, one a side | least load on the first stage (see above) |
| Output loads | 4 rppd | w = 5.6 um, l = 5.9 um, two in series a side | 66 um2 a side against mismatch |
| Output tail | sg13_hv_nmos | w = 11 um, l = 1 um, ng = 11 | 11 units |
| Trim sinks | 8 sg13_hv_nmos | two in series a bit, w = 1, 2, 4, 8 um, l = 1 um | half a unit a step that tracks the unit |
| Trim switches | 4 sg13_lv_nmos | w = 1, 2, 4, 8 um, l = 0.13 um | equal drop in every bit |
| Sign stage | 3 sg13_hv and lv nmos, 2 rppd | as before | vdda-level sign drives |
| Steering and dummy | 4 sg13_hv_nmos, 1 dummy drain | w = 16 um, l = 0.5 um; w = 15 um, l = 1 um | headroom at full code, equal emitter loads |

## Schematic

```
              vdda                                    vdda
         1k ───┴─── 1k                       572 ──────┴────── 572
          │          │                        │                  │
          mp         mn                      outp              outn
          │          │                        │                  │
  inn ── Q2a/b    Q1a/b ── inp       mn ──── Q4                 Q3 ──── mp
          │          │                        └────── tail ──────┘
          en ─ 420 ─ ep                                 │
          │          │                              11 units
       3 units    3 units
          │          │
        steer ◄─ dac ─► steer         signb steers dac to en, signa to ep;
                  │                   the dummy node takes the other emitter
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

## Measured results

All figures come from the schematic of the buffer with the extracted replica as bias and without mismatch, unless a table says otherwise.

### Buffer bench

The buffer bench ran by hand at each corner with the command above (folders build/buf-tt, build/buf-slow and build/buf-fast).

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 0 (%) | 50.18 | 50.17 | 50.20 |
| Trim range, code -15 / +15 (% of duty) | -6.97 / +6.82 | -7.10 / +6.94 | -6.98 / +6.82 |
| Mean step (% a code) | 0.460 | 0.468 | 0.460 |
| Smallest and largest step over all 31 codes (%) | 0.422 / 0.486 | 0.443 / 0.488 | 0.416 / 0.485 |
| Monotonic over all 31 codes | yes | yes | yes |
| Code 0 with t4 high less with t4 low (%) | -0.003 | +0.000 | -0.003 |
| Mean of outp - outn a step, mean (mV) | 2.83 | 2.81 | 2.87 |
| Mean of outp - outn a step, smallest and largest (mV) | 2.58 / 3.01 | 2.63 / 2.98 | 2.57 / 2.99 |
| Source rise time, 10% to 90% (ps) | 96.1 | 95.9 | 96.5 |
| Delay (ps) | 35.1 | 43.1 | 29.3 |
| Output swing, peak to peak on outp (mV) | 301 | 285 | 309 |
| vdda current at code 0 (mA) | 0.871 | 0.776 | 0.974 |
| CPU of the bench (s) | 111 | 148 | 161 |

The step stays between 0.42% and 0.49% at every corner, because the input offset a step follows the replica and the bench's source is the same at every corner. In the ring the step follows the slope of the ring's edges at each corner. The smallest step sits on the odd codes, where the least significant sink is added alone. At code ±15 the buffer draws about 0.35 mA more than at code zero.

The loop's power row at tt, 52.8 mW with the earlier buffer (0.825 mA), grows by 10 x 0.046 mA x 2.5 V, about 1.2 mW, to about 54 mW. This is an estimate from the buffer bench's currents. The loop bench has not been run with this buffer.

### Tracking bench

The tracking bench ran with `signoff sim signoff/pll.toml buftrack --corner C --out build/sim-buftrack-C` at each corner. The CPU seconds were taken on a machine that other simulations shared.

| Figure | tt | slow | fast |
|---|---|---|---|
| null_err_pct (%) | 0.014 | 0.014 | 0.014 |
| null_err_48_pct / null_err_52_pct (%) | -0.014 / -0.010 | -0.014 / -0.009 | -0.014 / -0.014 |
| null_code_48 / null_code_52 | +4.26 / -5.02 | +4.19 / -4.84 | +4.15 / -4.99 |
| mean_step_mv (mV) | 2.75 | 2.73 | 2.83 |
| source_edge_ps (ps) | 95.6 | 96.4 | 94.8 |
| cpu_s (s) | 9.7 | 11.2 | 13.2 |

### Tracking under mismatch

The same bench ran by hand under the kit's mismatch (`benches/handrun.py --seed N --cells buf,replica`). Each sample holds two buffers, so every seed gives two values. These runs are a look at the spread, not a row.

| Corner, seeds | Buffers | rms of duty - 50% at the null (%) | Worst (%) |
|---|---|---|---|
| tt, 1 to 10 | 20 | 0.084 | 0.177 |
| slow, 1 to 4 | 8 | 0.112 | 0.193 |
| fast, 1 to 4 | 8 | 0.066 | 0.120 |

The spread comes mostly from the npn13G2 area mismatch of the selector copy and of both stages, which the kit draws at 10% an instance. With two output instances a side, runs with the HBT mismatch alone gave 0.12% rms at tt (seeds 1, 4, 6 and 9), and runs with the resistor mismatch alone (seeds 4 and 6) gave 0.055% at most. With the whole kit mismatch and two output instances a side, seeds 1 to 10 at tt gave 0.122% rms and 0.334% worst.

### Load on the ring

The free-running ring with its loads at b3 = 0, band 2 and vctrl = vcm (`signoff sim signoff/ring.toml freerun --corner tt --out DIR`, extracted ring and replica, this buffer from its schematic) runs at 3.106 GHz, against 3.119 GHz with the earlier single-stage buffer, 0.4% slower.

## What is not covered

The duty bench and the serial trim (make duty-serial) have not been run with this buffer. The duty bench's operating-point guesses drop the DAC node and the switch drains of the bits that are on, and the new middle nodes of the series sinks (m0 to m3) are not among them. No layout of the buffer exists, so every figure comes from its schematic with estimated output wiring.
