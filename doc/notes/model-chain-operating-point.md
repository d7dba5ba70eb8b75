# Model: the divider-chain deck failed its operating point once the counter was added

Cause: the deck of the tap buffer, both dividers, the converter and the TSPC counter stopped at its operating point with "timestep too small" on a replica transistor, after 15 CPU-seconds of gmin and source stepping. The same deck without the counter, and the counter bench on its own, both start. The converter's output settles near mid-rail in the operating point, where the dynamic counter has no well-defined state.

Fix: the deck sets `.nodeset v(clock)=0 v(fb)=0`, with the replica nodes seeded from the replica's own operating point as in the ring bench.

Run: fit.divider_delay at tt, 3.2 GHz, by hand.
