# CML divide-by-2 (div2)

The divider halves a CML clock. Two instances in series take the ring's tap to a quarter of its frequency for the CML-to-CMOS converter and the TSPC counter. During the band search the ring runs anywhere in its range, so the first instance must toggle from 1.0 to 5.2 GHz and the second to 2.6 GHz at every corner (design review R3).

The block is a master-slave pair of npn13G2 CML latches. Each latch has a clock pair at the bottom, a track pair and a cross-coupled hold pair above it, 750 ohm rppd loads for 300 mV swing, and a tail of 8 units (0.4 mA). The master's data inputs take the slave's inverted output, so the output toggles once per clock cycle. Every pair transistor is two repeated instances.

The clock arrives at the CML high level (vdda), so two emitter followers of 4 units each shift it down one base-emitter voltage before it reaches the clock pairs. The clock pairs' emitters then sit at 0.88 V at tt and 0.63 V in the slow-and-cold crossing (2.375 V, -40 C), which leaves the tail units in saturation.

One netlist serves both positions. It draws 1.16 mA at tt, within the 1.2 mA budget of the second divider, and the same cell meets the first divider's frequency range, so the first position saves 0.84 mA against its 2.0 mA budget.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vss | supply | ground |
| ckp, ckn | input | clock, 300 to 400 mV swing, high level vdda |
| qp, qn | output | half-rate output, 300 mV swing, high level vdda |
| vbn | input | tail gate voltage from the replica |

## Measured results

The divider-chain bench (benches/divchain.py) runs tap buffer, two dividers and the converter into two kit inverters, biased by the replica. A ring-like CML source (1 mA steered into 400 ohm loads to vdda, 20 fF a node, 25% edges) drives the tap buffer. At each input frequency the bench counts the converter's rising edges over 24 input periods after 8 periods of settling, with a largest time step of a thirtieth of the input period and at most 10 ps. A point divides correctly when it finds exactly 6 edges and their mean spacing is 4 input periods within 0.1%. The bench prints fin_min_ok_ghz and fin_max_ok_ghz, the ends of the run of correct points that starts at the lowest one, and divchain_ok, which is 1 only when every point from 1.0 to 5.2 GHz divides correctly.

| Corner | Points (GHz) | fin_min_ok_ghz | fin_max_ok_ghz | divchain_ok | CPU (s) |
|---|---|---|---|---|---|
| tt | 1.0 1.8 2.6 3.4 4.3 5.2 6.0 | 1.0 | 6.0 | 1 | 70 |
| slow | same | 1.0 | 6.0 | 1 | 79 |
| fast | same | 1.0 | 6.0 | 1 | 87 |
| slow and cold (ss, wcs, -40 C, 2.375 / 1.14 V) | same | 1.0 | 6.0 | 1 | 95 |
| fast and hot (ff, bcs, 125 C, 2.375 / 1.14 V) | same | 1.0 | 6.0 | 1 | 84 |

The 6.0 GHz point lies outside the required range and shows margin. The worst deviation of the measured ratio from 4 was 0.004%, in the slow-and-cold crossing.

With the two dividers inside the buffer bench's block deck at 3.2 GHz input, each divider draws 1.16 mA at tt, 0.99 mA at slow and 1.36 mA at fast.

A divider whose master takes the slave's true output instead of its inverse does not toggle, and the bench then reports divchain_ok = 0 and exits non-zero (a hand run at tt with that change applied to a copy of the netlist).
