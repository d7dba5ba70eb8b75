# Buffer: a long trim sink does not track the tail unit

Cause: once the trim acts as an input offset I x R / 2, its step in millivolts follows the ratio of the least significant sink's current to the tail unit's, because the replica fixes the unit current times an rppd resistance. The first least significant sink was a unit drawn twice as long (w = 1 um, l = 2 um). In a DC run at a 1.4 V drain with its switch it carried 0.375 of a unit at fast, 0.431 at tt and 0.465 at slow, so the duty step was 0.41% at fast against 0.49% at tt.

Fix: every bit is two tail units in series (l = 1 um each, one finger a micrometre), which carried 0.481, 0.486 and 0.491 of a unit at fast, tt and slow in the same run, and the switches scale with their bits. The emitter resistor became 420 ohm to keep about 5 mV a step. The buffer bench's steps are now 0.42 to 0.49% at every corner.

Run: a DC deck of a unit, a long sink and a series pair, each on its switch, with the replica at tt, slow and fast, then the buffer bench at the three corners.
