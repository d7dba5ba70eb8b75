# Flow: the reference tree was skipped behind the clk port buffer

Cause: the output clk is the reference itself, so the flow's buffer_ports puts its port buffer on the reference net. TritonCTS treats a net that drives a timing buffer as one with a tree already built and skips it (CTS-0105 for the nets reference and clk). Only the 17 registers of fb got a tree, and the 276 registers of the reference stayed on one unbuffered net.

Fix: flow/pre_cts.tcl (PRE_CTS_TCL) marks that port buffer as a netlist cell before the tree is built. The tree then takes the reference net with 276 register sinks and the port buffer as one more sink.

Run: the flow in build/nocts up to the clock tree, with PRE_CTS_TCL emptied (CTS-0105 on reference and clk, 17 sinks in all), against the flow bench's run in build/flow (276 register sinks on reference).
