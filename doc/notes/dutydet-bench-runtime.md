# Duty detector bench: first version far over its time budget

Cause: the first deck ran three 2.4 GHz inputs for the whole run at a 5 ps maximum step. 600 ns took 9.5 CPU-minutes (146,000 time points).

Fix: each input runs as a clock only while it is selected and is held at its mean otherwise. It switches in the middle of a high phase, where the filter state equals its periodic mean, so it starts without a kick. The clocked part (the 48% and 52% duty steps) runs at 20 steps a period. The trip-point search runs on inputs held at their mean with a 100 ps maximum step (see the note on clock numerics). The bench now takes 161 to 172 CPU-seconds a corner on the shared machine.

Run: duty detector bench at tt, first deck and current version.
