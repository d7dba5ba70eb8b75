# Model: analysis("static") did not hold the oscillator's phase at the operating point

Cause: the phase of the Verilog-A oscillator has no DC equation. With `if (analysis("static"))` selecting a plain conductance to the start value, the OpenVAF-compiled model still gave a singular matrix on the phase node in the operating point, and the transient started from 0 after gmin and source stepping had failed.

Fix: the model selects the conductance while `$abstime` is 0 and the frequency integral afterwards. The test deck shows the phase starting at its start value and the fitted frequency within 0.01%.

Run: a one-node test module in ngspice, then tests/test_oscillator_model.py.
