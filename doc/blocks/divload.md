# Divider input copy (divload)

The tap buffers of ring stages 1 to 4 drive divload, so that they load their ring nodes as the tap buffer of stage 0 does with the real divider. divload is an exact copy of the divider's clock input: the two emitter followers with their 4-unit current sources, and the eight clock-pair transistors of both latches that the followers drive.

The copied clock-pair transistors have their collectors on vdda, and each copied pair has one tail unit instead of eight. Their load reaches the tap buffer only through the followers, whose current gain at 5 GHz is still several tens, so the difference is negligible. The copy draws 0.50 mA at tt, against 1.16 mA for a full divider.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vss | supply | ground |
| inp, inn | input | from a tap buffer, as div2 ckp ckn |
| vbn | input | tail gate voltage from the replica |

## Measured results

The block deck of the buffer bench (benches/buf.py) drives two tap buffers from one ring-like source at 3.2 GHz, one loaded by the divider chain and one by divload, with the replica as bias.

| Figure | tt | slow | fast |
|---|---|---|---|
| Tap buffer delay into div2 (ps) | 11.88 | 14.67 | 9.87 |
| Tap buffer delay into divload (ps) | 11.88 | 14.64 | 9.89 |
| divload vdda current (mA) | 0.495 | 0.423 | 0.579 |

The four copies add 2.0 mA (5 mW) at tt, which the architecture's power budget does not list.
