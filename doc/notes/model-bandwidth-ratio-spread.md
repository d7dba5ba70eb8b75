# Model: the bandwidth spreads by 6 to 21% over the ratios

Cause: a pump current that is the same at every ratio keeps the bandwidth the same only if each band's gain, at the
point where the ratio locks, is a fixed fraction of its frequency (design review R14). Two things break that. At the
slow corner (125 C, 2.375 V) the top bands compress: 3.2 GHz needs band 0111, whose gain at the lock point is
0.678 GHz/V or 0.212 of its frequency a volt, while 2.4 GHz sits in band 0010 at 0.601 GHz/V, 0.250 a volt. At every
corner the gain also falls along each band as vctrl rises, and the three ratios lock at different points of their
bands (1.20, 1.32 and 1.36 V at tt), which alone gives 6.0% at tt. Every bandwidth stays inside 1.5 to 6 MHz and every
phase margin above 60 degrees, so the specification's bandwidth and margin rows hold.

Figures from the clean-clone CI run of ae63eaf (model bench, schematic), bandwidths at N = 24, 28 and 32 in the bands
that the search keeps:

| Corner | Bandwidths (MHz) | Spread |
|---|---|---|
| tt | 3.388, 3.488, 3.290 | 6.0% |
| slow | 3.709, 3.391, 3.076 | 20.6% |
| fast | 3.013, 3.030, 3.049 | 1.2% |

## Attempts

Each attempt was run with `make ratio-study` (model/ratio_study.py) on the fitted bands, pump and filter that the
model bench saved in that CI run, so the figures come from the loop equations on schematic fits.

1. Pump units chosen for each ratio through the existing enables: best 9.1% at slow (the note on attempt 1, pump
   units for each ratio).
2. Band chosen among every band that holds each ratio: best 9.3% at slow (the note on attempt 2, the band for each
   ratio).
3. Half units set from the gain that the counter could measure: 6.3% at slow, 6.0% at tt (the note on attempt 3, half
   units from a counted gain).

Each of the three notes gives its means, run, figures at every corner and why it misses; signoff/pll.toml names
them as the row's records.

Fix: none found within the pump and the band search. A spread under 5% at every corner needs a tuning curve whose
gain is a fixed fraction of frequency along each band and up to the top band at slow, which is a change of the ring's
tuning. The ring is re-sized when it is drawn, and the row is left open (open items) until the whole specification
is built.

On the extracted ring, re-centred to the schematic's frequencies, the spread grew. In the clean-clone CI of cae5c1d the bands that the search keeps give 3.77, 3.24 and 2.85 MHz at 2.4, 2.8 and 3.2 GHz at slow (32.3%), and the spread is 7.3% at tt and 10.2% at fast (model, loop equations). At slow 3.2 GHz now locks in band 7 of the fast range, whose gain (0.63 GHz/V) is the compressed top of the tuning, while 2.4 GHz locks in 0010 (0.61 GHz/V at 2.4 GHz, a larger share of its frequency). No attempt was made on the extracted ring: the next means is still a change of the ring's tuning, which the re-sizing for temperature drift changes again.
