# Bandwidth spread over the ratios, attempt 1: pump units for each ratio

Means: the pump's units chosen for each ratio through the existing enables, whole units 1 to 8, taking the best of every choice that keeps the bandwidth inside 1.5 to 6 MHz.

Run: `make ratio-study` (model/ratio_study.py) on the fitted bands, pump and filter that the model bench saved in the clean-clone CI of ae63eaf (loop equations on schematic fits).

Result: best spread 5.0% at tt (4 units each), 9.1% at slow (6, 6 and 7 units) and 1.0% at fast, against 5%.

Why it misses: a unit is 14% of the current, too coarse to undo the 20% gain step of the compressed top bands at slow, so no table of whole units meets 5% there, even one chosen for the corner.

The whole record, with the cause and the later figures on the extracted ring, is the design note on the model's bandwidth spread.
