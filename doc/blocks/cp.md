# Charge pump (cp)

The pump turns the detector's UP and DN pulses into current on vctrl. It is a current-steering pump of sg13_hv devices on vdda with eight 20 uA unit cells, and it also makes the window centre vcm that the ring uses.

Each unit cell has a pmos source and an nmos sink that run all the time. Two pmos switches steer the source current either to vctrl or to a dump node, and two nmos switches do the same for the sink, so the sources never turn off and their drains never jump. A unity-gain buffer holds the dump node at vctrl. UP raises vctrl.

The pmos sources mirror iref. The replica bias block sinks 20 uA from iref, and the pump holds that node with a diode-connected sg13_hv_pmos of the unit size. The sinks take their gate voltage from an nmos diode fed by a matching amplifier. That amplifier compares vctrl with the midpoint of a copy of the unit cell, whose source and sink are joined through closed switches, and sets the sink current so that the copy balances at the present control voltage. UP and DN therefore match at every vctrl in the window, whatever the output resistance of the devices.

The UP and DN inputs are level-shifted inside the pump. Each passes through an sg13_lv inverter on vddl and a current-mirror shifter whose sg13_lv_nmos pull-downs sit under sg13_hv_nmos cascodes. The mirror conducts only during a pulse. The switch gates swing between vdda and a low rail vlow (pmos switches) or between vss and a high rail vgate (nmos switches), so that the switches stay saturated at every control voltage and their channel charge does not depend on vctrl. Each vctrl switch closes before its dump switch opens. The pmos switch driver has a strong pull-down and a weak pull-up (w=1.7u), sized so that UP and DN conduct for the same time.

One rppd chain from vdda makes vcas (about 0.76 vdda) for the shifter cascodes, vgate (0.68 vdda), vcm (0.5 vdda) and vlow (0.12 vdda), each with a cap_cmim to vss. vcm is therefore vdda / 2 and tracks the supply (1.19 V at 2.375 V, 1.31 V at 2.625 V). Its source resistance is about 10 kOhm.

The dump buffer and the matching amplifier use sg13_lv_pmos input pairs, each pair in its own n-well tied to its shared source, because neither sg13_hv input pair covers 0.85 to 1.65 V on a 2.375 V supply. No lv device sees more than about 1.2 V across any two terminals.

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

benches/pfd.py measures the detector and pump together. The reference and the divided clock come from 100 MHz pulse sources with 100 ps edges through 200 Ohm. The pump runs 7 units into the loop filter, and vctrl is held by a bench source whose current is integrated over two reference cycles. For each control voltage (0.95, 1.25 and 1.55 V), runs with the divided clock 20 ps early and 20 ps late give the charge per cycle against skew, and at 1.25 V a third run with both edges together gives the reset overlap. The offset is the skew of zero charge, interpolated on the segment that brackets it, and the gain is that segment's slope. UP and DN currents come from DC sweeps of two pumps with static codes over 0.85 to 1.65 V. With --units the bench also checks one and eight units and hold in a DC deck.

| Figure | tt | slow | fast |
|---|---|---|---|
| UP current at 1.25 V, 7 units (uA) | 139.6 | 138.6 | 139.8 |
| Worst UP to DN mismatch, 0.85 to 1.65 V (%) | 0.89 | 0.44 | 0.06 |
| One unit, eight units at 1.25 V (uA) | 19.9, 159.5 | 19.8, 158.4 | 20.0, 159.7 |
| Zero-charge fb delay at 0.95 / 1.25 / 1.55 V (ps) | +8.5 / +8.7 / +7.5 | -4.0 / -4.1 / -12.9 | +5.3 / +4.9 / +4.5 |
| Charge gain over +-20 ps, lowest (uA) | 157 | 149 | 150 |
| vctrl minus vcm with hold and UP asserted (mV) | 0.13 | 0.19 | 1.18 |
| vcm (V) | 1.245 | 1.183 | 1.307 |
| vdda current, pump idle in lock (uA) | 434 | 420 | 448 |
| vdda power (mW) | 1.08 | 1.00 | 1.18 |
| Bench CPU time with --units (s) | 121 | 130 | 196 |

A positive zero-charge delay means the loop will settle with fb that much later than ref. The hold figure is taken with vctrl pulled towards 0.95 V through 1 MOhm. The vdda current is the average over two reference cycles with ref and fb coincident, and includes the dump buffer, the matching amplifier and the 62 uA of the rppd chain.

The charge gain is 7 to 12% above the DC pump current, so the model should take the measured gain. The offset is nearly flat over the window at tt and fast, and grows to -13 ps at 1.55 V at the slow corner. It comes from the different switching thresholds and edge rates of the pmos and nmos switches, which are balanced by the size of the pmos driver's pull-up, so it moves with process and temperature. In the crossings at 2.375 / 1.14 V the offset was -15.6, -16.5 and -20.0 ps at the three control voltages for ff at 125 C (0.47% mismatch) and +14.1, +14.8 and +12.9 ps for ss at -40 C (0.12% mismatch). The first run of the ss, -40 C crossing stopped at the operating point of its first transient deck, and a repeat of the same deck passed. The random mismatch of the unit cells has not been simulated. The CPU times were taken with the machine heavily loaded. An earlier run of the same decks at tt, on a less loaded machine, took 99 s, and the run without --units skips one DC deck.
