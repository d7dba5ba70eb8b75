# Pump: the DN dump switch opened before the vctrl switch closed

Cause: the DN dump switch was driven through one inverter and the DN vctrl switch through two, so for about 100 ps at the start of every pulse the DN common node was connected to nothing and the sink pulled it down by 0.37 V. It then refilled from vctrl, which added about 9 fC of DN charge every cycle. Together with unequal switch thresholds this gave -24 fC a cycle at zero skew and a static offset of 156 ps (tt).

Fix: each vctrl switch now closes before its dump switch opens (the DN dump switch is driven through three inverters), and the pmos switch driver has a strong pull-down so that the pmos switch, which needs its gate well below mid-rail, closes as early as the nmos switch. A gap at the end of a pulse is harmless, since the common node then recovers from the dump node.

Run: benches/pfd.py deck pump_125_100 at tt, charge integrated in 50 ps slices.
