# Ring

The ring has two stages.

| Port | Direction | Description |
|---|---|---|
| vdda | supply | 2.5 V analog supply |
| vss | supply | ground |
| op0..op1, on0..on1 | output | ring nodes |
