# Pump: sg13_hv input pairs had no headroom in the control window

Cause: the first dump-node buffer and matching amplifier used sg13_hv_nmos input pairs. The kit's sg13_hv_nmos needs about 0.92 V of gate drive for 20 uA at w=8u l=2u (27 C), and a w=2u l=1u device carries only 1.4 uA at 0.7 V, so with vctrl at 0.95 V the shared source sat at 0.145 V, the tails were in triode and the bias branch drew several times its current. An sg13_hv_pmos pair cannot reach 1.65 V either, because it needs about 1.0 V of source-gate drive below vdda.

Fix: both amplifiers use sg13_lv_pmos input pairs (w=10u l=0.5u), each pair in its own n-well tied to its shared source, with tails mirrored from iref and sg13_hv_nmos loads. No lv device sees more than about 1.2 V between any two terminals over the window.

Run: operating point of the pump's DC deck at tt with vctrl = 0.95 V (benches/pfd.py, pump_dc).
