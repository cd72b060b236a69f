# one corner of the routed design, with that corner's liberty alone
foreach name {BANOS_ODB BANOS_SDC BANOS_LIBERTY BANOS_RCX_RULES} {
  if { ![info exists ::env($name)] || ![file exists $::env($name)] } {
    puts stderr "timing: $name is unset or missing"
    exit 1
  }
}
if { ![info exists ::env(BANOS_SPEF)] || ![info exists ::env(BANOS_RC_FACTOR)]
     || ![string is double -strict $::env(BANOS_RC_FACTOR)] } {
  puts stderr "timing: BANOS_SPEF or BANOS_RC_FACTOR is unset"
  exit 1
}

read_db $::env(BANOS_ODB)
read_liberty $::env(BANOS_LIBERTY)
read_sdc $::env(BANOS_SDC)
set_propagated_clock [all_clocks]

# parasitics at the corner's rc
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BANOS_RCX_RULES)
set factor $::env(BANOS_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(BANOS_SPEF)
read_spef $::env(BANOS_SPEF)

# reports
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -unconstrained -to [get_ports strobe] -path_delay min_max -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_latency

# figures for the script
puts "banos setup_slack_ns [sta::worst_slack -max]"
puts "banos hold_slack_ns [sta::worst_slack -min]"
puts "banos antenna_nets [check_antennas]"
