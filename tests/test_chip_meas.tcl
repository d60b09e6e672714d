#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tb chip_meas.tcl]
source [file join $here testlib.tcl]

set case [file join $here cases chip_ok]

# KNOWN ANSWERS
set wave [chipmeas::read_wave [file join $case chip_wave.txt]]
check_near "at: interpolated rail" [chipmeas::at $wave v(vrail) 1.749e-6] 0.6875 1e-4
check_near "mean: 50 nA to 1 uA step" [chipmeas::mean $wave i(vamm) 8.0e-6 8.2e-6] 7.625e-7 1e-9
check_near "mean: flat 100 nA" [chipmeas::mean $wave i(vamm) 12e-6 15e-6] 1e-7 1e-12
check_near "code_volts 15" [chipmeas::code_volts 15] 0.70 1e-9
check_near "code_volts 0" [chipmeas::code_volts 0] 0.25 1e-9
check_eq "popcount" [chipmeas::popcount 0xA5C3] 8
check_eq "hexword" [chipmeas::hexword fff7] 65527

# SETTLE TIME
# a rising and a falling edge, so that a swapped edge fails
set ramp [dict create time {0 1e-9 2e-9 3e-9} up {0 0 1.2 1.2} down {1.2 1.2 0 0}]
check_near "settle rising to 90%" [chipmeas::settle_time $ramp up 1.2 1.2 0 3e-9] 1.9e-9 1e-12
check_near "settle falling to 10%" [chipmeas::settle_time $ramp down 0.0 1.2 0 3e-9] 1.9e-9 1e-12
check_eq "settle: wrong level is -1" [chipmeas::settle_time $ramp up 0.0 1.2 0 3e-9] -1

# MAXIMUM DEVIATION
set dev1 [dict create time {0 1 2 3} y {0.70 0.72 0.69 0.70}]
set dev2 [dict create time {0 1 2 3} y {0.70 0.69 0.72 0.70}]
check_near "max_dev high first" [chipmeas::max_dev $dev1 y 0.70 0 3] 0.02 1e-9
check_near "max_dev low first" [chipmeas::max_dev $dev2 y 0.70 0 3] 0.02 1e-9
set dev3 [dict create time {0 1 2 3} y {0.70 0.67 0.71 0.70}]
check_near "max_dev below wins" [chipmeas::max_dev $dev3 y 0.70 0 3] 0.03 1e-9

# FINAL-SLEEP RAIL
check_near "sleep rail at V(15)" [chipmeas::sleep_rail_err 0.705 15] 0.005 1e-9
check_near "sleep rail 10 mV low" [chipmeas::sleep_rail_err 0.27 1] -0.01 1e-9
check_error "sleep rail 20 mV high fails" {chipmeas::sleep_rail_err 0.72 15}
check_error "sleep rail collapsed to 0.30 V fails" {chipmeas::sleep_rail_err 0.30 9}
check_error "sleep rail not a number fails" {chipmeas::sleep_rail_err nan 9}

# READBACK RULES
set f [open [file join $case run.log]]; set log [read $f]; close $f
set ev [chipmeas::parse_log $log]
check_eq "readback: one wrong bit" [dict get [chipmeas::readback $ev 0.005 {15 0.0 14 0.005}] errors] 1
check_eq "readback: hold rail 20 mV off" [dict get [chipmeas::readback $ev 0.020 {15 0.0}] errors] 256
check_eq "readback: dwell 20 mV off, last" [dict get [chipmeas::readback $ev 0.0 {15 0.0 14 0.020}] errors] 256
check_eq "readback: dwell 20 mV off, first" [dict get [chipmeas::readback $ev 0.0 {15 0.020 14 0.0}] errors] 256
set over [string map {cal_over=0 cal_over=1} $log]
check_eq "readback: cal_over counts every bit" [dict get [chipmeas::readback [chipmeas::parse_log $over] 0.0 {}] errors] 256
set missing [regsub -line {^CHIPLOG read t=8440.000 addr=2 .*$} $log {}]
check_eq "readback: a word never read counts 16" [dict get [chipmeas::readback [chipmeas::parse_log $missing] 0.005 {}] errors] 17
set nocal [regsub -line {^CHIPLOG cal_done .*$} $log {}]
check_error "readback: no cal_done fails" {chipmeas::readback [chipmeas::parse_log $nocal] 0.0 {}}

