read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# CHECKS
# The tree builder's dummy loads (clkload*) drive no net, so only drivers that have a
# net must carry parasitics.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set pattern {Found (\d+) unannotated drivers\.\n(.*)Found 0 partially unannotated drivers\.}
if {![regexp $pattern $annotation -> count listed]} {
  puts stderr $annotation
  error "parasitics are partly missing, or the annotation report was not understood"
}
set drivers {}
foreach {line name} [regexp -all -inline -line {^\s+(\S+)$} $listed] { lappend drivers $name }
if {[llength $drivers] != $count} {
  error "the list of unannotated drivers was not understood"
}
foreach driver $drivers {
  set terminal [[ord::get_db_block] findITerm $driver]
  if {$terminal eq "NULL" || [$terminal getNet] ne "NULL"} {
    error "no parasitics on the net of $driver"
  }
}

with_output_to_variable setup_check { check_setup -verbose }
if {[string trim $setup_check] ne ""} {
  puts stderr $setup_check
  error "check_setup is not clean"
}

# SLACK
foreach {figure side} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $side path was timed"
  }
  puts [format "%s = %.3f" $figure $slack]
}
