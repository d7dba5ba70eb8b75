# Ring bench: operating point fails with the bandgap-like replica

Cause: after the replica's swing reference became a balanced pair of npn diodes, the operating point of the full ring deck failed at the fast corner for bands 5 and 6 ("trouble with xreplica.xq1" after gmin and source stepping), and at the slow corner for the latch deck at -40 C. A .nodeset of vbn and of the two diode nodes was not enough for bands 5 and 6.

Fix: the bench first solves the replica alone (with the pump's diode and a plain unit), at the corner and again at -40 C, and gives every node voltage of the replica to the sweep and latch decks as a .nodeset. With that seed the failing decks converge.

Run: operating points of the fast-corner band decks with the three kinds of .nodeset, then the ring bench at fast and slow.
