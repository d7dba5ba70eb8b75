# Loop filter: the top bandwidth passed 6 MHz with the two-stage buffers

Cause: the two-stage output buffers load the ring less than the single-stage ones did, and the extracted ring runs about 1.5% faster at a given setting. At tt, N = 24 can then lock in band 0000 at 0.867 V, at the bottom of the window, where that band bends down to 1.03 GHz/V. With R1 at 3.5 kOhm the loop reached 6.05 MHz there, over the specification's 6 MHz, while every other case stayed between 3.0 and 4.2 MHz.

Fix: R1 is 3.3 kOhm. The loop equations put the top case at 5.58 MHz and its margin at 60.2 degrees, and the lowest case falls by about 6%.

Run: `signoff sim signoff/pll.toml model --corner C` at tt, slow and fast with each R1 (schematic of the blocks, extracted ring and replica).
