#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} else {
    set out build/rtl_bench
}
file mkdir $out

proc die {msg} {
    puts stderr "rtl_bench: $msg"
    exit 1
}

# BUILD
set runs {
    sk_ctrl_tb    {tb/rtl/sk_ctrl_tb.sv tb/rtl/sk_ctrl_unit.sv model/sk_macro_model.sv rtl/sk_ctrl.sv}
    sk_ctrl_reset {tb/rtl/sk_ctrl_reset.sv rtl/sk_ctrl.sv}
}
foreach {top files} $runs {
    file delete $out/$top
    if {[catch {exec iverilog -g2012 -Wall -o $out/$top -s $top {*}$files 2>@1} msg]} {
        die "iverilog failed for $top\n$msg"
    }
    if {![file exists $out/$top]} { die "iverilog wrote no $out/$top" }
}

# RUN
# Each run must print its own figure exactly once, and nothing else that reads as a figure.
set figures {sk_ctrl_tb failures sk_ctrl_reset reset_unknowns}
set found {}
foreach {top name} $figures {
    if {[catch {exec vvp -n $out/$top 2>@1} log]} {
        puts $log
        die "vvp failed for $top"
    }
    set value {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S*)\s*$} $line -> key number]} {
            if {$key ne $name} { die "$top printed an unexpected figure line: $line" }
            if {![string is digit -strict $number]} { die "$top printed a garbled figure: $line" }
            if {$value ne ""} { die "$top printed $name twice" }
            set value $number
            continue
        }
        if {[regexp {=} $line]} { die "$top printed a line that reads as a figure: $line" }
        puts $line
    }
    if {$value eq ""} { die "$top printed no $name" }
    lappend found $name $value
}

foreach {name value} $found {
    puts "$name = $value"
}