# GARBLED OR MISSING INPUT
check_error "parse_log: garbled field" {chipmeas::parse_log "CHIPLOG read t=1.0 addr 3"}
check_error "parse_log: no time" {chipmeas::parse_log "CHIPLOG read addr=3"}
check_error "hexword: not hex" {chipmeas::hexword 12g4}
check_error "read_wave: missing file" {chipmeas::read_wave [file join $case nofile.txt]}
set tmp [file join [pwd] build tests]
file mkdir $tmp
set g [open [file join $tmp bad_wave.txt] w]; puts $g "time v(vrail)\n0 0.7\n1e-6 x7"; close $g
check_error "read_wave: garbled number" {chipmeas::read_wave [file join $tmp bad_wave.txt]}
set g [open [file join $tmp short_wave.txt] w]; puts $g "time v(vrail)\n0 0.7\n1e-6"; close $g
check_error "read_wave: short row" {chipmeas::read_wave [file join $tmp short_wave.txt]}
check_error "at: outside the record" {chipmeas::at $wave v(vrail) 1.0}
check_error "column: missing column" {chipmeas::column $wave v(nothere)}

# POST SCRIPT
set out [exec env SIGNOFF_DIR=$case SIGNOFF_VDD=1.2 tclsh [file join $root tb chip_post.tcl]]
check_eq "post: readback_errors" [regexp -line -inline {^readback_errors = .*$} $out] {{readback_errors = 1}}
check_eq "post: wake_ns" [regexp -line -inline {^wake_ns = .*$} $out] {{wake_ns = 202.80}}
check_eq "post: iret_na" [regexp -line -inline {^iret_na = .*$} $out] {{iret_na = 100.000}}
check_eq "post: rail_err_c14_mv sign" [regexp -line -inline {^rail_err_c14_mv = .*$} $out] {{rail_err_c14_mv = 5.00}}
set nowave [file join $tmp chip_nowave]
file mkdir $nowave
file copy -force [file join $case run.log] $nowave
set rc [catch {exec env SIGNOFF_DIR=$nowave SIGNOFF_VDD=1.2 tclsh [file join $root tb chip_post.tcl]} out2]
check_eq "post: missing waveforms fail" $rc 1
check_eq "post: missing waveforms print no figure" [regexp -line {^readback_errors = } $out2] 0

# a collapsed final-sleep rail gives no iret_na (the case's rail ends at 0.70 V, V(15))
set collapsed [file join $tmp chip_collapsed]
file mkdir $collapsed
file copy -force [file join $case run.log] $collapsed
set g [open [file join $case chip_wave.txt]]; set w [read $g]; close $g
set g [open [file join $collapsed chip_wave.txt] w]
puts -nonewline $g [regsub -all -line {^(1\.[25]00000000e-05) 0\.700000 } $w {\1 0.300000 }]
close $g
set rc [catch {exec env SIGNOFF_DIR=$collapsed SIGNOFF_VDD=1.2 tclsh [file join $root tb chip_post.tcl]} out4]
check_eq "post: collapsed sleep rail prints no iret_na" [regexp -line {^iret_na = } $out4] 0
check_eq "post: collapsed sleep rail says why" [regexp -line {^chip_post: no iret_na: the final-sleep rail is -400.0 mV off V\(15\)$} $out4] 1
check_eq "post: collapsed sleep rail prints its rail" [regexp -line -inline {^sleep_rail_mv = .*$} $out4] {{sleep_rail_mv = 300.00}}

# a figure that can't be made is left out and said, the others still printed
set nostop [file join $tmp chip_nostop]
file mkdir $nostop
file copy -force [file join $case chip_wave.txt] $nostop
set g [open [file join $nostop run.log] w]; puts $g [regsub -line {^CHIPLOG clock_stop .*$} $log {}]; close $g
set rc [catch {exec env SIGNOFF_DIR=$nostop SIGNOFF_VDD=1.2 tclsh [file join $root tb chip_post.tcl]} out3]
check_eq "post: no clock stop still exits 0" $rc 0
check_eq "post: no clock stop prints no iret_na" [regexp -line {^iret_na = } $out3] 0
check_eq "post: no clock stop says why" [regexp -line {^chip_post: no iret_na: no clock_stop line$} $out3] 1
check_eq "post: no clock stop keeps readback_errors" [regexp -line -inline {^readback_errors = .*$} $out3] {{readback_errors = 1}}

finish
