#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
set corners {tt ss_cold ff_hot sf_cold fs_hot}
set floor 0.0025
set samples 10
set out build/drvsweep
file mkdir $out

# SWEEPS
# The drv bench with its array sweep taken down to 2.5 mV, the row's own ten draws.
set rows {}
set failed 0
foreach corner $corners {
    set dir $out/$corner
    if {[catch {exec signoff sim signoff/sweepkeep.toml drv --corner $corner --samples $samples \
            -j 8 --at drv_floor=$floor --out $dir 2>@1} text]} {
        puts stderr "drvsweep: signoff sim failed at $corner\n$text"
        exit 1
    }
    set drv {}
    set trip {}
    set margin {}
    set atfloor 0
    for {set n 1} {$n <= $samples} {incr n} {
        set log $dir/spec/drv/${corner}_drv_floor_${floor}_sample_$n/run.log
        if {![file exists $log]} { puts stderr "drvsweep: no $log"; set failed 1; continue }
        set f [open $log]; set text [read $f]; close $f
        set got {}
        foreach name {array_drv_mv array_drv_at_floor canary_trip_mv margin_mv} {
            if {[regexp -line "^$name = (\\S+)\$" $text -> value] && [string is double -strict $value]} {
                dict set got $name $value
            } else {
                puts stderr "drvsweep: $corner sample $n printed no $name"
                set failed 1
            }
        }
        if {[dict size $got] < 4} continue
        lappend drv [dict get $got array_drv_mv]
        lappend trip [dict get $got canary_trip_mv]
        lappend margin [dict get $got margin_mv]
        if {[dict get $got array_drv_at_floor] != 0} { incr atfloor }
    }
    if {[llength $drv] == 0} continue
    set drv [lsort -real $drv]
    set trip [lsort -real $trip]
    set margin [lsort -real $margin]
    lappend rows [list $corner [llength $drv] [lindex $drv 0] [lindex $drv end] $atfloor \
        [lindex $trip 0] [lindex $trip end] [lindex $margin 0]]
}

# TABLE
set table "| corner | samples | array_drv_mv, lowest | array_drv_mv, highest | at the floor | canary_trip_mv | margin_mv, least |\n"
append table "|---|---|---|---|---|---|---|\n"
foreach row $rows {
    lassign $row corner count low high atfloor triplow triphigh least
    append table "| $corner | $count | $low | $high | $atfloor | $triplow-$triphigh | $least |\n"
}
set f [open $out/summary.md w]; puts -nonewline $f $table; close $f
puts -nonewline $table
puts "drvsweep: floor $floor V, extracted sk_array, draws 1-$samples; table in $out/summary.md"
if {$failed} { puts stderr "drvsweep: some samples gave no figure"; exit 1 }
