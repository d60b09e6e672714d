#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
proc fail {message} { puts stderr "flow: $message"; exit 1 }
if {![info exists ::env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work $root/build/flow
}
file mkdir $work
set results $work/results/ihp-sg13g2/sk_ctrl/base
set reports $work/reports/ihp-sg13g2/sk_ctrl/base
set logs $work/logs/ihp-sg13g2/sk_ctrl/base

proc slurp {path} {
    if {![file exists $path]} { fail "$path is missing" }
    set f [open $path]; set text [read $f]; close $f
    return $text
}

# STOCK FLOW
# make does not see a change of config.mk, so every run starts from empty folders.
foreach dir {logs objects reports results} { file delete -force [file join $work $dir] }
set start [clock seconds]
set make [list make -C $work -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=1]
if {[catch {exec {*}$make finish drc >& $work/make.log}]} { fail "the ORFS make failed; see $work/make.log" }
set minutes [expr {([clock seconds] - $start) / 60.0}]

# TIMING AND ELECTRICAL
# Each corner with the flow's extraction and the SDC as committed. The SPEF is read
# again after the SDC, because the port delays need the tree's latency and the
# loads need the parasitics. report_check_types must come before the violation
# counts: without it, the fanout count crashes OpenROAD.
set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set f [open $work/measure.tcl w]
puts $f [subst -nocommands {
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
foreach corner {slow fast} { read_spef -corner \$corner $results/6_final.spef }
set ::clock_tree_built 1
source $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} { read_spef -corner \$corner $results/6_final.spef }
report_checks -path_delay max -corner slow -format full_clock_expanded > $work/setup.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded > $work/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $work/electrical.rpt
puts "RESULT setup [sta::worst_slack -max -corner slow]"
puts "RESULT hold [sta::worst_slack -min -corner fast]"
puts "RESULT slew [sta::max_slew_violation_count]"
puts "RESULT capacitance [sta::max_capacitance_violation_count]"
puts "RESULT fanout [sta::max_fanout_violation_count]"
puts "RESULT antenna [check_antennas]"
puts "RESULT end 0"
}]
close $f
if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $work/measure.tcl >& $work/measure.log}]} {
    fail "the timing session failed; see $work/measure.log"
}
array set found {}
foreach {- name value} [regexp -all -inline -line {^RESULT (\w+) (\S+)$} [slurp $work/measure.log]] {
    if {![string is double -strict $value] || abs($value) > 1e6} { fail "$name reads $value in $work/measure.log" }
    set found($name) $value
}
foreach name {setup hold slew capacitance fanout antenna end} {
    if {![info exists found($name)]} { fail "no $name figure in $work/measure.log" }
}

# ROUTING DRC
set routing [regexp -all -line {^\s*violation type:} [slurp $reports/5_route_drc.rpt]]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [slurp $logs/5_2_route.log]]
if {![llength $counts] || [lindex $counts end] != $routing} {
    fail "the router's log and $reports/5_route_drc.rpt disagree"
}

# KIT DECK
# The minimal deck on the final GDS. Its density rules are left out of the count:
# this block has no fill of its own and is filled with the chip around it.
set deck [slurp $reports/6_drc.lyrdb]
if {![regexp -line {^Number of DRC errors: (\d+)} [slurp $logs/6_drc.log] -> total]} { fail "the minimal deck did not complete" }
array set density {}
foreach {- name description} [regexp -all -inline {<category>\s*<name>([^<]+)</name>\s*<description>([^<]*)</description>} $deck] {
    if {[regexp -nocase {density|coverage} $description]} { set density($name) 1 }
}
set items 0; set layout 0
foreach {- name} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)\s*<category>'?([^<']+)'?</category>} $deck] {
    incr items
    if {![info exists density($name)]} { incr layout }
}
if {$items != $total} { fail "$reports/6_drc.lyrdb holds $items items where the deck counted $total" }

# FIGURES
# violations: detailed routing DRC, antenna nets, slew, capacitance and fanout limits
# at either corner, and the minimal deck's rules other than density.
puts "flow: routing $routing, antenna $found(antenna), slew $found(slew), capacitance $found(capacitance),\
    fanout $found(fanout), deck $layout ([expr {$total - $layout}] density items left to the chip's fill)"
puts "flow: [format %.1f $minutes] minutes in $work"
puts "violations = [expr {$routing + $found(antenna) + $found(slew) + $found(capacitance) + $found(fanout) + $layout}]"
puts "setup_slack_ns = [format %.3f $found(setup)]"
puts "hold_slack_ns = [format %.3f $found(hold)]"
