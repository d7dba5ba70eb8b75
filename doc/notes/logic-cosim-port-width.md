# Co-simulation: a port wider than 32 bits hangs ngspice's d_cosim

Cause: the first wrapper for d_cosim had one 17-bit input and one 74-bit output vector. ngspice stopped at time zero and never returned, even for a 1 ns transient. The Icarus shim of d_cosim keeps each port's value in one 32-bit word and walks its bits with a 32-bit mask, so it never finishes a port wider than 32 bits. An undriven (z) output bit hung a smaller test the same way.

Fix: the wrapper drives every output and splits them into three ports of 24, 30 and 20 bits. Note that d_cosim lists each port's bits from the most significant.

Run: tests/logic/cosim.cir by hand with ngspice -b, then the logic bench's cosim_wrapper case.
