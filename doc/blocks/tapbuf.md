# Tap buffer (tapbuf)

The tap buffer takes the phase of ring stage 0 to the first divider, so that the divider's input and its kickback stay off the ring node. Every ring stage has one, so that all ten ring nodes carry the same load. The tap buffers of stages 1 to 4 drive a copy of the divider's clock input (divload) instead of a divider.

It is an npn13G2 differential pair, two instances a side, with 1 kohm rppd loads and a tail of 8 units (0.4 mA), so its output swing is 400 mV with its high level at vdda, as the divider's emitter followers expect.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vss | supply | ground |
| inp, inn | input | ring phase, 400 mV swing, high level vdda |
| outp, outn | output | 400 mV swing, high level vdda, to div2 ckp ckn or divload inp inn |
| vbn | input | tail gate voltage from the replica |

## Measured results

The figures come from the block deck of the buffer bench (benches/buf.py) at 3.2 GHz, run by hand at each corner with the replica as bias. Two tap buffers share one ring-like source, one loaded by the divider chain and one by divload. The delay runs from the input zero crossing to the output zero crossing.

| Figure | tt | slow | fast |
|---|---|---|---|
| Delay into div2 (ps) | 11.88 | 14.67 | 9.87 |
| Delay into divload (ps) | 11.88 | 14.64 | 9.89 |
| Output swing, peak to peak on outp into div2 (mV) | 442 | 416 | 463 |
| vdda current (mA) | 0.402 | 0.345 | 0.470 |

The two loads give the same delay within 0.03 ps at every corner. The divider-chain bench shows the tap buffer driving the first divider correctly from 1.0 to 6.0 GHz at every corner (see the div2 guide).
