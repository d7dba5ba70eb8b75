# Phase detector

| Port | Direction | Description |
|---|---|---|
| vddl | supply | 1.2 V logic supply |
| vss | supply | ground |
| ref | input | 100 MHz reference |
| fb | input | divided clock |
| up, dn | output | pump pulses |
