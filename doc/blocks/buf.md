# Output buffer (buf)

The output buffer copies one ring phase to the PHY at 300 mV single-ended swing and lets the logic trim its duty cycle. It is an npn13G2 differential pair with rppd loads to vdda and a tail of 16 units, so its swing tracks the replica like every other CML block. Each input transistor is two repeated instances against the kit's per-instance area mismatch.

The duty trim pulls an offset current from one output. The offset shifts both zero crossings of the differential output in opposite directions, so the high time changes and the period does not. Four binary-weighted current sinks set the magnitude and t4 chooses the output:

- The least significant sink is a tail unit drawn twice as long (w=1u l=2u, about 20 uA, 8 mV on a load). Bits t1, t2 and t3 are the same device at w=2u, 4u and 8u. Each stands on a grounded-source sg13_lv_nmos switch driven by its code bit, so the sinks track vbn as the tail does.
- The sign is turned into two vdda-level gate drives inside the block: one tail unit on a t4 switch pulls signb low against 114 kohm, and signb drives a second stage that gives signa. One of the two stages always draws about 22 uA.
- Two sg13_hv_nmos steering devices with their gates at signa and signb connect the sinks to outn (t4 = 1) or outp (t4 = 0). With a gate at vdda the sink node stays near 1.1 to 1.8 V, clear of the sinks' saturation voltage.

A code of t4 = 1 raises the duty cycle of outp - outn, and t4 = 0 lowers it. The magnitude is t0 + 2 t1 + 4 t2 + 8 t3. A magnitude of zero turns the trim current off whatever t4 is.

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

## Measured results

All figures come from the buffer bench (benches/buf.py) on the schematic, run by hand at each corner through benches/handrun.py with the replica as bias. A ring-like CML source (1 mA steered into 400 ohm loads to vdda, 25% edges) drives each buffer at 3.2 GHz, the codes come through kit inverters on vddl, and the duty is taken over 10 periods at 200 steps a period. There is no mismatch in these runs. The delay runs from the input zero crossing to the output zero crossing.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 0 (%) | 50.10 | 50.08 | 50.12 |
| Trim range, code -15 / +15 (% of duty) | -5.83 / +5.80 | -7.09 / +7.09 | -4.18 / +4.16 |
| Mean step (% a code) | 0.388 | 0.473 | 0.278 |
| Smallest and largest step, including the 7 to 8 carry (%) | 0.36 / 0.42 | 0.46 / 0.57 | 0.24 / 0.30 |
| Monotonic over codes -15, -8, -7, -4, -1, 0, 1, 4, 7, 8, 15 | yes | yes | yes |
| Delay (ps) | 18.1 | 21.1 | 15.8 |
| Output swing, peak to peak on outp (mV) | 299 | 277 | 319 |
| vdda current at code 0 (mA) | 0.825 | 0.706 | 0.964 |

A sweep of all 31 codes at tt gave steps of 0.33 to 0.44% and was monotonic (the same bench, before it was cut to 11 codes to save CPU time).

The trim range follows the corner, because the duty moved by a given offset scales with the edge time (R times C) over the period. At fast it is 4.2% each way, short of the 6% aimed at. An input offset voltage moves the duty by the same factor, so the range expressed as an offset voltage (about 120 mV differential at full code) is nearly the same at every corner.

The trim deck takes about 60 s of CPU a corner and the block deck about 30 s.
