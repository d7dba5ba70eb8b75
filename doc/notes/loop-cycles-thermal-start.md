# Loop bench: the ten cycles started before the ring's devices had warmed

Cause: the whole transistor deck starts from zero, so every npn13G2 starts at ambient and warms through its self-heating. Held at the preset vctrl and vbn, the ring at tt ran at 3.1999 GHz from 11 to 14 ns and at 3.1991 GHz from 26 ns on, while a device of ring stage 0 rose from 0.92 K to 1.36 K above ambient. The first pump pulse moves vctrl by about 0.4 mV, which corrects about 1 to 2 ps in the first reference cycle, and the drift of 0.025% adds 2.5 ps a cycle the other way. With the load-tap buffer the loop's fit put the preset within 0.004% of 3.2 GHz, so the first error grew from 300.2 to 301.1 ps before the correction showed, and correction_ok read 0 although the error fell to 74.7 ps by the tenth cycle. The earlier buffer's deck passed only because its ring ran 0.18% above the fit and that offset did the work of the first cycle.

Fix: the deck holds the preset until the first feedback edge after 30 ns instead of 12 ns, and reads the held frequency over the 6 ns before the release. The hold adds about 18 ns, some 80 CPU-seconds a corner.

Run: `signoff sim signoff/pll.toml loop --corner tt` (ten cycles with a 12 ns hold), and a hand run of its cycles deck held for 40 ns that saved vbn, the buffer's sign and tap levels and two devices' thermal nodes.
