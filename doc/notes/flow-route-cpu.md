# Flow: the detailed router took the bench over its 10 CPU-minutes

Cause: at 40% utilisation with the cells abutted, the flow bench took 633 s of CPU in signoff sim against its 600 s budget, 496 s of it in the detailed router. Pin access alone took 49 s, once before global routing and again before detailed routing, and the router started from about 1,000 Metal2 spacing and short violations, which took four more iterations to clear. Spreading the cells to 30% alone did not help (615 s in one run), and the router's time moved by a minute from run to run at the same settings.

Fix: one site of padding beside each cell in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) with 30% utilisation and a placement density of 0.50. Pin access then takes 16 s each time and the router clears its violations one iteration sooner. The bench took 399 s of CPU (396 s in the flow, 277 s in the detailed router), every row still met, for 30% more die area (164909 against 127000 um²). HOLD_SLACK_MARGIN went from 0.1 to 0.15 ns in the same change; the worst derated hold slack at fast is now 0.1214 ns, against 0.0733 ns before.

Run: signoff sim signoff/pll.toml flow --out build/flow-sim at 40% and at 30% without padding, then with the padding; hand runs of the flow at 40% with one and two sites of padding (425 and 393 s summed over the flow's steps) and at 30% with one (350 s).
