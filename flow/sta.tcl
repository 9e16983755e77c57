# OpenSTA on the routed trim_sar at the corner named by SAR_CORNER (slow or fast)

set corner $::env(SAR_CORNER)
set results $::env(RESULTS_DIR)

# design and parasitics
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reports
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

# figures
# worst_slack answers a huge number when nothing is timed, which must not
# pass as slack.
foreach {name path} {setup max hold min} {
  set slack [worst_slack -$path]
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    puts stderr "sta: no $name slack at $corner ($slack)"
    exit 1
  }
  puts [format "sta %s %s_slack_ns %.3f" $corner $name $slack]
}
