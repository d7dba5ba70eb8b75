# Model: the XSPICE detector placed its edges on time points

Cause: adc_bridge changes its output at the first time point after its input crosses the threshold. With 50 ps reference edges, a 50 ps divided clock edge and a 10 ps largest step, the behavioural loop's error scattered by about 1 ps from cycle to cycle, and after a reference step it settled 4 ps away from where the same loop without the step settled, because the pulses were cut at different time points. A 5 fF load on the divided clock did not make the time step follow its edge.

Fix: the reference has 1 ps edges, so its PWL breakpoints put a time point on every edge, and the divided clock has a 10 ps edge into 1 pF, whose truncation error makes the time step follow the edge. The errors themselves are read from the oscillator's phase and the reference's edge times, not from the digital events. The stepped and unstepped runs then agree to 0.02% of the step 190 cycles after the step.

Run: behaviour.simulate at tt, band 0011, 3.2 GHz, 300 ps step, by hand.
