# Loop settling run: vctrl falls after the release with UP and DN both off

Cause: not found yet. In the settling run (fitted oscillator, transistor replica, PFD, pump, filter and duty detector) the bench holds vctrl at the preset until 1 ns before the first reference edge, 250 ns after the start. Within 20 ns of the release vctrl falls from 1.30 V to 0.89 V at slow, about 115 uA drawn through R1, while the PFD's up and dn outputs are both low between their short pulses. The feedback falls behind, the loop slips a cycle and reacquires, and at 2.0 us the phase error is still decaying with the filter zero's 0.3 us time constant: hold error 67 ps and static error 51 ps at tt, 262 ps and 193 ps at slow, 19 ps and 15 ps at fast. The duty detector's vctrl tap was ruled out (see the note on the tap), because starting it charged left these figures unchanged within 0.5 ps. The pump's bias rails have settled by the release (250 ns against a 40 ns time constant). The pump bench, which holds vctrl with a source, cannot show a drain of this kind.

Fix: not made. The next step is a pump bench that releases vctrl onto the loop filter with UP and DN idle, at the settling run's operating point, and probes the pump's dump buffer, matching amplifier and switch gates.

Runs: loop bench settling runs at tt, slow and fast; a 320 ns copy of the slow settling run with up, dn, vcm and vbn saved (/work/runs/me/dbg, outside the project).
