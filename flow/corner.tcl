# one corner a session, so no clock latency mixes corners
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {[info exists ::env(FLOW_VCD)]} {
  read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
  report_power -digits 6
}
