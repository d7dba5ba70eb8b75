# Pump: the cross-coupled level shifter could not pass the reset pulse

Cause: the first UP and DN level shifters were cross-coupled sg13_hv_pmos pairs pulled down by sg13_hv_nmos devices driven at 1.2 V. Those pull-downs are weak at 1.2 V and fight the pmos pair, so in the 0.39 ns overlap pulse the shifter output only fell from 2.5 V to 1.7 V at tt and the pump delivered no charge (0.0 fC a cycle with a 50 ps skew). Stronger pull-downs and pmos limiters still left the output 0.5 ns late and partly switched at the slow corner.

Fix: the UP and DN shifters are current mirrors fed by sg13_lv_nmos pull-downs under sg13_hv_nmos cascodes (gate at vcas, about 0.76 vdda), driven by lv inverters inside the pump. The mirror conducts only during the pulse, so it costs no static current. The static shifters for hold and the unit enables keep the cross-coupled form with the same lv pull-downs.

Run: benches/pfd.py decks pump_95_50 at tt and pump_95_100 at slow, with the shifter nodes written out.
