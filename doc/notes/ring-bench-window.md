# Ring bench: measurement windows with too few edges

Cause: the band-0 decks at tt scheduled each window as 2.2 periods of a guessed lowest frequency and asked the shared frequency measurement for three rising edges. A window of 2.2 periods holds only two rising edges in most alignments, so both band-0 decks failed and ran again (about 70 s of CPU each).

Fix: the bench measures each window from its own rising zero crossings and needs only two (one whole period), since the ring is in steady state there. A window of 2.1 periods of the band's lowest expected frequency always holds two. A deck whose window still holds fewer is scheduled again for a 30% lower frequency.

Run: ring bench at tt, band decks ring_r0_b0 and ring_r1_b0.
