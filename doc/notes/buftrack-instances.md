# Tracking bench: neighbouring codes on separate buffers under mismatch

Cause: the first tracking bench put five buffers at neighbouring codes into one deck for each source. Under mismatch each instance has its own offset, so the mean of outp - outn no longer rose from code to code (seeds 2 and 3 at tt stopped with "the mean does not rise"), and where it did rise the null mixed five buffers.

Fix: every deck holds one buffer for each source, in the same order, so that each instance draws the same mismatch in every deck, and the bench reads one code of each buffer a deck until neighbouring codes bracket the null. Two decks are enough without mismatch, and the bench takes 10 to 13 CPU-seconds a corner instead of 26.

Run: the tracking bench by hand at tt with seeds 1 to 10 and without mismatch.
