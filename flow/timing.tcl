# cesint_ctrl routed timing

# settings
# run.sh starts one session a corner and names its files in the environment.
foreach name {CORNER LIB RCX_RULES ODB SDC OUT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set corner $::env(CORNER)
set out $::env(OUT)

# design and constraints
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# parasitics
# Extraction writes DESIGN.totCap into the working folder, which is $OUT.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# constraint check
# Every endpoint must be timed and every register clocked.
set problems [sta::with_output_to_variable report {
  check_setup -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
}]
if { [string trim $report] ne "" } {
  puts stderr "timing: $corner constraints are incomplete"
  puts stderr $report
  exit 1
}

# reports
set fh [open $out/$corner.rpt w]
close $fh
sta::redirect_file_begin $out/$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# worst slacks
# run.sh reads the line "slack CORNER SETUP HOLD ENDPOINTS", slacks in ns.
set endpoints [llength [sta::endpoints]]
if { $endpoints == 0 } {
  puts stderr "timing: $corner has no timed endpoint"
  exit 1
}
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts stderr "timing: $corner slack $value is not a number"
    exit 1
  }
}
puts [format "slack %s %.4f %.4f %d" $corner $setup $hold $endpoints]
