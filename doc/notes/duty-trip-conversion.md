# Duty bench: the trip point's conversion to duty misses the trim's DC shift

The serial trim of buffer 0 through the detector on transistors (`make duty-serial`, tt, mismatch seed 1) stored 0, one step from the -1 that the duty bench's parallel search gives on a code sweep of the same deck. Its two searches, however, ended on +1 and -3, where the parallel search ended on +5 and -8.

Cause: the comparator decided as its measured trip points (+16.43 and -16.93 mV) predict, but the filtered difference at detector input 0 moved about 7.3 mV a trim step (3.09 mV at code 0, 61.66 mV at +8), where the duty bench's conversion, 2 x swing x (D - 0.5), gives about 2.6 mV a step at 280 mV of swing. The trim current is drawn from one output, so it also lowers that output's DC level (about 8 mV a step on a load), and the detector's low-pass averages the shift together with the duty. The parallel search converts each trip point to duty through the swing alone, so each of its searches moves 4 to 5 steps too far, and only the mean of the two brings it back within a step.

Fix: the duty bench and the parallel search of `make duty-serial` no longer convert a trip point at all. Each decision compares the mean of outp - outn over whole periods, the level that the detector's filter settles to, with the trip point of its swap state, both in mV, as the comparator does. At tt with seed 1 the bench's searches of buffer 0 then end on +2 and -3, against +1 and -3 in the serial trim (whose deck has a ring stand-in and no extracted cells), and the one-code step of the mean is 6.7 to 7.7 mV over the ten buffers. `make duty-serial` now fails when either search or the stored code lies more than one step from the parallel search's. It has not been run since.

Runs: `make duty-serial` at revision 3e270ab (see the duty trim bench guide, section Serial trim on transistors), and `make duty-filters` (tt, seed 1) for the fix.
