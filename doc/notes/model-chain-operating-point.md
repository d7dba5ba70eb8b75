# Model: the divider-chain deck failed its operating point once the counter was added

Cause: the deck of the tap buffer, both dividers, the converter and the TSPC counter stopped at its operating point with "timestep too small" on a replica transistor, after 15 CPU-seconds of gmin and source stepping. The same deck without the counter, and the counter bench on its own, both start. The converter's output settles near mid-rail in the operating point, where the dynamic counter has no well-defined state.

A nodeset of the clock and feedback nodes low was enough at tt, but at the fast corner the operating point failed in the same way, because the dividers' latches still balanced with both outputs equal.

Fix: the deck sets both dividers' outputs to one state as well (`.nodeset v(q1p)={vdd} v(q1n)={vdd-0.4} v(q2p)={vdd} v(q2n)={vdd-0.4} v(clock)=0 v(fb)=0`), with the replica nodes seeded from the replica's own operating point as in the ring bench. The operating point then converges through the transient start at both corners.

Run: fit.divider_delay at tt by hand, and the model bench at fast through signoff sim, whose first run stopped here.
