#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
file mkdir build/rtl
if {[catch {exec iverilog -g2012 -Wall -o build/rtl/sk_chip_host tb/sk_chip_host.sv rtl/sk_ctrl.sv 2>@1} msg]} {
    puts stderr "rtl: iverilog failed\n$msg"; exit 1
}
puts "rtl: build/rtl/sk_chip_host"
