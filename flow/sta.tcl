# Worst slack of the routed sequencer, slow and fast Liberty in one session
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    puts "corner $corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
  }
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
