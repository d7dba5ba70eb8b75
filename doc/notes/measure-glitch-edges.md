# Measurements: a glitch in the low phase passed the duty check

Cause: the duty measurement checked only that each period between two rising crossings held one falling crossing. A short high glitch inside the low phase adds a rise and a fall, so every period still holds one fall, and the duty came out wrong without an error.

Fix: frequency, duty, phase spacing, phase error and spur now reject edge lists whose intervals stray more than 25% from the mean period, which catches both glitches and missing edges.

Run: the duty test with a 50 ps high pulse at 4.7 ns in a 50% clock at 1 GHz read 50.56% before the fix and raises MeasurementError after it.
