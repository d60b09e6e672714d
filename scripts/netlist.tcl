#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
if {![info exists ::env(PDK_ROOT)]} { puts stderr "netlist: PDK_ROOT is not set"; exit 1 }
set ::env(PDK) ihp-sg13g2
set rc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file exists $rc]} { puts stderr "netlist: no xschemrc at $rc"; exit 1 }
# xschem needs a ~/.xschem where HOME is empty
if {[info exists ::env(HOME)]} { file mkdir $::env(HOME)/.xschem }
set out build/netlist
file mkdir $out
set only [lrange $argv 0 end]
set fail 0

# XSCHEM LEAVES
foreach sch [lsort [glob -nocomplain cells/*.sch]] {
    set cell [file rootname [file tail $sch]]
    if {[llength $only] && [lsearch $only $cell] < 0} continue
    file delete -force $out/$cell.spice
    if {[catch {exec xschem -n -s -q -x --rcfile $rc \
            --tcl {set undo_type memory; set top_is_subckt 1} \
            -o $out $sch 2>@1} msg]} {
        # xschem prints warnings on stderr; judge by the file it leaves
    }
    if {![file exists $out/$cell.spice]} {
        puts stderr "netlist: $cell: xschem wrote no netlist\n$msg"; set fail 1; continue
    }
    # xschem writes 'IS MISSING' in place of a device whose symbol it cannot find
    set f [open $out/$cell.spice]; set text [read $f]; close $f
    if {[string first "IS MISSING" $text] >= 0} {
        puts stderr "netlist: $cell: a symbol is missing"; set fail 1; continue
    }
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $cell: no .subckt $cell line"; set fail 1; continue
    }
    puts "netlist: $cell"
}

# DRAWN CORE
if {[file exists spice/sk_array.spice] && ([llength $only] == 0 || [lsearch $only sk_array] >= 0)} {
    set o [open $out/sk_array.spice w]
    puts $o "* sk_array: spice/sk_array.spice with its leaf cells; written by scripts/netlist.tcl"
    foreach part {spice/sk_array.spice build/netlist/sk_cell8t.spice build/netlist/sk_canary8t.spice} {
        if {![file exists $part]} { puts stderr "netlist: sk_array: $part is missing"; set fail 1; continue }
        set f [open $part]; puts $o [read $f]; close $f
    }
    close $o
    puts "netlist: sk_array"
}
exit $fail
