# Duty detector: a weak comparator tail fails the window inputs

Cause: a w=1u l=2u tail lowered the raw offset, but with vctrl and the low window edge near 0.9 V (0.84 V at slow) the input pair carried too little current, and code 10 gave dec = 1 for vctrl 50 to 65 mV below the low edge at tt and slow.

Fix: the tail is w=2u l=1u. Codes 10 and 11 then read correctly 0.35 V either side of the window centre at tt, slow and fast.

Run: duty detector bench, window decks at tt, slow and fast, with each tail size.
