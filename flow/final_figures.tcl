# Slack and power at each corner, for benches/flow.py
set figures $::env(REPORTS_DIR)/6_cinsar_figures.rpt
file delete $figures

proc section {file title} {
  set out [open $file a]
  puts $out "== $title"
  close $out
}

# Every input toggles 0.1 times a CLK period (8 MHz), and the tool carries that through the logic. It is given as a
# density per ns because this OpenROAD divides -activity by the period in seconds and reads the result per ns, so
# 0.1 would become 8e6 transitions per ns.
set_power_activity -input -density 0.008 -duty 0.5

foreach corner $::env(CORNERS) {
  section $figures "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 >> $figures
  section $figures "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 >> $figures
  section $figures "power $corner"
  report_power -scene $corner -digits 6 >> $figures
}
