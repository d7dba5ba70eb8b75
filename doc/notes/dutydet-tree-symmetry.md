# Duty detector: the two mux lines must be identical

Cause: in the first cut the p line of codes 10 and 11 took the filtered vctrl straight into the second mux level, while the n line chose between the two window edges through a switch pair. The two lines then carried different junction capacitance. Any difference in how the lines take the comparator kick moves with the line, not with the comparator, so the swap turns it into an input error that chopping does not remove.

Fix: the p line now has its own switch pair at the first level, with both switches on the filtered vctrl, so every code sees the same switches and loads on both lines.

Run: found while reading the same hand deck at tt. The duty detector bench on the fixed netlist reports the residual offset at each corner.
