# Buffer: the two zero codes differed by 0.21% of duty at fast

Cause: the trim sinks hang on the emitter that the sign selects. At magnitude zero no current flows, but the sinks' drains and the on steering device still load that emitter with their capacitance, and the duty moved by about 0.1% towards one sign. The emitter is pulled up by its transistor and down only by its tail, which most likely makes such a load slow its two edges unequally. At the fast corner, code zero with t4 low read 50.26% and with t4 high 50.05%, and the step from 0 to +1 was 0.22% where its neighbours were 0.45%.

Fix: a dummy node with the drains of the four sinks (one device, w = 15 um, gate and source on vss) hangs on the other emitter through a second pair of steering devices with the opposite gate drives, so each emitter always sees one on steering device and one sink node. Both zero codes now give 50.149% at fast, and the buffer bench's zero_sign_diff_pct is within 0.003% at every corner.

Run: hand decks of the buffer at fast with codes -1, 0 (t4 low), 0 (t4 high) and +1, before and after, then the buffer bench at tt, slow and fast.
