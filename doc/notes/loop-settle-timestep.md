# Loop settling run: the time step and tolerance that keep the phase

Cause: with the step free to grow between edges, the settling run's phase error depends on the largest step and on the relative tolerance. Over the first 30 reference cycles at tt, against a run at 40 ps steps and reltol 1e-4, a 1 ns limit moved the error by 19 ps and the default reltol of 1e-3 by 24 ps. A millivolt on vctrl is about 0.8 MHz of oscillator frequency, or 2.5 ps of phase a reference cycle, and the default tolerance allows about a millivolt on the filter's charge.

Fix: the run limits the step to 0.2 ns and sets reltol 2e-4. Its error then stays within 0.9 ps of the 40 ps run, and it takes about half the time points (6630 against 13017 over 300 ns). KLU gave no gain, because the device models take the time.

Runs: settling decks at tt by hand, 300 ns each, at 40 ps and 0.2 ns steps and reltol 1e-4, 2e-4, 3e-4 and 1e-3.
