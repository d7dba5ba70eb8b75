# Replica: the vbn capacitor was over the largest MIM

Cause: the schematic's filter capacitor on vbn was one cap_cmim of 80 x 80 um (6400 um2). The kit's deck allows at most 5625 um2 in one MIM device (MIM.g), so it could not be drawn as one piece.

Fix: the capacitor is four cap_cmim of 50 x 32 um, the same 6400 um2 in all. The longer perimeter adds about 13 fF to 9.6 pF (0.14%). The four sit side by side over the devices with their Metal5 bottom plates joined. Every capacitor of the replica now has its top plate on a rail (vss, or vdda for xcg), so each bottom plate reaches its net through a via stack from the channel below. The operating point is unchanged to 0.01 mV.

Runs: `signoff run signoff/replica.toml` (drc, lvs, and the replica bench on the extracted netlist), and `signoff sim signoff/replica.toml replica --schematic`.
