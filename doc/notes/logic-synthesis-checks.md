# Synthesis: Yosys's checks missed a latch and flagged false problems

Cause: read_slang turns an always_comb that does not assign every path into a combinational loop through a mux, not into a latch cell, and abc breaks that loop during mapping. A latch planted in a copy of the window monitor therefore gave no latch cell and a clean check after mapping. Separately, check -assert after mapping reported 73 undriven wires, because without the Liberty read as a library Yosys did not know the directions of the kit cells' pins.

Fix: the bench reads the Liberty with read_liberty -lib first, and runs check and a count of latch cells after proc and flatten, before synthesis, as well as check -assert and the Liberty's latch cells after mapping. The planted latch now shows as four problems before mapping, and the real logic as none.

Run: the logic bench's synthesis step on the logic and on a copy with the planted latch.
