# Extracted ring: 17% slower than the schematic until its capacitors were re-sized

Cause: the drawn ring adds about 43 fF of wiring on every node (half of it to the vdda shields around each node's track) where the schematic had an 8 fF estimate. At tt, b3 = 0, band 2 and vctrl = vcm, the extracted ring ran at 2.579 GHz against 3.111 GHz on the schematic, 0.83 of it, so the bands would have moved down by a sixth against the range that the corners need.

Fix: the fixed capacitor on each node (cap_cmim to vdda) shrinks from 6.2 to 4.5 um a side, about 58 to 31 fF, which brings the high range back to the schematic's frequency. The range's own wiring lowered the ratio of the two ranges from 1.453 to 1.424, so the range capacitor grows from 6.9 to 7.1 um a side (about 72 to 77 fF). The fixed capacitor's TopMetal1 strap now reaches into the middle of its plate, because the PCell insets a smaller capacitor's top plate and the first strap, which ended at the cell's edge, left the plate open at 4.2 um.

| Extracted ring, tt, band 2, vctrl at vcm | Fixed, range capacitor (um) | b3 = 0 (GHz) | b3 = 1 (GHz) |
|---|---|---|---|
| as first drawn | 6.2, 6.9 | 2.579 | |
| fixed re-sized | 4.5, 6.9 | 3.115 | 2.187 |
| both re-sized | 4.5, 7.1 | 3.110 | 2.145 |
| schematic with the 8 fF estimate | 6.2, 6.9 | 3.111 | 2.141 |

Run: `signoff sim signoff/ring.toml freerun --corner tt` on Magic's extracted netlist, with the bench's range bit changed by hand for the b3 = 1 column.
