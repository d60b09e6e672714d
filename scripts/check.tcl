#!/usr/bin/env tclsh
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
    # OPEN passes: everything that failed is listed on signoff/pending
    if {$rc || ![regexp {^SIGNOFF (PASS|OPEN)} $last]} { set bad 1 }
    puts "check: $c: $last"
}
exit $bad
