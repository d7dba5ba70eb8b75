* Phase detector

.subckt pfd vddl vss ref fb up dn
r0 ref up 1k
r1 fb dn 1k
.ends pfd
