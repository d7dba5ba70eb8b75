# Behavioural blocks

Each file here is a behavioural copy of one block of the PLL, with exactly the ports of the transistor block and the
subcircuit name `NAME_model`. The loop bench swaps any set of blocks for these copies (`benches/loop.py --model
ring,replica` or `--model all`), so you can close the loop before every block exists on transistors and then replace
the blocks one at a time. The models use B-sources, resistors and capacitors only. They contain no XSPICE gate, so no
hidden default delay enters the loop; every delay is a stated time constant.

Latches are continuous state variables x between -1 and +1: a node driven through R = tau / 1 pF towards a target. A
transparent latch targets tanh(g d) of its input d, an opaque one targets tanh(g x) of its own state, so it
regenerates (g = 3). The clock weight w = (1 + tanh((v_clock - v_threshold) / 50 mV)) / 2 blends the two targets, so
edges are placed by the simulator's own time step control rather than by an event queue.

| Model | What it models | Equations and parameters |
|---|---|---|
| ring_model | VCO of the preset band | phase in cycles, dphi/dt = f0 + Kvco (vctrl - vcm), f0 = 3.122 GHz and Kvco = 0.82 GHz/V (band 2 of the ring bench at tt), floor 0.5 GHz; opk = vdda - 0.2 + 0.2 tanh(2 cos 2pi(phi - k/10)), onk its complement, through 400 Ohm and 20 fF; band inputs are not used |
| replica_model | bias | vbn = 1.525 V (the replica at tt) through 1 kOhm; sinks 20 uA from iref as the transistor replica does |
| buf_model | output buffer | tail I = 0.3 V / 375 Ohm steered by tanh((inp - inn) / 80 mV) into 375 Ohm loads; 8 fF on each input; trims not modelled |
| tapbuf_model | tap buffer | as buf_model with 400 mV into 1 kOhm |
| divload_model | divider input copy | 10 fF on each input |
| div2_model | CML divide-by-2 | master tracks -slave while ckp < ckn, slave tracks master while ckp > ckn, tau = 8 ps; outputs vdda - 0.2 +- 0.2 x_slave through 400 Ohm |
| cml2cmos_model | converter | out = vddl (1 + tanh((inp - inn) / 50 mV)) / 2 through 500 Ohm and 20 fF |
| tspc_model | divide by 6, 7, 8 | synchronous 3-bit counter of master-slave latches (tau = 15 ps) that wraps after 5 (m1 m0 = 00) or 6 (01), or counts through 7 (10); out is the top bit, which rises once a count cycle |
| pfd_model | tri-state PFD | D = 1 flip-flops on ref and fb, tau = 10 ps; the reset is the AND of both outputs through three thresholded RC stages of 0.135 ns, which gives the 0.3 ns reset overlap measured on the model |
| cp_model | charge pump | I = 20 uA x (1 + u0 + 2 u1 + 4 u2) x (up - dn), each switch weighted by tanh((v - vb) / 100 mV), limited 0.3 V from either rail; hold ties vctrl to vcm through 1 kOhm; vcm = vdda / 2 through 2 kOhm; iref loaded with 20 kOhm |
| lf_model | loop filter | R1 3.5 kOhm in series with C1 90 pF, C2 4 pF shunt |
| dutydet_model | duty detector | 5 fF on each input; dec held low through 10 kOhm |

Each model also draws its budgeted supply current from vdda as a constant, so the power of a mixed run stays close to
the transistor figure.

The phase of ring_model has no DC path. It is held at zero through an operating point (time = 0) and released for
the transient; the loop bench starts with `uic`, where it simply starts at zero. Latch states start from `.ic`
values inside each model, so every divider starts at count zero.
