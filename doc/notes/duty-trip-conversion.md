# Duty bench: the trip point's conversion to duty misses the trim's DC shift

The serial trim of buffer 0 through the detector on transistors (`make duty-serial`, tt, mismatch seed 1) stored 0, one step from the -1 that the duty bench's parallel search gives on a code sweep of the same deck. Its two searches, however, ended on +1 and -3, where the parallel search ended on +5 and -8.

Cause: the comparator decided as its measured trip points (+16.43 and -16.93 mV) predict, but the filtered difference at detector input 0 moved about 7.3 mV a trim step (3.09 mV at code 0, 61.66 mV at +8), where the duty bench's conversion, 2 x swing x (D - 0.5), gives about 2.6 mV a step at 280 mV of swing. The trim current is drawn from one output, so it also lowers that output's DC level (about 8 mV a step on a load), and the detector's low-pass averages the shift together with the duty. The parallel search converts each trip point to duty through the swing alone, so each of its searches moves 4 to 5 steps too far, and only the mean of the two brings it back within a step.

Fix: none yet. The duty bench's conversion should take the detector's own gain per trim step, for example the filtered difference read at two codes of the same sample, before its searches can stand for the serial trim code by code.

Run: `make duty-serial` at revision 3e270ab (see the duty trim bench guide, section Serial trim on transistors).
