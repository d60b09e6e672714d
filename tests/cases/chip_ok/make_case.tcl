#!/usr/bin/env tclsh
# Writes chip_wave.txt, the hand-made record of tests/test_chip_meas.tcl; run from this folder.
set rows {}

# Known answers at vdd = 1.2 V: rail_err_c15_mv 0, rail_err_c14_mv +5, hold_rail_err_mv 5,
# readback_errors 1 (word 15 reads 0001), wake_ns 202.8, iret_na 100, hold_wbl0_mv 0.
# time  vrail  i(vamm)  clk_m  wbl0 wblb0 rbl0
set pts {
    {0       0.700 5e-8   0.0}
    {1.5e-6  0.700 5e-8   0.0}
    {1.998e-6 0.675 5e-8  0.0}
    {2.5e-6  0.700 5e-8   0.0}
    {2.9e-6  0.700 5e-8   0.0}
    {3.0e-6  0.705 5e-8   0.0}
    {8.0e-6  0.705 5e-8   0.0}
    {8.1e-6  1.200 1e-6   0.0}
    {8.2e-6  1.200 1e-6   0.0}
    {8.201e-6 1.200 1e-6  1.2}
    {8.203e-6 1.200 1e-6  1.2}
    {8.21e-6 1.200 1e-6   0.0}
    {9.0e-6  0.700 1e-7   0.0}
    {12.0e-6 0.700 1e-7   0.0}
    {15.0e-6 0.700 1e-7   0.0}
}
set word 0x5a3c
set f [open chip_wave.txt w]
set hdr "time v(vrail) i(vamm) v(clk_m) wbl0 wblb0 rbl0"
for {set b 15} {$b >= 0} {incr b -1} { append hdr " v(q$b)" }
puts $f $hdr
foreach p $pts {
    lassign $p t vr ia ck
    set line [format "%.9e %.6f %.6e %.3f 0 0 0" $t $vr $ia $ck]
    for {set b 15} {$b >= 0} {incr b -1} {
        set one [expr {($word >> $b) & 1}]
        # bits that read 1 rise from 0 at 8.201 us to 1.2 V at 8.203 us
        if {$one && $t >= 8.203e-6} { set q 1.2 } else { set q 0.0 }
        append line " $q"
    }
    puts $f $line
}
close $f
