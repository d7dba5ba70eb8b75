# Replica: error amplifier lost its headroom at the slow corner

Cause: the first error amplifier had an sg13_hv_pmos mirror of w=4u l=1u and a 100 uA tail. At the slow corner the diode needed 1.69 V of gate drive, its drain fell to 0.68 V, the input npn saturated and vbn stopped at 1.28 V, so the swing was 158 mV instead of 400 mV.

Fix: the mirror devices are w=20u l=0.5u (four fingers) and the tail is 8 kohm (about 60 uA). The swing is then 382, 401 and 421 mV at slow, typical and fast.

Run: replica operating point with the pump's diode load at tt, slow and fast.
