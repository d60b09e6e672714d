#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
foreach file {build/layout/sk_array.gds build/netlist/sk_array.spice} {
    if {![file exists $file]} { puts stderr "lvs: $file is missing (make netlist layout)"; exit 1 }
}

# Magic's extraction and the match, as signoff makes them; the netlist goes to build/extracted.
set failed [catch {exec signoff extract signoff/sk_array.toml sk_array 2>@1} text]
puts $text
if {$failed || ![regexp -line {^wrote build/extracted/sk_array\.spice$} $text]} {
    puts stderr "lvs: sk_array does not match its schematic"
    exit 1
}
set f [open build/extracted/sk_array.spice]; set netlist [read $f]; close $f
puts "lvs: sk_array matches: [regexp -all -line {^X} $netlist] devices"
