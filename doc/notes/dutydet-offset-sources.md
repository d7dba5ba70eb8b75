# Duty detector: the comparator's raw offset came from its input pair and latch

Cause: the trip points of the first detector, read with a slow offset staircase (3 mV steps held for five decisions, up and then down), were +16.5, -9, +18 and -6 mV at tt for mismatch seeds 1 to 4. With the kit's mismatch turned off in one device group at a time, the input pair accounted for +10.5, +7.5, +3 and -12 mV and the latch for +6, -16.5, +12 and +3 mV. The mux, the filters and the hold capacitors, the tail and reset devices, the select shifters and the output stage each moved the trip points by no more than the 3 mV step, and the clock shifter by 3 mV in one seed. Kickback through the mux and filter resistance therefore did not set the offset. At the buffer level (about 2.35 V) the input pair runs at a large overdrive and gives little gain before the latch regenerates, so the latch's own mismatch counts almost in full, and doubling every device could not help much. The search deck of the bench read these samples badly: its 12 mV first step left the filters lagging, and it ended on multiples of 6 mV or not at all.

Fix: a two-stage amplifier with resistive loads sits between the swap and the latch (see the detector guide). Its gain of 20 to 34 divides the latch and input pair's offset, and its first pair (30 um2 a device) now dominates. The mismatch look over seeds 1 to 8 at tt, slow and fast gives at most 4.0 mV, and with the amplifier's mismatch turned off the same search at tt gives at most 1.1 mV for seeds 4 to 8.

Run: `python3 benches/dutydet_mismatch.py --staircase --corners tt --seeds 1-4 --quiet GROUP` on the first netlist for the groups input, latch, tail and reset, mux, clock, passive, select and output (passive with `--netlist` on a copy of the first netlist), `make dutydet-mismatch` and `python3 benches/dutydet_mismatch.py --corners tt --seeds 4-8 --quiet preamp` on the new one.
