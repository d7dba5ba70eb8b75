# Pump: switch channel charge made the offset follow vctrl

Cause: with w=4u steering switches whose gates swung rail to rail, the switches entered triode at some control voltages, so the share of their channel charge that landed on vctrl changed with vctrl. The zero-charge skew moved from -21.6 ps at 0.95 V to +0.7 ps at 1.55 V (tt).

Fix: the switches are small (pmos w=1u, nmos w=0.5u, l=0.45u) and their gates swing between rails that keep them saturated at every control voltage: the pmos gates fall to vlow (about 0.12 vdda) and the nmos gates rise to vgate (about 0.68 vdda), both from the rppd chain that makes vcm. The common nodes then sit near 1.7 V and 0.5 V whatever vctrl is, and the offset is flat over the window.

Run: benches/pfd.py at tt, slow and fast.
