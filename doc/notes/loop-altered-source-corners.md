# Loop runs: an altered pulse source loses its time points

Cause: the loop bench steers its runs through ngspice's pauses. A first version placed the reference by altering a parked pulse source once the first feedback edge was found. The corners of an altered source are not breakpoints, so with steps of up to 0.2 ns the simulator stepped across the 50 ps reference edge, and the phase error read 5 to 20 ps off in the cycles after each such edge.

Fix: the settling run places its reference in the netlist, from the feedback period of its fitted oscillator, with a second source 300 ps later for the step, and a bench switch-over that the run alters while both are low. Only the ten-cycle run on transistors arms its reference by altering the source, because its step is limited to 6.25 ps.

Runs: settling runs at tt by hand, interactive and in batch, compared edge by edge.
