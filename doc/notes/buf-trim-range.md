# Buffer: the first trim DAC reached only 40% of its range

Cause: the trim current was sized for a sinusoidal output, where 6% of duty needs about 57 mV of differential offset at 300 mV swing. The buffer's edges at 3.2 GHz are about twice as steep as that sine at the crossing, so the duty moves about half as much per millivolt. With the least significant device a tail unit drawn five times long (w=1u l=5u, about 8 uA), the full code moved the duty by only 2.36% each way, in steps of 0.14 to 0.20%.

Fix: the least significant device is a unit drawn twice as long (w=1u l=2u, about 20 uA, 8 mV on a load), with the other bits at w=2u, 4u and 8u. The full code now moves the duty by 5.8% each way at tt in steps of 0.33 to 0.44%.

Run: buffer bench (benches/buf.py) at tt with all 31 codes, before and after the change.
