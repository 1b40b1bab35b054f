# one corner a session, so that no latency or parasitic of the other corner mixes in
set out $::env(REPORT_DIR)

read_db $::env(REPORT_ODB)
foreach library $::env(REPORT_LIBERTY) {
  read_liberty $library
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RCX_RULES)

set ::clock_tree_built 1
source $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew capacitance fanout} -digits 3 > $out/hold.rpt
check_setup -verbose > $out/check_setup.rpt

# derate in effect
# write_sdc leaves derates out, so the worst path between registers on clk is reported with
# the derate and again without it. Slews do not change with a derate, so the ratio of the
# two data delays is the derate.
set worst [lindex [find_timing_paths -path_delay max -from [all_registers -clock clk -clock_pins] \
  -to [all_registers -clock clk -data_pins]] 0]
set start [get_property $worst startpoint]
set end [get_property $worst endpoint]
proc report_derate {out label start end} {
  foreach side {max min} {
    set file [open $out/derate.rpt a]
    puts $file "$label $side"
    close $file
    report_checks -path_delay $side -from $start -to $end -format full -digits 6 >> $out/derate.rpt
  }
}
file delete $out/derate.rpt
report_derate $out derated $start $end
set_timing_derate -early 1.0
set_timing_derate -late 1.0
report_derate $out underated $start $end

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![string match sg13g2_fill_* [[$instance getMaster] getName]]} { incr cells }
}
puts "cells = $cells"
