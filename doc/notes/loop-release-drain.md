# Loop runs: vctrl falls after the release because C1 starts empty

Cause: the bench starts from zero on every node (uic) and sets the filter's C1 to the preset with `.ic v(xlf.zero)=...`. The kit's cap_cmim is a subcircuit with a 55 mOhm resistor in series with its capacitor, so the `.ic` sets the terminal but not the capacitor's internal node, and C1 starts at 0 V. While the bench holds vctrl at the preset, C1 charges through R1 (315 ns), and when the hold opens vctrl falls towards C1's voltage with the 14 ns time constant of R1 and C2. In the settling run at slow vctrl fell from 1.30 V to 0.89 V within 20 ns of the release while the pump delivered only its short pulses (a probe in series with the pump's vctrl pin read about 2 uA between pulses), the loop slipped three cycles and was still settling at 2.0 us: hold error 67 ps and static error 51 ps at tt, 262 ps and 193 ps at slow, 19 ps and 15 ps at fast. The duty detector's vctrl tap starts empty for the same reason and drew 3 to 5 uA.

Fix: the bench charges C1 and the detector's tap through switches from the preset source, which open with the others at the release, as it already does for vctrl, vcm and vbn. An earlier 0.5 us run with every block on transistors lost lock after its release in the same way.

Runs: loop bench settling runs at tt, slow and fast; a 320 ns copy of the slow settling run with 0 V probes in the pump's and the detector's vctrl pins (in a run folder outside the project).
