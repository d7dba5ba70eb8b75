# Replica: bent rppd with 0.4 um between stripes

Cause: the long rppd of the replica (up to 480 um) are drawn bent by the kit's PCell. With ps = 0.4 um the PCell left the EXTBlock of its two heads 0.04 um apart (EXTB.b) for one bend, and for three bends its code stopped on an undefined name while filling the pSD notch, so KLayout drew a broken device and went on. An even number of bends also puts the heads at opposite ends.

Fix: every bent rppd has an odd b and ps = 0.7 um, which keeps both heads at one end and their pSD and EXTBlock 0.34 um apart. The extraction reports the PCell's l, b and ps, so the schematic carries the same values: l is one stripe, chosen so that the model's length, (b+1) l plus 1.79 um a bend at w = 1 um (1.25 um at 0.5 um), stays within 0.01% of the straight resistor's.

Runs: DRC of single rppd cells through `signoff run --only drc,lvs,pex`, then of the whole replica.
