# Charge pump (cp)

The pump turns the detector's UP and DN pulses into current on vctrl. It is a current-steering pump of sg13_hv devices on vdda with eight 20 uA unit cells, and it also makes the window centre vcm that the ring uses.

Each unit cell has a pmos source and an nmos sink that run all the time. Two pmos switches steer the source current either to vctrl or to a dump node, and two nmos switches do the same for the sink, so the sources never turn off and their drains never jump. A unity-gain buffer holds the dump node at vctrl. UP raises vctrl.

The pmos sources mirror iref. The replica bias block sinks 20 uA from iref, and the pump holds that node with a diode-connected sg13_hv_pmos of the unit size. The sinks take their gate voltage from an nmos diode fed by a matching amplifier. That amplifier compares vctrl with the midpoint of a copy of the unit cell, whose source and sink are joined through closed switches, and sets the sink current so that the copy balances at the present control voltage. UP and DN therefore match at every vctrl in the window, whatever the output resistance of the devices.

The UP and DN inputs are level-shifted inside the pump. Each passes through an sg13_lv inverter on vddl and a current-mirror shifter whose sg13_lv_nmos pull-downs sit under sg13_hv_nmos cascodes. The mirror conducts only during a pulse. The switch gates swing between vdda and a low rail vlow (pmos switches) or between vss and a high rail vgate (nmos switches), so that the switches stay saturated at every control voltage and their channel charge does not depend on vctrl. Each vctrl switch closes before its dump switch opens. The pmos switch driver has a strong pull-down and a weak pull-up (w=1.7u), sized so that UP and DN conduct for the same time.

One rppd chain from vdda makes vcas (about 0.76 vdda) for the shifter cascodes and the switch drivers' rails vgate (0.68 vdda) and vlow (0.12 vdda), each with a cap_cmim to vss. vcm has a divider of its own, two equal 10 kOhm rppd strips from vdda to vss with 4 pF, because the drivers draw their gate charge from vgate and vlow, and a vcm on their chain moved by 7 mV within 100 ns of the pump's first pulses (see the design note on vcm and the gate rails). vcm is vdda / 2 and tracks the supply (1.19 V at 2.375 V, 1.31 V at 2.625 V). Its source resistance is 5 kOhm, half of what the chain gave it.

The dump buffer and the matching amplifier use sg13_lv_pmos input pairs, each pair in its own n-well tied to its shared source, because neither sg13_hv input pair covers the control window (vcm - 0.4 V to vcm + 0.4 V) on a 2.375 V supply. No lv device sees more than about 1.2 V across any two terminals.

When hold is high, both shifters are forced to the off state, so every unit steers to the dump node, and a transmission gate ties vctrl to vcm.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vddl | supply | 1.2 V logic supply (shifter drivers, code inverters) |
| vss | supply | ground |
| up, upb, dn, dnb | input | detector outputs, 1.2 V |
| iref | input | pump reference, the replica sinks 20 uA from this node |
| u0, u1, u2 | input | unit enables, units = 1 + u0 + 2 u1 + 4 u2 |
| hold | input | 1 ties vctrl to vcm and stops the pump |
| vctrl | output | control voltage, into the loop filter and the ring |
| vcm | output | window centre, vdda / 2 |

The loop runs with u2 u1 u0 = 110 (7 units, 140 uA) at every ratio.

## Measured results

benches/pfd.py measures the detector and pump together, on the schematic, run by `signoff sim signoff/pll.toml pfd --corner tt` (and slow, fast). The pump runs 7 units into the loop filter, vctrl is held by a bench source, and the charge into it is integrated over each 100 MHz reference cycle. The control levels and the window follow the window centre vcm = vdda / 2 at each corner. With both inputs driven as the counter drives fb, fb runs 20 ps early, together and 20 ps late at vcm, and 20 ps early and late at vcm - 0.3 V and vcm + 0.3 V. The offset is the fb delay of zero charge, interpolated on the segment that brackets it, and the gain is that segment's slope. UP and DN currents come from DC sweeps of two pumps with static codes over vcm - 0.4 V to vcm + 0.4 V. With --units the bench also checks one and eight units and hold in a DC deck at vcm. The detector's user guide gives the overlap and the offsets with a reference from other sources.

| Figure | tt | slow | fast |
|---|---|---|---|
| vcm = vdda / 2 used by the bench (V) | 1.250 | 1.188 | 1.312 |
| UP and DN mean current at vcm, 7 units (uA) | 139.6 | 138.8 | 139.8 |
| Worst UP to DN mismatch, vcm - 0.4 V to vcm + 0.4 V (%) | 0.77 | 0.37 | 0.04 |
| Zero-charge fb delay at vcm - 0.3 / vcm / vcm + 0.3 V (ps) | +9.3 / +9.5 / +8.2 | -4.7 / -4.2 / -9.1 | +7.4 / +5.8 / +6.5 |
| Charge gain over +-20 ps, lowest (uA) | 150 | 158 | 129 |
| vdda current, pump idle in lock (uA) | 434 | 420 | 448 |
| vdda power (mW) | 1.08 | 1.00 | 1.18 |
| Bench CPU time (s) | 149 | 139 | 149 |
| One unit, eight units at 1.25 V (uA), earlier run | 19.9, 159.5 | 19.8, 158.4 | 20.0, 159.7 |
| vctrl minus vcm with hold and UP asserted (mV), earlier run | 0.13 | 0.19 | 1.18 |
| vcm (V), earlier run | 1.245 | 1.183 | 1.307 |

A positive zero-charge delay means the loop will settle with fb that much later than ref. The last three rows come from an earlier hand run with --units, with the control levels fixed at 0.95, 1.25 and 1.55 V and both inputs driven from 100 ps edges through 200 Ohm. The units and hold checks do not depend on the detector, and the run of the present bench has not repeated them. In that run the hold figure was taken with vctrl pulled towards 0.95 V through 1 MOhm, and the bench now pulls it towards vcm - 0.3 V. The vdda current is the average over the reference cycle with ref and fb together, and includes the dump buffer, the matching amplifier and the 62 uA of the rppd chain, but not the 125 uA of the vcm divider, which came later.

The charge gain differs between the two sides of coincidence, because UP and DN do not switch alike. At fast the gain is 150 uA with fb early and 129 uA with fb late, and the lowest segment is the one reported. The model should take the measured gain on each side. The offset comes from the different switching thresholds and edge rates of the pmos and nmos switches, which are balanced by the size of the pmos driver's pull-up, so it moves with process and temperature. In the crossings at 2.375 / 1.14 V, run by hand with the earlier detector and bench, the offset was -15.6, -16.5 and -20.0 ps at the three control voltages for ff at 125 C (0.47% mismatch) and +14.1, +14.8 and +12.9 ps for ss at -40 C (0.12% mismatch). The crossings have not been repeated with the present detector. The random mismatch of the unit cells has not been simulated.
