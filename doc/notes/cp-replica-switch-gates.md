# Pump: the matching replica kept its switch gates at the supplies

Cause: after the steering switch gates moved to the vlow and vgate rails, the replica unit still had its switches closed with gates at vss and vdda. Its sink then worked at a different drain voltage from the unit cells, and the matching loop balanced the wrong current: UP and DN differed by 2.7% at tt and 13.4% at slow, and the static offset reached -59 ps at slow.

Fix: the replica's closed switches take their gates from vlow and vgate like the unit cells. The mismatch is then 0.8, 0.4 and 0.1% at tt, slow and fast.

Run: benches/pfd.py pump_dc at tt, slow and fast.
