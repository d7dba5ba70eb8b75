# Phase-frequency detector (pfd)

The detector compares the reference with the divided clock and drives the pump's UP and DN inputs. It is a tri-state detector on vddl, built from kit cells behind one input stage of sg13_lv devices on each input.

Each input passes through the same input stage, whose output clocks an sg13g2_dfrbpq_1 with its D input tied high through its own sg13g2_tiehi. When both flops are set, an sg13g2_nand2_1 and an sg13g2_dlygate4sd2_1 pull RESET_B low and clear them. The delay cell is there for the pump. With the flops' own reset time alone the overlap was only 0.28 ns at the fast corner, and the pump's DN switch drive did not reach full swing in the fast-and-hot crossing. Each flop output drives two sg13g2_inv_2 in series, the first giving upb or dnb and the second up or dn.

## Input stage

The input stage makes the detector's delay nearly independent of the reference's edge rate. At 1.2 V the lv devices switch close to their threshold, so a kit buffer that switches at vddl / 2 builds up its current slowly on a slow edge. Its delay from the input's mid-point then grows with the rise time. In a hand run of the buffer alone with a flop's clock input as load, an sg13g2_buf_1 took 41 ps longer with a 200 ps edge than with a 50 ps edge at tt. The static phase error moved with it, because the divided clock always arrives with a sharp edge from the counter.

The stage pulls its inner node mid up through a 1.75 um sg13_lv_pmos gated by the input, and down through two sinks. One is a 2.1 um sg13_lv_nmos gated by the input. The other is a 2.1 um nmos of twice the minimum length that a 0.42 um diode and a 36 kOhm rppd bias to about 100 uA, with 10 fF on its gate. mid drives a small inverter (0.3 um and 0.6 um) that clocks the flop.

| Property | How the stage gets it |
|---|---|
| Trip point below vddl / 2 | A slow edge reaches the trip point early, and that advance cancels most of the delay that the slow edge adds. The trip point sits 216 mV below vddl / 2 at tt, 249 mV at slow and 172 mV at fast. |
| Less lag on a slow edge | The steady sink pulls mid down at a rate that does not follow the edge, so the lag grows less with the rise time than in a plain ratioed inverter. |
| Trip point that follows the lag | The pull-up's weakness in ss and at low vddl lowers the trip point where the stage is slow. The gated sink limits how far the trip point rises with temperature. |
| Small input load | The input devices are 3.85 um wide in all, against 6.45 um in the previous stage, so the pull-back through a high source impedance is smaller. |

The fb input has the same stage, so that both paths have the same delay when both inputs have the same edge. While an input is low, its stage draws about 120 uA (100 uA through the pull-up and sink, 16 uA in the bias). While it is high, only the bias draws current. Both stages together take about 0.14 mA from vddl on average, 0.16 mW.

## Ports

| Port | Direction | Description |
|---|---|---|
| vddl | supply | 1.2 V logic supply |
| vss | supply | ground |
| ref | input | 100 MHz reference, 0 to vddl |
| fb | input | divided clock from the TSPC counter |
| up, upb | output | UP and its complement, high while ref leads |
| dn, dnb | output | DN and its complement, high while fb leads |

## Reference edge

The IP accepts a reference whose rising edge has a 10-90% rise time of 50 to 200 ps from a source impedance of 50 to 500 Ohm at the ref pin. A PHY clock tree meets this at every corner when its last repeater is a kit sg13g2_buf_16 with 200 to 300 fF of wire and pin on its output, which gave 60 to 170 ps from 130 to 270 Ohm in a hand run of the cell at the three corners. With less load the same cell gives faster edges than the range covers (36 ps with 100 fF at the fast corner). A slower edge still clocks the detector, but its offset is not covered by the figures below. The edge time is taken where ref crosses vddl / 2, which is also where the loop's static phase error is measured.

## Measured results

The figures come from the PFD and pump bench (benches/pfd.py), run on the schematic by `signoff sim signoff/pll.toml pfd --corner tt` (and slow, fast). The pump runs 7 units into the loop filter with vctrl held by a bench source, and the charge into vctrl is integrated over each reference cycle. See the pump's user guide for the pump figures.

