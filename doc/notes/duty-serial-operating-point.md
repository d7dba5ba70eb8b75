# Serial duty trim: no operating point with a buffer on the detector

The serial trim deck holds the duty detector with buffer 0 on its input 0, the buffer's selector load, kit inverters for the logic's outputs and the trim engine through d_cosim. Its first runs at tt with mismatch seed 1 stopped before the transient with "Transient op failed, timestep too small", reported at the buffer's input transistor xbuf.xq1a, after gmin and source stepping had failed. Every node of the last iteration was NaN, even the node behind the 100 ohm clock resistor.

Cause: the DC solution of this combination is fragile, and the cause inside the solver was not found. The detector alone with input 0 on resistors converged, and so did the buffer alone with the detector left out. The whole deck without mismatch converged with vbn at 1.5 V and failed with vbn at 1.5057 V (the replica's value for seed 1). Placing the kit inverters ahead of the buffer, replacing the selector by its input capacitors, starting the ring stand-in at zero difference, `rshunt=1e12`, and more gmin steps all failed in the same way. With the extracted replica in the deck as the buffer's bias, the deck failed even without mismatch.

Fix (a workaround): every trim deck finds its operating point by transient alone (`optran 0 0 0 1n 1u 0`: no plain iteration, no gmin or source stepping, 1 us at 1 ns steps). This converged at once, with and without mismatch, in about 10 CPU seconds. The buffer takes vbn from the replica's own operating point of the same seed through a source, so the replica is not in the trim decks. A nodeset of the whole deck's nominal solution also let the mismatch deck converge, but that needs a nominal deck that converges first, which failed for the 6 mV change of vbn above.

Runs: `benches/dutyserial.py --cost 30` through benches/handrun.py at tt, mismatch seed 1 (cells dutydet, buf, replica), and hand runs of its deck in op alone with each of the changes above.
