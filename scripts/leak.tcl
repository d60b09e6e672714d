#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
if {![info exists ::env(PDK_ROOT)]} { puts stderr "leak: PDK_ROOT is not set"; exit 1 }
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
if {![file exists build/netlist/sk_cell8t.spice]} { puts stderr "leak: no build/netlist/sk_cell8t.spice (make netlist)"; exit 1 }
file mkdir build/leak

# CORNER HEADER
# The lines signoff writes for ff_hot.
set f [open build/leak/corner.spice w]
puts $f "* run at ff, 1.32 V, 85 C, res bcs, cap bcs"
puts $f ".lib $kit/models/cornerMOSlv.lib mos_ff"
puts $f ".lib $kit/models/cornerMOShv.lib mos_ff"
puts $f ".lib $kit/models/cornerRES.lib res_bcs"
puts $f ".lib $kit/models/cornerCAP.lib cap_bcs"
puts $f ".temp 85"
puts $f ".param vdd=1.32"
close $f

# SPICEINIT
# One thread, and the kit's PSP through OSDI.
set f [open build/leak/.spiceinit w]
puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach model {mosvar psp103 psp103_nqs r3_cmc} { puts $f "osdi $kit/osdi/$model.osdi" }
close $f

# RUN
cd build/leak
set rc [catch {exec ngspice -b $root/tb/cell_leak.sp |& tee cell_leak.log >@stdout} msg]
set text ""
if {[file exists cell_leak.log]} { set f [open cell_leak.log]; set text [read $f]; close $f }
if {$rc || ![regexp -line {^cell_leak = pass$} $text]} {
    puts stderr "leak: no pass from tb/cell_leak.sp (build/leak/cell_leak.log)"; exit 1
}
