namespace eval chipmeas {
    variable code_v0 0.25    ;# V(c) = 0.25 V + 30 mV x c
    variable code_step 0.030
    variable hold_tol 0.015  ;# the rail during the hold within 15 mV of V(cal_code)
    variable dwell_tol 0.015 ;# the rail at each dwell end within 15 mV of V(c)
    variable sleep_tol 0.015 ;# the final-sleep rail within 15 mV of V(cal_code)
}

proc chipmeas::code_volts {c} {
    variable code_v0; variable code_step
    if {![string is integer -strict $c] || $c < 0 || $c > 15} { error "code_volts: bad code '$c'" }
    return [expr {$code_v0 + $code_step * $c}]
}

# CHIPLOG lines to a list of dicts {kind KIND t NS key value ...}
proc chipmeas::parse_log {text} {
    set events {}
    foreach line [split $text \n] {
        if {![regexp {^\s*CHIPLOG\s+(\S+)\s+(.*)$} $line -> kind rest]} continue
        set ev [dict create kind $kind]
        foreach field [regexp -all -inline {\S+} $rest] {
            if {![regexp {^([a-z_]+)=(\S+)$} $field -> k v]} { error "parse_log: garbled field '$field' in: $line" }
            dict set ev $k $v
        }
        if {![dict exists $ev t] || ![string is double -strict [dict get $ev t]]} {
            error "parse_log: no time in: $line"
        }
        lappend events $ev
    }
    return $events
}

proc chipmeas::events_of {events kind} {
    set out {}
    foreach ev $events { if {[dict get $ev kind] eq $kind} { lappend out $ev } }
    return $out
}

proc chipmeas::hexword {s} {
    if {![regexp {^[0-9a-fA-F]{4}$} $s]} { error "hexword: not a 16-bit word: '$s'" }
    return [expr {"0x$s" + 0}]
}

proc chipmeas::popcount {x} {
    set n 0
    for {set i 0} {$i < 16} {incr i} { if {($x >> $i) & 1} { incr n } }
    return $n
}

# wrdata file (wr_singlescale, wr_vecnames) to a dict of columns, time first
proc chipmeas::read_wave {path} {
    if {![file exists $path]} { error "read_wave: no waveform file $path" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] < 2} { error "read_wave: no header in $path" }
    set cols [dict create]
    foreach n $header { dict set cols $n {} }
    set nrow 0
    foreach line [lrange $lines 1 end] {
        set vals [regexp -all -inline {\S+} $line]
        if {![llength $vals]} continue
        if {[llength $vals] != [llength $header]} { error "read_wave: row [expr {$nrow + 2}] has [llength $vals] values, not [llength $header]" }
        foreach n $header v $vals {
            if {![string is double -strict $v]} { error "read_wave: '$v' is not a number" }
            dict lappend cols $n $v
        }
        incr nrow
    }
    if {$nrow < 2} { error "read_wave: fewer than two rows in $path" }
    return $cols
}

proc chipmeas::column {wave name} {
    if {![dict exists $wave $name]} { error "column: no column '$name' (have: [dict keys $wave])" }
    return [dict get $wave $name]
}

# column y at time t, interpolated
proc chipmeas::at {wave y t} {
    set ts [column $wave time]; set ys [column $wave $y]
    if {$t < [lindex $ts 0] || $t > [lindex $ts end]} { error "at: t=$t outside the record" }
    set n [llength $ts]
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $ts $lo]; set t1 [lindex $ts $hi]
    set y0 [lindex $ys $lo]; set y1 [lindex $ys $hi]
    if {$t1 == $t0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# time-weighted mean of column y over [ta, tb]
proc chipmeas::mean {wave y ta tb} {
    if {$tb <= $ta} { error "mean: empty window" }
    set ts [column $wave time]; set ys [column $wave $y]
    if {$ta < [lindex $ts 0] || $tb > [lindex $ts end]} { error "mean: window outside the record" }
    set pts [list [list $ta [at $wave $y $ta]]]
    foreach t $ts v $ys { if {$t > $ta && $t < $tb} { lappend pts [list $t $v] } }
    lappend pts [list $tb [at $wave $y $tb]]
    set area 0.0
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] t0 v0
        lassign [lindex $pts $i] t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($tb - $ta)}]
}

# largest |y - ref| over [ta, tb]
proc chipmeas::max_dev {wave y ref ta tb} {
    set ts [column $wave time]; set ys [column $wave $y]
    set worst [expr {abs([at $wave $y $ta] - $ref)}]
    foreach t $ts v $ys {
        if {$t >= $ta && $t <= $tb} { set d [expr {abs($v - $ref)}]; if {$d > $worst} { set worst $d } }
    }
    set d [expr {abs([at $wave $y $tb] - $ref)}]
    if {$d > $worst} { set worst $d }
    return $worst
}

# Time after t0 from which y stays within 10% of VDD of level up to t1, or -1 if outside at t1.
proc chipmeas::settle_time {wave y level vdd t0 t1} {
    set band [expr {0.1 * $vdd}]
    if {abs([at $wave $y $t1] - $level) > $band} { return -1 }
    set last $t0
    set ts [column $wave time]; set ys [column $wave $y]
    set prev_t $t0; set prev_v [at $wave $y $t0]
    foreach t $ts v $ys {
        if {$t <= $t0} continue
        if {$t > $t1} break
        if {abs($v - $level) > $band} {
            set last $t
        } elseif {abs($prev_v - $level) > $band} {
            # entered the band between prev and t: interpolate the crossing
            set edge [expr {$v > $prev_v ? $level - $band : $level + $band}]
            if {$v != $prev_v} {
                set last [expr {$prev_t + ($edge - $prev_v) * ($t - $prev_t) / ($v - $prev_v)}]
            } else { set last $t }
        }
        set prev_t $t; set prev_v $v
    }
    return $last
}

# Final-sleep rail error in volts. A rail off its code raises an error, since its current
# is then no retention current at the calibrated rail.
proc chipmeas::sleep_rail_err {v cal_code} {
    variable sleep_tol
    if {![string is double -strict $v]} { error "sleep_rail_err: rail '$v' is not a number" }
    set e [expr {$v - [code_volts $cal_code]}]
    if {abs($e) > $sleep_tol} {
        error [format "the final-sleep rail is %.1f mV off V(%d)" [expr {$e * 1e3}] $cal_code]
    }
    return $e
}

# readback errors and their causes
proc chipmeas::readback {events hold_err dwell_errs} {
    variable hold_tol; variable dwell_tol
    set cal [events_of $events cal_done]
    if {[llength $cal] != 1} { error "readback: [llength $cal] cal_done lines (the calibration did not finish once)" }
    set cal [lindex $cal 0]
    set bits 0
    set why {}
    set reads [events_of $events read]
    for {set a 0} {$a < 16} {incr a} {
        set found 0
        foreach r $reads {
            if {[dict get $r addr] == $a} {
                set found 1
                incr bits [popcount [expr {[hexword [dict get $r word]] ^ [hexword [dict get $r expect]]}]]
                break
            }
        }
        if {!$found} { incr bits 16; lappend why "word $a never read" }
    }
    if {[dict get $cal cal_over]} { set bits 256; lappend why "cal_over: the rail never left full supply" }
    if {$hold_err > $hold_tol} { set bits 256; lappend why [format "hold rail %.1f mV off its code" [expr {$hold_err * 1e3}]] }
    foreach {c e} $dwell_errs {
        if {$e > $dwell_tol} { set bits 256; lappend why [format "code %d dwell rail %.1f mV off" $c [expr {$e * 1e3}]] }
    }
    return [dict create errors $bits why $why]
}
