# Routed gismon_logic at one library corner, as sign-off reads it

foreach name {GISMON_CORNER GISMON_LIBS GISMON_ODB GISMON_SPEF GISMON_SDC} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts "timing.tcl: $name is not set"
    exit 1
  }
}
foreach path [concat $::env(GISMON_LIBS) $::env(GISMON_ODB) $::env(GISMON_SPEF) $::env(GISMON_SDC)] {
  if { ![file readable $path] } {
    puts "timing.tcl: cannot read $path"
    exit 1
  }
}

foreach lib $::env(GISMON_LIBS) {
  read_liberty $lib
}
read_db $::env(GISMON_ODB)
read_sdc $::env(GISMON_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(GISMON_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The slacks are printed in the Liberty time unit, so we name it on every line.
set scale [sta::unit_scale time]
if { abs($scale - 1e-12) < 1e-15 } {
  set unit ps
} elseif { abs($scale - 1e-9) < 1e-12 } {
  set unit ns
} else {
  puts "timing.tcl: unexpected time unit $scale s"
  exit 1
}

# An empty timing graph reports an infinite slack, which must not read as a pass.
set corner $::env(GISMON_CORNER)
foreach {check flag} {setup -max hold -min} {
  set slack [sta::worst_slack $flag]
  if { abs($slack) > 1e6 } {
    puts "timing.tcl: no constrained $check path at $corner"
    exit 1
  }
  puts [format "slack %s %s %.3f %s" $check $corner $slack $unit]
}

# Slew and capacitance against the Liberty limits. The asap7 libraries and our SDC set no
# fanout limit, so a fanout count would always read 0 and is not printed.
puts [format "violations slew %s %d" $corner [sta::max_slew_violation_count]]
puts [format "violations capacitance %s %d" $corner [sta::max_capacitance_violation_count]]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -violators
