# Duty detector bench: the first decision after a swap kept the old answer

Cause: with the amplifier's input capacitance (about 0.3 pF a side) on the compare nodes and a smaller capacitance at each filter node, a swap or a select change shares charge between them, and the compare nodes then recover through the 40 kOhm filter resistors. The duty-step deck read a swapped input one decision after the swap, 5 ns after it, and dec still gave the old state (with 11u x 11u filter capacitors). The 52% input, read six decisions after its selection, was also 1 mV short of its settled level, which made the measured gain 4% low.

Fix: the deck waits two decisions after a swap and eight after the 52% input is selected. The 48% and 52% levels at the compare nodes then agree within 0.1 mV (-11.75 and +11.80 mV at tt). The logic's rule of 16 reference cycles after a change of select, swap or trim code is unchanged, since the step response reaches 90% in about 42 ns.

Run: duty detector bench at tt through signoff sim, before and after the change.
