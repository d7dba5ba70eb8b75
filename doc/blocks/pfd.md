# Phase-frequency detector (pfd)

The detector compares the reference with the divided clock and drives the pump's UP and DN inputs. It is a tri-state detector on vddl, built from kit cells behind one input stage of sg13_lv devices on each input.

Each input passes through the same input stage, whose output clocks an sg13g2_dfrbpq_1 with its D input tied high through its own sg13g2_tiehi. When both flops are set, an sg13g2_nand2_1 and an sg13g2_dlygate4sd2_1 pull RESET_B low and clear them. The delay cell is there for the pump. With the flops' own reset time alone the overlap was only 0.28 ns at the fast corner, and the pump's DN switch drive did not reach full swing in the fast-and-hot crossing. Each flop output drives two sg13g2_inv_2 in series, the first giving upb or dnb and the second up or dn.

## Input stage

The input stage makes the detector's delay nearly independent of the reference's edge rate. At 1.2 V the lv devices switch close to their threshold, so a kit buffer that switches at vddl / 2 builds up its current slowly on a slow edge. Its delay from the input's mid-point then grows with the rise time. In a hand run of the buffer alone with a flop's clock input as load, an sg13g2_buf_1 took 41 ps longer with a 200 ps edge than with a 50 ps edge at tt. The static phase error moved with it, because the divided clock always arrives with a sharp edge from the counter.

The stage is an inverter of a 6 um sg13_lv_nmos and a 0.45 um sg13_lv_pmos, followed by an sg13g2_inv_1 that clocks the flop. The strong pull-down puts the switching point at 0.43 V at tt (0.40 V at slow, 0.45 V at fast), well below vddl / 2. A slow edge reaches this point early, and that advance cancels most of the delay that the slow edge adds. The weak pull-up restores the stage within 0.3 ns after the input falls, and the stage draws no static current. The fb input has the same stage, so that both paths have the same delay when both inputs have the same edge.

Each input loads its source with roughly 10 fF of gate capacitance. When the pull-down switches, its gate-drain capacitance briefly pulls the input back. Through a high source impedance this delays the input's own mid-point crossing, which is part of the offsets measured below.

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

The IP accepts a reference whose rising edge has a 10-90% rise time of 50 to 200 ps from a source impedance of 50 to 500 Ohm at the ref pin. A PHY clock tree meets this at every corner when its last repeater is a kit sg13g2_buf_16 with at most 200 fF of wire and pin on its output, which gave 24 to 119 ps from 120 to 410 Ohm in a hand run of the cell. A slower edge still clocks the detector, but its offset is not covered by the figures below. The edge time is taken where ref crosses vddl / 2, which is also where the loop's static phase error is measured.

## Measured results

The figures come from the PFD and pump bench (benches/pfd.py), run on the schematic by `signoff sim signoff/pll.toml pfd --corner tt` (and slow, fast). The pump runs 7 units into the loop filter with vctrl held by a bench source, and the charge into vctrl is integrated over each reference cycle. See the pump's user guide for the pump figures.

The bench drives fb as the counter does, through a copy of the counter's output stage with the counter's 10 fF, the top level's 10 fF of wire and the logic's sg13g2_inv_1 as load. Each transient steps the fb delay from cycle to cycle after one cycle that brings the detector into its running state.

- With both inputs driven alike (ref through a second copy of the counter's stage and loads), fb runs 20 ps early, together and 20 ps late at vcm, and 20 ps early and late at vcm - 0.3 V and vcm + 0.3 V, where vcm = vdda / 2. The offset is the fb delay of zero charge, interpolated on the segment that brackets it. The reset overlap is the time in which up and dn are both above vddl / 2 in the cycle with both edges together, and the path skew is the delay from ref to up minus the delay from fb to dn in that cycle.
- With ref from a linear ramp through 50 Ohm and through 500 Ohm, the rise time steps through 50, 100 and 200 ps at vcm, two cycles each with fb 10 ps either side of its expected zero charge. The offset of each setting is interpolated between its two cycles, and the spread is the largest offset minus the smallest.

| Figure | tt | slow | fast |
|---|---|---|---|
| Reset overlap, up and dn both above vddl / 2 (ns) | 0.519 | 0.720 | 0.377 |
| Path skew, ref to up against fb to dn, inputs driven alike (ps) | 1.18 | 1.75 | 0.57 |
| Offset, inputs driven alike, vcm - 0.3 / vcm / vcm + 0.3 V (ps) | +9.3 / +9.5 / +8.2 | -4.7 / -4.2 / -9.1 | +7.4 / +5.8 / +6.5 |
| Offset, ref 50 / 100 / 200 ps from 50 Ohm, at vcm (ps) | +3.5 / +5.1 / +6.7 | -15.5 / -12.5 / -10.4 | +4.1 / +2.9 / +3.2 |
| Offset, ref 50 / 100 / 200 ps from 500 Ohm, at vcm (ps) | +4.0 / +7.7 / +6.4 | -15.4 / -12.1 / -9.2 | +2.7 / +6.1 / -0.2 |
| Offset spread over the reference edge range (ps) | 4.28 | 6.29 | 6.37 |
| Largest offset over the reference edge range (ps) | 7.7 | 15.5 | 6.1 |
| Bench CPU time (s) | 149 | 139 | 149 |

A positive offset means the loop settles with fb that much later than ref, at the pins. The CPU times were taken on a shared, loaded machine, and a second run at tt took 159 s. The budget is a spread under 5 ps and a path skew under 2 ps. The path skew is met at every corner. The spread is met at tt and missed at slow and fast, by 1.3 and 1.4 ps.

The spread is left because the stage's lag and its switching point do not move together over the corners. At slow the stage is weaker, so a slow edge still costs it about 5 ps more than a fast one. At fast the switching point stays near 0.45 V while vddl / 2 rises to 0.63 V, and with 500 Ohm the input's pull-back delays the pin's mid-point on a slow edge, so the offset falls by 6 ps from 100 to 200 ps. A wider pull-down helps slow and hurts fast. With an 8 um pull-down and a 0.6 um pull-up the spread was 3.5, 4.2 and 8.5 ps at tt, slow and fast. In the hand run of the buffer alone, the kit buffer that the stage replaces moved by 34 to 46 ps over the same edges.

The offset with a source-driven reference is up to 6 ps lower than with both inputs driven alike at tt and fast, and 5 to 11 ps lower at slow. The counter's output stage is a weaker source than the reference, so the pull-back of the fb input delays the fb pin's mid-point more than the ref pin's. At slow the bench therefore puts the loop's lock at vcm with fb 9 to 15 ps before ref, inside the specification's 20 ps but with little margin for the pump's offset elsewhere in the lock range.
