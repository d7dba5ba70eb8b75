# Duty bench: a code run's read window missed a whole period

Cause: each code run reads one whole period of every buffer from the first crossing after four ring periods, and the window had been cut to 1.55 periods on the reasoning that the first crossing comes within half a period. It comes within the longer of the high and low times. With the two-stage buffer the untrimmed duty at slow reaches 46% (mismatch seed 2), and the first trial code moves it by about 5%, so one buffer's first crossing came 175 ps after the window's start and its period ended 3.6 ps past the window.

Fix: the window is 1.65 periods again, enough for a duty between 40% and 60% at the bench's 2% period tolerance.

Run: `signoff sim signoff/pll.toml duty --corner slow -j 2` (sample 2 stopped at its second code run).
