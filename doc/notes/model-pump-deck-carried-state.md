# Model: the pump deck unpacked the PFD bench's runs as two values

Cause: the PFD bench's `run_cycles` now returns the cycles, the waveform and the state of the carried nets, so that
its edge runs can start from a settled pump. The model's pump deck (`pump_charge` in model/fit.py) still took two
values, and the loop bench at slow stopped with "too many values to unpack" in its model part, after its settling run
and ten cycles had passed. The model bench would have failed in the same way.

Fix: the pump deck takes the third value and ignores it, because it carries no nets.

Run: the loop bench at slow by hand (`signoff sim signoff/pll.toml loop --corner slow`), which found it.
