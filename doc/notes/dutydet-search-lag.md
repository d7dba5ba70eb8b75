# Duty detector bench: the trip search rang after the amplifier was added

Cause: the amplifier's first pair hangs on the compare nodes behind the mux, and its gate (about 0.3 pF a side with 30 um2 devices, judged from the step response) was added to what each 40 kOhm filter resistor charges. With the 0.43 pF filter capacitors, a 1 mV step at the source reached the compare nodes to 63% in 31 ns and to 90% in 62 ns at tt, against 18 ns (63%) at the filter node of the first detector. A search step of three reference cycles then left the comparator deciding on an offset that lagged by more than one step. The searches dithered over more than five steps, and the bench's search ("did not settle") failed at tt and slow without mismatch, and for seed 1 at tt with the duty bench's own eight steps and six repeats.

Fix: the filter capacitors are 8u x 8u (0.1 pF, 0.13 pF with the wire estimate), so that the filter resistor charges 0.4 to 0.45 pF in all and the compare nodes reach 63% in 20 ns and 90% in 42 ns. The mux resistance and the amplifier's gate form a second RC section, which keeps the ripple at the sampling instants at 0.002 to 0.012% of duty. The bench's search takes the duty bench's eight steps and six repeats (the search deck's defaults), because with four repeats three of eight samples at slow still ended on five moves one way. With both changes all 24 samples of the mismatch look settle.

Run: hand deck at tt with a 1 mV offset step on input 2 (filter capacitors of 16u, 11u and 8u, first pair of 20 and 30 um), the search deck with `--repeats 4` and 6 through benches/dutydet_mismatch.py at tt and slow, and `make dutydet-mismatch`.
