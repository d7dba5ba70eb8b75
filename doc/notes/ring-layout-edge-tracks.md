# Ring layout: the nodes at the edges of the track band saw a supply

Cause: the first layout ran the ten node tracks side by side in phase order, 0.8 um apart, with a vdda shield at each edge of the band. Every inner track had two neighbours 36 degrees away, whose coupling (14.2 fF each) is mostly in phase with the node and whose quadrature parts cancel. op0 and on4 had one such neighbour and the shield instead. The extraction gave every node the same total (47.9 fF, spread 0.34%), but op0 and on4 carried about 11 fF more effective load than the others and an uncancelled quadrature coupling, which would have skewed the phase spacing at those two nodes.

Fix: every track now lies between two vdda shields, at a pitch of 1.0 um, so no track has another node's track beside it. The primary and secondary input spines of a half, which run side by side across the band, moved from 0.6 to 1.4 um apart. Each node now couples about 1.5 fF to each of its two neighbours in phase through those spines, and 42.6 to 42.9 fF in all.

Run: `signoff extract signoff/ring.toml ring`, Cw entries summed for each ring node, before and after.
