# Loop start with the filtered vbn

After vbn was filtered behind the replica's amplifier (100 kOhm and 10 pF), the loop bench failed at slow and fast
while tt still ran. At slow the settling run stopped on a time step too small at 0.25 ns, with the replica's
amplifier pair (xqa4) in trouble. At fast the pump's operating point deck failed in the replica's reference (xq1),
with or without the nodeset of every replica node, and with more gmin or source steps.

The settling run starts from zero on every node and held only vbn, so the amplifier's output vbi started at zero
behind 100 kOhm while the tails it feeds in the replica were already biased. The bench now holds vbi at the same
bias as vbn until the release. The operating point at fast needs a path to ground on every node to start. The
pump's deck now sets rshunt to 1 Tohm, a leak of about 2 pA on a 2.5 V node, far below any current in the pump.

After the fix the bench ran to the end at slow and fast.
