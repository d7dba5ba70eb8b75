# Replica layout: errors of the first drawings

These errors came up while the replica was drawn, and each has its fix in the layout script.

| Rule | Cause | Fix |
|---|---|---|
| pSD.b | npn13G2 cells 7.0 um apart left their pSD 0.3 um apart | the cells abut at 6.7 um, so their pSD merges |
| NBL.a | the deck builds nBuLay from NWell shrunk by 1 um, and an ntap near the NWell's edge left a notch between its own nBuLay and that one | the ntaps of the hv pmos wells stay 1 um inside the NWell, which was made 1 um taller |
| TGO.e | the ten pump reference units, 2.4 um apart, left their ThickGateOx 0.18 um apart | the units abut their ThickGateOx at 2.22 um |
| M1.b | gate contacts of the level shifters and of pa sat 0.14 um below the drain bars | the shifters moved up 0.25 um, and pa's diode link is as wide as its contact |
| V2.a | a capacitor's rail via stack landed on a vss tap's stack | each capacitor names the x of its rail strip |

Runs: `signoff run signoff/replica.toml --only drc` after each change.
