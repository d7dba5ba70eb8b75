# Jitter: the replica's amplifier noise on vbn frequency-modulates the ring

What failed: with vbn taken straight from the replica's amplifier output, the jitter budget gives the vbn bias
source 4.67 ps at tt, against 0.84 ps with the present filter, and the sum would be about 5.5 ps against the 5 ps
limit. The ring's devices give 2.8 ps of their own, so vbn decided the row.

Cause: vbn sets the tail current of every ring stage, and the ring's frequency moves by 0.66 GHz/V of vbn at the
3.2 GHz preset at tt (0.70 GHz/V at fast), measured by stepping vbn 10 mV either way in the budget's kick run. The
replica's amplifier output carries 157 nV/rtHz at 1 MHz. Noise on vbn acts on the oscillator like noise on vctrl,
and the loop removes it only below its bandwidth of about 3 MHz, so the noise between about 1 and 10 MHz reaches
the output almost whole.

Fix: vbn for the tails now comes through an RC filter of 100 kohm rppd and 10 pF cap_cmim (a 160 kHz corner) behind
the amplifier, outside the replica's own loop, so that loop's stability does not change. The loop bench's start did need
the amplifier's output held as well (see the note on the loop's start with the filtered vbn). vbn carries
27 nV/rtHz at 1 MHz at tt with the filter, and the vbn share falls to 0.84 ps (tt), 1.55 ps (slow) and 0.72 ps
(fast), with sums of 3.01, 4.35 and 2.96 ps. A larger filter would lower it further in proportion to its corner above the
loop's bandwidth, and a quieter amplifier would lower it at every frequency.

Runs: the model bench at tt (`benches/handrun.py --corner tt`, with the budget), and the same replica .noise deck
with the filter bypassed by a 1 ohm noiseless resistor, shaped with the tt run's loop and df/dvbn (schematic-level
noise estimate, not part of sign-off).
