# Buffer: npn mismatch moves the null of the mean against the crossings

Cause: under the kit's mismatch the null of the mean of outp - outn lay 0.122% rms and up to 0.334% from 50% duty at tt (tracking bench by hand, seeds 1 to 10, two buffers a seed), where the nominal buffer gives 0.014%. Runs with one kind of mismatch at a time put most of it on the npn13G2 area mismatch, which the kit draws at 10% an instance: 0.12% rms with the HBT mismatch alone and 0.055% at most with the resistor mismatch alone. Turning off the mismatch of the first stage, of the output stage or of the selector copy in turn each lowered it, so it comes from all three, the selector copy included.

Fix: the output stage has one npn13G2 a side instead of two, which loads the first stage less. Its larger offset is trimmed out like any other duty error. Seeds 1 to 10 at tt now give 0.084% rms and 0.177% worst, and seeds 1 to 4 give 0.112% rms (0.193% worst) at slow and 0.066% rms (0.120% worst) at fast. Moving two units from the output stage to the first stage made it worse (0.143% rms with the HBT mismatch alone): every sample's error grew by about 1.2, the ratio of the output currents.

Run: the tracking bench through benches/handrun.py with --seed 1 to 10 at tt and 1 to 4 at slow and fast, and with headers that hold the mismatch of one device kind at a time (seeds 1, 4, 6 and 9).
