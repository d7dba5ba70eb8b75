# Model: the divider-chain deck with the counter failed its operating point

Cause: one deck of the replica, tap buffer, both dividers, converter and TSPC counter stopped at its operating point with "timestep too small" on a replica transistor. The first Newton iteration already gave NaN on every node, starting at the thermal node of that transistor, and gmin and source stepping could not recover. A nodeset of the clock and feedback nodes low let it start at tt but not at fast; a nodeset of both dividers' outputs as well let it start at fast but not at tt. The same deck without the counter started at every corner, and so does the counter bench, which has no replica.

Fix: the counter runs in a deck of its own, clocked through 200 Ohm by a pulse with the 10 to 90% edges that the converter shows in the first deck. The first deck loads the converter with a copy of the counter's clock input (its two inverters) and the top level's wire estimates. Should its operating point still fail, it is run once more with the dividers' outputs set to one state by a nodeset. The chain delay at 3.2 GHz is 556 ps at tt, 765 ps at slow and 416 ps at fast, of which the counter takes 267, 377 and 197 ps.

Run: fit.divider_delay at tt, slow and fast by hand, after the model bench at fast and then at tt had stopped in the single deck.
