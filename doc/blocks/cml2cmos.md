# CML-to-CMOS converter (cml2cmos)

The converter turns the second divider's CML output (up to 1.3 GHz, 300 mV swing, high level vdda) into a 1.2 V CMOS clock on vddl for the TSPC counter.

The input first moves down on vdda. Two npn13G2 emitter followers, each with 6 tail units (0.3 mA), drive 2.6 kohm rppd resistors into the same current sinks, so the signal comes out about one base-emitter voltage plus 0.77 V below the input, near 0.8 V. Because the unit current times an rppd resistance is what the replica holds fixed, the drop stays nearly the same at every corner. The shifted pair then drives an sg13_lv_nmos differential pair with a current-mirror load on vddl (tail about 150 uA, mirrored from one tail unit), whose single-ended output passes through sg13g2_inv_1 and sg13g2_inv_2 to the output.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vddl | supply | 1.2 V logic supply |
| vss | supply | ground |
| inp, inn | input | from div2 qp qn |
| out | output | CMOS clock on vddl, in phase with inp - inn |
| vbn | input | tail gate voltage from the replica |

## Measured results

The figures come from the divider-chain bench (benches/divchain.py), where the converter follows two dividers and drives two sg13g2_inv_1 inputs (a heavier load than the TSPC counter's clock input), and from the block deck of the buffer bench (benches/buf.py) for the currents. The output figures were read from the chain bench's saved waveforms at the 5.2 GHz input point (1.3 GHz out).

| Figure | tt | slow | fast |
|---|---|---|---|
| Highest output frequency tested, counting correctly (GHz) | 1.5 | 1.5 | 1.5 |
| Output duty at 1.3 GHz (%) | 53.5 | 54.4 | 53.1 |
| Output rise time, 20 to 80% (ps) | 40 | 54 | 29 |
| Delay from the input zero crossing to out at vddl / 2 (ps) | 200 | 270 | 152 |
| vdda current (mA) | 0.561 | 0.472 | 0.663 |
| vddl current (mA) | 0.199 | 0.151 | 0.255 |

The chain also counted correctly up to 1.5 GHz out in the slow-and-cold (ss, -40 C) and fast-and-hot (ff, 125 C) crossings at 2.375 / 1.14 V. In the slow-and-cold crossing the amplifier's tail sits at 0.05 to 0.07 V and works as a resistor, which lowers the gain but still gives full-swing output.
