# Extracted replica: no operating point at -40 C from nothing

Cause: the ring bench's replica deck at -40 C (for the latch start) found no operating point on the extracted replica at tt, with a time step too small at the error amplifier's npn13G2 (ngspice's gmin and source stepping both failed). The same deck on the schematic replica converged at once. The reference also balances with its diodes off, and the extracted netlist's other order of devices and nodes led Newton away from the working point.

Fix: the cold replica deck starts from a .nodeset of the replica's own operating point at the corner's temperature, which the bench solves first. From there the extracted replica converges at -40 C to the schematic's figures (vbn 1.387 V at tt).

Run: the failed deck of `signoff sim signoff/pll.toml ring --corner tt` by hand, with and without the nodeset, and with the schematic replica in place of the extracted one.

# Extracted replica: no hot operating point for some mismatch seeds

Cause: at slow with mismatch, the first operating point of the ring decks (the ring with its loads in its running start state) failed for one seed in ten at the error amplifier's npn13G2, after 260 to 380 s of gmin and source stepping. The deck took its .nodeset from the replica's own operating-point deck, but ngspice draws each instance's mismatch in the order of the netlist, and the ring decks placed the four kit inverters that drive the codes ahead of the replica. The replica of the ring deck was therefore another sample than the one that gave the nodeset, 20 to 40 mV away in vbn, and the hot VBIC devices did not converge from there. A 1 Tohm shunt on every node or 0.1 nS of gmin each mended one failing seed and broke another.

Fix: every ring deck places the replica and the ring's loads ahead of the code drivers, as the replica's own deck does. The replica then draws the same values in every deck of a run, the nodeset is its exact solution, and the failing seed converged by plain Newton in 5 s to the replica deck's vbn (1.735525 V). Every deck of a bench run now also holds the same replica, as one sample should.

Run: the failing start deck of `make spacing-slow` (seed 4) by hand, with the inverters moved below the replica.
