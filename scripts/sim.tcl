#!/usr/bin/env tclsh
lassign $argv bench corner
if {$bench eq "" || $corner eq ""} { puts stderr "usage: sim.tcl BENCH CORNER"; exit 2 }
set root [file normalize [file dirname [info script]]/..]
cd $root
exit [catch {exec signoff sim signoff/sweepkeep.toml $bench --corner $corner >@stdout 2>@stderr}]
