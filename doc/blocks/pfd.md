# Phase-frequency detector (pfd)

The detector compares the reference with the divided clock and drives the pump's UP and DN inputs. It is a tri-state detector of kit cells on vddl.

The reference and the divided clock each pass through an sg13g2_buf_1, so both inputs see the same load and delay. Each buffer clocks an sg13g2_dfrbpq_1 whose D input is tied high through its own sg13g2_tiehi. When both flops are set, an sg13g2_nand2_1 and an sg13g2_dlygate4sd2_1 pull RESET_B low and clear them. The delay cell is there for the pump. With the flops' own reset time alone (an sg13g2_buf_1 in its place) the overlap was only 0.28 ns at the fast corner, and the pump's DN switch drive did not reach full swing in the fast-and-hot crossing. Each flop output drives two sg13g2_inv_2 in series, the first giving upb or dnb and the second up or dn.

## Ports

| Port | Direction | Description |
|---|---|---|
| vddl | supply | 1.2 V logic supply |
| vss | supply | ground |
| ref | input | 100 MHz reference |
| fb | input | divided clock from the TSPC counter |
| up, upb | output | UP and its complement, high while ref leads |
| dn, dnb | output | DN and its complement, high while fb leads |

## Measured results

See the pump's user guide for the bench. The reset overlap is the width of the time in which up and dn are both above vddl / 2 when ref and fb arrive together, with the pump as load.

| Figure | tt | slow | fast |
|---|---|---|---|
| Reset overlap, up and dn both above vddl / 2 (ns) | 0.519 | 0.726 | 0.377 |
| up and dn pulse widths at coincidence (ps) | 520 / 520 | 728 / 728 | 378 / 378 |
| Worst static offset with the pump, 0.95 to 1.55 V (ps) | 8.7 | 12.9 | 5.3 |

The offset is the fb delay at which the detector and pump deliver no net charge (benches/pfd.py, run by hand at each corner, 7 units, loop filter held at the control voltage). In the crossings at 2.375 / 1.14 V the overlap was 0.489 ns with a worst offset of -20.0 ps (ff, 125 C) and 0.688 ns with +14.8 ps (ss, -40 C).
