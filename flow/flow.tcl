# ==================================================================================================
# flow.tcl : the search logic through ORFS, then OpenSTA
# ==================================================================================================
# tclsh flow/flow.tcl from the project's root; the run goes to $SIGNOFF_DIR/orfs, else build/flow.

proc fail {message} {
  puts "ERROR: $message"
  exit 1
}

proc run_logged {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    puts [exec tail -n 30 $log]
    fail "[lindex $args 0] failed, see $log"
  }
}

# ---- report readers -------------------------------------------------------------------------------
proc read_text {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# detailed routing's last violation count, and its antenna check (nets and pins)
proc route_counts {text} {
  set counts [regexp -all -inline {Number of violations = (\d+)} $text]
  set nets [regexp -all -inline {Found (\d+) net violations} $text]
  set pins [regexp -all -inline {Found (\d+) pin violations} $text]
  if {![llength $counts]} { error "no violation count" }
  if {![llength $nets] || ![llength $pins]} { error "no antenna check" }
  return [list [lindex $counts end] [expr {[lindex $nets end] + [lindex $pins end]}]]
}

# KLayout markers: {others density}. The deck's global density and coverage rules judge a finished
# chip after its fill. This block is placed among the chip's logic and filled with it, so their
# markers are counted apart.
proc drc_counts {text} {
  set density_rules {}
  foreach {- name description} [regexp -all -inline {<name>([^<]+)</name>\s*<description>([^<]*)</description>} $text] {
    if {[regexp -nocase {density|coverage} $description]} { lappend density_rules $name }
  }
  set others 0
  set density 0
  foreach {- rule} [regexp -all -inline {<category>'?([^<']+)'?</category>} $text] {
    if {$rule in $density_rules} { incr density } else { incr others }
  }
  if {$others + $density != [regexp -all {<item>} $text]} { error "a marker without its rule" }
  return [list $others $density]
}

# ---- run folder -----------------------------------------------------------------------------------
set root [pwd]
if {![file exists $root/rtl/cal_search.sv]} { fail "run from the project's root" }
if {[info exists env(SIGNOFF_DIR)]} {
  set work [file normalize $env(SIGNOFF_DIR)/orfs]
} else {
  set work [file normalize $root/build/flow]
}
file delete -force $work
file mkdir $work

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)]} { fail "$name is not set" }
}
set env(CAL_ROOT) $root
set results $work/results/ihp-sg13g2/cal_search/base
set reports $work/reports/ihp-sg13g2/cal_search/base
set logs    $work/logs/ihp-sg13g2/cal_search/base

# ---- readers on known reports ----------------------------------------------------------------------
set cases $root/tests/cases
if {[route_counts [read_text $cases/flow_route.log]] ne {0 3}} { fail "route_counts misread flow_route.log" }
if {[drc_counts [read_text $cases/flow_markers.lyrdb]] ne {2 1}} { fail "drc_counts misread flow_markers.lyrdb" }
if {![catch {route_counts "Found 0 net violations."}]} { fail "route_counts read a log with no count" }
if {![catch {drc_counts [string map {<category>'M1.b'</category> {}} [read_text $cases/flow_markers.lyrdb]]}]} {
  fail "drc_counts read a marker without its rule"
}

# ---- flow: synthesis to GDS, then the KLayout DRC -------------------------------------------------
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]
run_logged $work/flow.log {*}$make finish
run_logged $work/drc.log  {*}$make drc

# ---- violations -----------------------------------------------------------------------------------
if {[catch {route_counts [read_text $logs/5_2_route.log]} counts]} { fail "5_2_route.log: $counts" }
lassign $counts route_violations antenna_violations
if {[catch {drc_counts [read_text $reports/6_drc.lyrdb]} counts]} { fail "6_drc.lyrdb: $counts" }
lassign $counts drc_violations density_markers

puts "route_violations = $route_violations"
puts "antenna_violations = $antenna_violations"
puts "drc_violations = $drc_violations"
puts "density_markers = $density_markers"
puts "violations = [expr {$route_violations + $antenna_violations + $drc_violations}]"

# ---- slack: one corner loaded at a time -----------------------------------------------------------
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set env(CAL_RESULTS) $results
foreach {corner lib} [list slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib] {
  set env(CAL_CORNER) $corner
  set env(CAL_LIB) $kit/$lib
  set log $work/sta_$corner.log
  run_logged $log openroad -no_init -no_splash -threads 2 -exit $root/flow/sta.tcl
  set text [read_text $log]
  foreach figure [list setup_slack_${corner}_ns hold_slack_${corner}_ns electrical_violations_$corner] {
    if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
      fail "no $figure in $log"
    }
    puts "$figure = $value"
  }
}
