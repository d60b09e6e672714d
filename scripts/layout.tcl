#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
if {![info exists ::env(PDK_ROOT)]} { puts stderr "layout: PDK_ROOT is not set"; exit 1 }
set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
if {![file exists $rc]} { puts stderr "layout: no magicrc at $rc"; exit 1 }
set out build/layout
file mkdir $out
foreach file [glob -nocomplain $out/*.gds $out/*.mag] { file delete -force $file }

# MAGIC
# Magic echoes every box; its output goes to the log.
set ::env(LAYOUT_OUT) $out
catch {exec magic -dnull -noconsole -rcfile $rc layout/sk_array.tcl < /dev/null > $out/magic.log 2>@1}
set f [open $out/magic.log]; set log [read $f]; close $f
if {![regexp -line {^sk_array: .*$} $log summary] || ![file exists $out/sk_array.gds]} {
    puts stderr "layout: magic did not finish; see $out/magic.log"
    exit 1
}
puts "layout: $summary"

puts "layout: wrote $out/sk_array.gds and $out/sk_array.mag"
