# Routed bgr_ctrl at the slow and fast corners, with a 5% derate
foreach name {RESULTS_DIR REPORTS_DIR PLATFORM_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES} {
  if { ![info exists ::env($name)] } { error "timing.tcl: $name is not set" }
}
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db $results/5_route.odb
read_sdc $results/5_route.sdc
set_propagated_clock [all_clocks]

# Parasitics of the routed wires
# The kit's rule file holds one RC corner, so both corners share one extraction.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/5_route.spef
read_spef -corner slow $results/5_route.spef
read_spef -corner fast $results/5_route.spef

# Derate of 5% on every cell and wire delay, clock and data alike.
# Late arrivals grow by 5% and early ones shrink by 5%, so a launch path is
# slowed against a quicker capture clock for setup, and the reverse for hold.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# One report for each corner and check
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -scenes $corner -digits 4 -fields {slew cap} \
      > $reports/timing_${corner}_${check}.rpt
  }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $reports/timing_electrical.rpt
check_setup -verbose > $reports/timing_check_setup.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
