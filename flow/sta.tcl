# OpenSTA on the routed trim_sar at the corner named by SAR_CORNER

set corner $::env(SAR_CORNER)
set results $::env(RESULTS_DIR)
set checks_report $::env(REPORTS_DIR)/sta_${corner}_checks.rpt

proc fail {message} {
  puts stderr "sta: $message"
  exit 1
}

# design
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb

# constraints
# OpenSTA only warns when a constraint matches no pin or port and then drops
# it, so any warning while the SDC is read stops the run.
tee -variable sdc_log [list read_sdc $::env(SDC_FILE)]
set_propagated_clock [all_clocks]

# parasitics
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# checks
# check_setup answers 1 when it found nothing.
set setup_clean [tee -variable setup_log {check_setup -verbose}]
tee -variable annotation_log {report_parasitic_annotation -report_unannotated}
set report [open $checks_report w]
puts $report "== read_sdc\n$sdc_log\n== check_setup -verbose\n$setup_log\n== report_parasitic_annotation\n$annotation_log"
close $report

if { [regexp -nocase {warning|error} $sdc_log] } {
  fail "the SDC did not read cleanly at $corner, see $checks_report"
}
if { $setup_clean != 1 || [string trim $setup_log] ne "" } {
  fail "check_setup found problems at $corner, see $checks_report"
}

# A driver pin with no net at all (the clock tree's dummy loads, the unused
# output of a tie cell) has nothing to annotate. Every other driver listed
# as unannotated or partially annotated fails the run.
set counts {}
set listed {}
set kind ""
foreach line [split $annotation_log "\n"] {
  if { [regexp {^Found (\d+) (unannotated|partially unannotated) drivers} $line -> count kind] } {
    dict set counts $kind $count
    dict set listed $kind {}
  } elseif { [string match " *" $line] && $kind ne "" } {
    dict lappend listed $kind [string trim $line]
  } elseif { [string trim $line] ne "" } {
    fail "report_parasitic_annotation printed a line that was not understood at $corner: $line"
  }
}
set missing {}
foreach kind {unannotated {partially unannotated}} {
  if { ![dict exists $counts $kind] || [dict get $counts $kind] != [llength [dict get $listed $kind]] } {
    fail "report_parasitic_annotation gave no full list of $kind drivers at $corner"
  }
  foreach name [dict get $listed $kind] {
    set pin [get_pins -quiet $name]
    if { $kind ne "unannotated" || [llength $pin] != 1 || [$pin net] ne "NULL" } {
      lappend missing "$name ($kind)"
    }
  }
}
if { [llength $missing] > 0 } {
  fail "parasitics missing at $corner: [join $missing {, }]"
}

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3

# figures
# worst_slack answers a huge number when nothing is timed, which must not
# pass as slack.
foreach {name path} {setup max hold min} {
  set slack [worst_slack -$path]
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    fail "no $name slack at $corner ($slack)"
  }
  puts [format "sta %s %s_slack_ns %.3f" $corner $name $slack]
}
