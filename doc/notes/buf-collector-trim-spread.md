# Buffer: a trim at the first stage's outputs spread its step over the corners

Cause: a trim current drawn from a collector load moves that output by a fixed number of millivolts, because the current and the load both follow the replica. The duty then moves by that offset over the slope of the first stage's output edge, and that slope follows the stage's gain and bandwidth. With the first stage as it was (420 ohm between the emitters, two instances a side), its gain at balance was 2.05 at slow, 2.42 at tt and 2.73 at fast, because the emitter resistor's drop of 63 mV was no larger than the transistors' 2 kT/q, and its bandwidth was 6.6, 7.5 and 8.6 GHz. The stage also reached the trim's largest offset, 135 mV, well up its curved edge. In the buffer bench with a 375 ohm tap the steps ran from 0.41% at fast to 0.85% at slow, and at each corner the step at code 15 was 1.3 times the step near zero. No single tap fitted 0.35 to 0.70% at every corner.

Fix: the emitter resistor is 1.5 kohm, so the drop of 225 mV sets the gain and the stage stays near linear through the crossing. The gain at balance is then 0.98, 1.06 and 1.12 at slow, tt and fast (bandwidth 7.3, 8.3 and 9.4 GHz), and the steps in the buffer bench are 0.43 to 0.44% at fast, 0.48 to 0.49% at tt and 0.55 to 0.58% at slow, with no more than 5% between the smallest and largest step at a corner. The larger resistor lets the emitters follow the ring node more closely, which lightens the ring's load. With two instances a side the ring-load check ran at 301.2 ps at tt, 4.3% faster than with 420 ohm, and would have put the free-running ring about 6% above 3.119 GHz. The first stage has three instances a side, which holds the period at 315.9 ps and the free-running ring at 3.163 GHz, and also lowers its offset under mismatch.

A trim that keeps the offset at the emitters was tried and dropped: it pulled the current from one emitter and pushed the same current into the other through an sg13_hv_pmos mirror, so that the pair's current stayed fixed. At 180 uA a 20 um mirror device needed 1.43 V from gate to source and a 4 um steering device dropped 0.5 V, so the push fell 43 uA short at code 15. Devices large enough would have hung some 50 fF more on each emitter, an estimate from their drain areas.

Runs: the buffer bench at tt, slow and fast with the 420 ohm stage and a 375 ohm tap, short sweeps of seven codes at slow and fast with emitter resistors of 0, 420, 800, 1000 and 1500 ohm and two or three instances a side, an AC deck of the first stage's gain and bandwidth at balance, the ring-load check at code zero for each candidate, and a DC deck of the pmos push at tt, slow and fast.
