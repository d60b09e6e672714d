#!/usr/bin/env tclsh
# check.tcl: `signoff run`, whole, on every configuration in signoff/ (each *.toml
# that is not a limits file). Prints one line 'check: CONFIG: VERDICT' a run and
# exits non-zero unless every run ends in SIGNOFF PASS or SIGNOFF OPEN (all that
# failed is on signoff/pending). Each run's whole output is in build/check-NAME.log.
set root [file normalize [file dirname [info script]]/..]
cd $root
set configs [lsearch -all -inline -not -glob [lsort [glob -nocomplain signoff/*.toml]] *.limits.toml]
if {![llength $configs]} { puts "check: no configuration in signoff/: FAIL"; exit 1 }
file mkdir build
set bad 0
foreach c $configs {
    set log build/check-[file rootname [file tail $c]].log
    set rc [catch {exec signoff run $c |& tee $log >@stdout} msg]
    if {[catch {set f [open $log]; set text [string trim [read $f]]; close $f}]} { set text "signoff did not run: $msg" }
    set last [lindex [split $text \n] end]
    if {$rc || ![regexp {^SIGNOFF (PASS|OPEN)} $last]} { set bad 1 }
    puts "check: $c: $last"
}
exit $bad
