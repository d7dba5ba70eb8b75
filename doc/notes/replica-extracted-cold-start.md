# Extracted replica: no operating point at -40 C from nothing

Cause: the ring bench's replica deck at -40 C (for the latch start) found no operating point on the extracted replica at tt, with a time step too small at the error amplifier's npn13G2 (ngspice's gmin and source stepping both failed). The same deck on the schematic replica converged at once. The reference also balances with its diodes off, and the extracted netlist's other order of devices and nodes led Newton away from the working point.

Fix: the cold replica deck starts from a .nodeset of the replica's own operating point at the corner's temperature, which the bench solves first. From there the extracted replica converges at -40 C to the schematic's figures (vbn 1.387 V at tt).

Run: the failed deck of `signoff sim signoff/pll.toml ring --corner tt` by hand, with and without the nodeset, and with the schematic replica in place of the extracted one.
