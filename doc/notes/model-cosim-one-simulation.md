# Model: a second Icarus d_cosim instance in the same ngspice run stops the run

Cause: the first deck of the model's cold start ran the logic in one d_cosim instance and a behavioural duty detector in a second one, each with its own vvp file. ngspice stopped at the start with "This VVP simulation has already run and can not be reused", because the Icarus library that d_cosim loads holds one simulation a process.

Fix: the logic and the detector model run in one Icarus simulation under one top module (`model/logic_detector_cosim.sv`), which wraps the unchanged `pll_logic_cosim` and drives its dec input from the detector model. Only the window comparisons of vctrl, which need the analog tap, come in from ngspice.

Run: `make coldstart`, the three cold-start runs.
