# Model pump deck: no operating point at one vctrl

Cause: the loop bench's model measures the pump's charge at the preset vctrl with the PFD and pump bench's deck, which starts its operating point from gmin stepping (noopiter) at a tight reltol. With the load-tap buffer the preset at tt moved to 1.2912 V, and there dynamic gmin stepping, true gmin stepping and source stepping all failed, with every PFD node at NaN. The same deck solved at once at 1.2900 V, and at 1.2912 V with KLU or with the default reltol.

Fix: when a run of that deck fails in its operating point, it is solved again with KLU, and the log says so. Every other run keeps the default solver, so the PFD and pump bench's figures do not move.

Run: hand runs of the failed deck (model_pump_1291 of `signoff sim signoff/pll.toml loop --corner tt`) at 1.2912 V with the default solver, with KLU and with the default reltol, and at 1.2900 V.
