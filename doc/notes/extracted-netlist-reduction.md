# Extracted ring: one device a finger doubled the cost of a time point

Cause: Magic extracts every finger of a multi-finger MOS as a device of its own, so the ring's 106 MOS devices (tails, band switches, steering pairs, range switches, inverters) came back as 279 single-finger devices. With the ring bench's loads, the free-running deck at tt took 39.0 s of CPU on Magic's netlist against 19.3 s on the schematic, and the ring bench's sweep decks took 120 to 330 s each instead of about 60 to 150 s.

Fix: the build merges the fingers that share gate, bulk, model, length and finger width and join the same two nets into one device with ng fingers and the summed diffusion areas and perimeters (`layout/reduce.py`), and signoff takes that netlist as the project's own extraction (`extracted` in both configurations). The same deck then took 22.8 to 27.4 s. Of Magic's 1855 capacitors on the ring, 1270 couple two signal nets by less than 0.1 fF (29.5 fF of the 1179 fF in all). Each of them is moved to vss at both of its ends, so every net keeps its capacitance and only that coupling is lost. A sweep deck of the ring bench (six points, 4371 time points at tt) then took 134 s against 166 s with every coupling kept and 143 s on the schematic, run side by side on a loaded machine, and its frequencies moved by +0.06 to +0.10%.

The merged ring runs 0.19% faster than Magic's netlist at tt, band 2, vctrl at vcm (3.1159 against 3.1101 GHz), because the kit's PSP model treats ng fingers of one device as one active area, where single-finger devices each see the stress of an isolated finger. Keeping pre_layout=0 on every merged device matters: without it the kit's model adds its pre-layout estimates again, and the ring ran 0.46% fast.

Run: hand runs of the free-running deck of `signoff sim signoff/ring.toml freerun --corner tt` on Magic's netlist, the merged netlist and the schematic, one at a time on a machine that other runs shared, so the CPU times are good to about 20%.
