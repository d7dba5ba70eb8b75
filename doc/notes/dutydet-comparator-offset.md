# Duty detector: large raw comparator offset under mismatch

Cause: at the buffer level (about 2.3 V) the comparator's input pair runs at a large overdrive and gives little gain before the latch regenerates, so the mismatch of the devices behind the pair counts almost in full. With the first latch (w=2u l=0.45u) and a strong tail (w=4u l=0.45u), two mismatch samples at tt gave trip points out to 30 mV (5% of duty), and in one swap state of each sample the search did not settle. That is more than the buffer trim range at fast (4.2%).

Fix: the latch devices are w=4u l=1u and the tail is w=2u l=1u. The same two samples now give raw offsets of 17 and 13 mV (2.9% and 2.2% of duty), and the mean of the two swap states leaves at most 0.3 mV. A weaker tail (w=1u l=2u) gave 12 and 6 mV but failed the window inputs (see the note on the weak tail). Doubling every comparator device (pair, latch and tail) gave 18 and 12 mV, no better, so it was not kept. The raw offset still takes up to about 3% of the trim range, which the logic's two searches must allow for.

Run: trip-point search of the duty detector bench at tt with the kit's MOS and resistor mismatch libraries, seeds 1 and 2, for each comparator variant.
