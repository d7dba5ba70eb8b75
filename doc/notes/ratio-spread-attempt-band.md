# Bandwidth spread over the ratios, attempt 2: the band for each ratio

Means: the band chosen among every band that holds each ratio, with the pump at 7 units.

Run: `make ratio-study` (model/ratio_study.py) on the fitted bands, pump and filter that the model bench saved in the clean-clone CI of ae63eaf (loop equations on schematic fits).

Result: best spread 0.8% at tt, 9.3% at slow and 0.6% at fast, against 5%.

Why it misses: at slow every band that holds 3.2 GHz is compressed, so no band choice meets 5% there.

The whole record, with the cause and the later figures on the extracted ring, is the design note on the model's bandwidth spread.
