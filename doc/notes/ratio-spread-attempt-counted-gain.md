# Bandwidth spread over the ratios, attempt 3: half units from a counted gain

Means: half pump units (10 uA steps), set from the gain that the counter could measure in the searched band, with vctrl held at vcm and then 0.2 V above.

Run: `make ratio-study` (model/ratio_study.py) on the fitted bands, pump and filter that the model bench saved in the clean-clone CI of ae63eaf (loop equations on schematic fits).

Result: spread 6.0% at tt, 6.3% at slow and 1.2% at fast, against 5%.

Why it misses: the count sees the gain near vcm, not at the lock point, so the 6% that the lock points give at tt stays. On the extracted ring the spread is 7.3% (tt), 32.3% (slow) and 10.2% (fast) in the clean-clone CI of cae5c1d, and the next means is a change of the ring's tuning.

The whole record, with the cause and the later figures on the extracted ring, is the design note on the model's bandwidth spread.
