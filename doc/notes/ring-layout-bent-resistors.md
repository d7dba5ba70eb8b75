# Ring layout: a bent resistor drawn to its straight length simulated 25% low

Cause: the 3 kohm steering resistor (rppd w=1u l=11u) was first drawn in four legs of 1.025 um, which LVS matched to the straight schematic device, because Magic counts each bend as 2 w + ps of length. The extracted netlist keeps the PCell's l, b and ps, and the kit's rppd model counts a bend as about 1.08 w + ps, so the extracted resistor had 8.3 um of length instead of 11 um.

Fix: the schematic gives each bent resistor in the PCell's own terms (l of one leg, b bends, ps spacing), sized so that the model's length equals the straight device's: xrc w=1u l=0.68u b=5 ps=0.3u (11.0 um) and the plate resistors w=0.5u l=18.825u b=1 ps=0.3u (38.5 um). The schematic and the extracted ring now simulate the same resistors, and LVS still matches.

Run: a test cell of bent rppd PCells through `signoff run --only lvs` and `signoff extract`, and the model's length formula in the kit's resistors_mod.lib.
