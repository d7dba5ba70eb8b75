# Ring decks: KLU stops the transient at the first step

Cause: with `.options klu` the ring deck with the replica stopped at 80 fs with "timestep too small" on an input transistor, after a singular-matrix warning on a pair emitter node. The default solver runs the same deck without trouble.

Fix: the ring bench uses the default solver. KLU was about 30% faster on the factor step, so the bench loses that.

Run: ring deck with the replica and equivalent loads at tt, band 0, vctrl 0.85 V.