The bench drives fb as the counter does, through a copy of the counter's output stage with the counter's 10 fF, the top level's 10 fF of wire and the logic's sg13g2_inv_1 as load. A transient from the operating point starts with five cycles that bring the detector and pump into their running state, because the pump's bias nodes (the gate rails and the dump node) take about five cycles to settle. The two reference-edge transients instead start from the nets of the pump and detector as the first transient left them at the end of its warm-up, set with `.ic`, and need one warm-up cycle for their own drive.

- With both inputs driven alike (ref through a second copy of the counter's stage and loads), fb runs 20 ps early, together and 20 ps late at vcm, where vcm = vdda / 2. The offset is the fb delay of zero charge, interpolated on the segment that brackets it, and the slope of that segment is the gain. At vcm - 0.3 V and vcm + 0.3 V one cycle with fb at the offset of vcm is stepped along the gain to zero charge. The reset overlap is the time in which up and dn are both above vddl / 2 in the cycle with both edges together, and the path skew is the delay from ref to up minus the delay from fb to dn in that cycle.
- With ref from a linear ramp through 50 Ohm and through 500 Ohm, the rise time steps through 50, 100 and 200 ps at vcm, one cycle each with fb near its expected zero charge. Each cycle is stepped along the gain to zero charge, and the spread is the largest offset minus the smallest.

| Figure | tt | slow | fast |
|---|---|---|---|
| Reset overlap, up and dn both above vddl / 2 (ns) | 0.515 | 0.724 | 0.371 |
| Path skew, ref to up against fb to dn, inputs driven alike (ps) | 1.18 | 1.68 | 0.70 |
| Offset, inputs driven alike, vcm - 0.3 / vcm / vcm + 0.3 V (ps) | +8.9 / +9.3 / +8.1 | -9.1 / -7.2 / -13.7 | +5.8 / +5.7 / +5.5 |
| Offset, ref 50 / 100 / 200 ps from 50 Ohm, at vcm (ps) | +4.5 / +7.4 / +5.0 | -13.3 / -9.5 / -12.4 | +3.1 / +5.1 / +3.3 |
| Offset, ref 50 / 100 / 200 ps from 500 Ohm, at vcm (ps) | +5.1 / +7.5 / +4.5 | -12.9 / -9.2 / -12.9 | +3.6 / +5.3 / +2.7 |
| Offset spread over the reference edge range (ps) | 3.06 | 4.12 | 2.59 |
| Largest offset over the reference edge range (ps) | 7.5 | 13.3 | 5.3 |
| Bench CPU time (s) | 244 | 194 | 238 |

A positive offset means the loop settles with fb that much later than ref, at the pins. The budget is a spread under 5 ps and a path skew under 2 ps, and both are met at every corner. Path skew and spread together stay under 5.8 ps, inside the 7 ps that the static phase error leaves them. The offset with both inputs driven alike comes from the pump and did not change with the input stage (9.3, 13.5 and 5.8 ps with the previous stage in the same bench, whose spread there is 5.85, 11.03 and 5.04 ps). At slow the offsets put the loop's lock with fb 9 to 14 ps before ref, inside the specification's 20 ps of static phase error.

The offset is a difference of about 0.1 % between the UP and DN charges of some 70 fC, so the bench runs with reltol 1e-5 and a 50 ps time step. With the default reltol the spread at tt read 4.3 ps instead of 5.9 ps for the previous stage. Stepping one cycle along the gain agrees with a bracketing pair of cycles within 0.25 ps at tt. The figures in the table come from the bench before its reference-edge transients started from the first transient's state. With that start, `signoff sim signoff/pll.toml pfd` at tt, slow and fast gave a spread of 3.07, 4.24 and 2.78 ps and a largest offset over the edge range of 7.7, 13.3 and 5.4 ps, with every other figure unchanged, in 14073, 13182 and 14566 time points instead of 18356, 17184 and 18913 (see the design notes). The CPU times were taken on a shared, loaded machine.
