# Loop preset: the quadratic fit missed the ring by 0.16%

Cause: the loop bench solved a quadratic through the window ends and centre (0.4 V apart) for 3.2 GHz. At tt that gave
1.362 V in band 2 of range 0, where the ring bench's own deck read 3.2053 GHz, 0.16% fast. The whole deck held at the
same vctrl ran at 3.2112 GHz, so the row loop_fit read 0.35% against its 0.3%. A 30 ns ring run showed no drift of
the ring's frequency after the operating point (under 0.01%), and the duty detector's input filters on the buffer
outputs moved it by 0.004%, so neither explains the rest. The whole deck still runs about 0.18% faster than the ring
bench's deck at the same vctrl at tt.

Fix: the bench reads the ring at the solved vctrl and moves vctrl by the fitted gain until the ring runs within 0.05%
of 3.2 GHz, in at most three readings of about 40 CPU-seconds each.

Run: loop bench at tt (loop_fit 0.349%), ring decks at 1.362 V in band 2 and at 1.2202 V in band 3 for 30 ns with and
without the detector's filters, all at tt.
