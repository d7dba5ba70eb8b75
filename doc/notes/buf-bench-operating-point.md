# Buffer bench: the 32-buffer trim deck found no operating point at fast

Cause: with one buffer at each of the 31 codes and one more at code zero, the trim deck's operating point at the fast corner gave up with "trouble with xreplica.x61" after gmin and source stepping. The same deck with nine buffers converged.

Fix: the trim deck and the tracking bench's decks start from the replica's own operating point as a .nodeset (ring.seed), as the ring bench does.

Run: the buffer bench at fast before and after.
