# Timing of the routed logic at one corner

# Check the environment
foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SDC STA_RULES STA_RC_FACTOR STA_OUT} {
  if { ![info exists ::env($name)] } { error "sta.tcl: $name is not set" }
}
set corner $::env(STA_CORNER)
set out $::env(STA_OUT)

# Load the corner's Liberty alone
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)

# Parasitics from the routed wires with the flow's extraction rules, scaled to the corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
set factor $::env(STA_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# Built tree, 5% on-chip variation on every cell and net delay, clock and data alike
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1

# The constraints as timed, derates included
write_sdc $out/$corner.sdc

# Worst slacks (setup, recovery and path delays as max; hold and removal as min), then checks, then paths
set worst $out/$corner.worst.rpt
report_worst_slack -max -digits 4 > $worst
report_worst_slack -min -digits 4 >> $worst
report_tns -digits 4 >> $worst
# Empty unless a limit is broken or a path is left untimed
set checks $out/$corner.checks.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $checks
check_setup -verbose >> $checks
set paths $out/$corner.paths.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4 > $paths
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4 >> $paths
