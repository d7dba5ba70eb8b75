# Clock port buffer as a tree sink

# Mark the port buffer of the output clk as a netlist cell, so that the tree drives it as one more sink.
# clk is the reference itself, and TritonCTS skips a clock net that drives a timing buffer (CTS-0105).
set block [ord::get_db_block]
set port [$block findBTerm clk]
if { $port == "NULL" || [$port getNet] == "NULL" } {
  error "pre_cts: no net on the output port clk"
}
foreach iterm [[$port getNet] getITerms] {
  set inst [$iterm getInst]
  if { [$iterm isOutputSignal] && [$inst getSourceType] == "TIMING" } {
    puts "pre_cts: port buffer [$inst getName] ([[$inst getMaster] getName]) of clk becomes a clock-tree sink"
    $inst setSourceType NETLIST
  }
}
