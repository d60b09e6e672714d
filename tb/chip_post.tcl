#!/usr/bin/env tclsh
source [file join [file dirname [info script]] chip_meas.tcl]

# One group of figures; on a failure, why and none of its figures
proc group {names body} {
    if {[catch {uplevel 1 $body} msg]} {
        puts "chip_post: no [join $names {, }]: $msg"
        return 0
    }
    return 1
}

proc main {} {
    foreach v {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($v)]} { error "$v is not set" }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set f [open [file join $dir run.log]]; set log [read $f]; close $f
    set ev [chipmeas::parse_log $log]
    set wave [chipmeas::read_wave [file join $dir chip_wave.txt]]
    set rail v(vrail)

    group {canary_word_cN rail_err_cN_mv rail_err_max_mv} {
        # canary words and dwell-end rails
        foreach s [chipmeas::events_of $ev step] {
            puts [format "canary_word_c%d = %d" [dict get $s code] [chipmeas::hexword [dict get $s word]]]
        }
        set dwell_errs {}
        set worst 0.0
        foreach d [chipmeas::events_of $ev dwell_end] {
            set c [dict get $d code]
            # the rail just before CAP_EN falls at the dwell's end
            set t [expr {[dict get $d t] * 1e-9 - 2e-9}]
            set e [expr {[chipmeas::at $wave $rail $t] - [chipmeas::code_volts $c]}]
            puts [format "rail_err_c%d_mv = %.2f" $c [expr {$e * 1e3}]]
            lappend dwell_errs $c [expr {abs($e)}]
            if {abs($e) > $worst} { set worst [expr {abs($e)}] }
        }
        if {![llength $dwell_errs]} { error "no dwell_end line" }
        puts [format "rail_err_max_mv = %.2f" [expr {$worst * 1e3}]]
    }

    group {cal_code trip_code cal_under cal_over} {
        set cal [chipmeas::events_of $ev cal_done]
        if {[llength $cal] != 1} { error "the calibration did not finish (no cal_done line)" }
        set cal [lindex $cal 0]
        foreach k {cal_code trip_code cal_under cal_over} { puts "$k = [dict get $cal $k]" }
        set cal_code [dict get $cal cal_code]
    }

    group {hold_rail_err_mv hold_bitlines} {
        # hold rail and bitlines
        set hs [chipmeas::events_of $ev hold_start]
        set wk [chipmeas::events_of $ev wake]
        if {[llength $hs] != 1 || [llength $wk] != 1} { error "[llength $hs] hold_start and [llength $wk] wake lines, not one each" }
        set t_hold [expr {[dict get [lindex $hs 0] t] * 1e-9}]
        set t_wake [expr {[dict get [lindex $wk 0] t] * 1e-9}]
        if {$t_wake - $t_hold < 4.99e-6} { error "the hold lasted [expr {($t_wake - $t_hold) * 1e6}] us, not 5" }
        set hold_err [chipmeas::max_dev $wave $rail [chipmeas::code_volts $cal_code] $t_hold $t_wake]
        puts [format "hold_rail_err_mv = %.2f" [expr {$hold_err * 1e3}]]
        set tm [expr {0.5 * ($t_hold + $t_wake)}]
        foreach n {wbl0 wblb0 rbl0} {
            puts [format "hold_%s_mv = %.2f" $n [expr {[chipmeas::at $wave $n $tm] * 1e3}]]
        }
    }

    group {readback_errors} {
        set rb [chipmeas::readback $ev $hold_err $dwell_errs]
        foreach w [dict get $rb why] { puts "chip_post: counted as errors: $w" }
        puts "readback_errors = [dict get $rb errors]"
    }

    group {wake_ns} {
        # wake to the first correct read, Q within 10% of its level
        set t_q -1
        foreach r [chipmeas::events_of $ev read] {
            if {[dict get $r word] ne [dict get $r expect]} continue
            set a [dict get $r addr]
            set clk_ev {}
            foreach c [chipmeas::events_of $ev read_clk] { if {[dict get $c addr] == $a} { set clk_ev $c } }
            if {$clk_ev eq {}} { error "read of word $a has no read_clk line" }
            set t0 [expr {[dict get $clk_ev t] * 1e-9}]
            set t1 [expr {[dict get $r t] * 1e-9}]
            set x [chipmeas::hexword [dict get $r expect]]
            set t_q $t0
            for {set b 0} {$b < 16} {incr b} {
                set level [expr {(($x >> $b) & 1) ? $vdd : 0.0}]
                set ts [chipmeas::settle_time $wave v(q$b) $level $vdd $t0 $t1]
                if {$ts < 0} { error "Q$b of word $a is not at its level when the logic took it" }
                if {$ts > $t_q} { set t_q $ts }
            }
            break
        }
        if {$t_q < 0} { error "no correct read after the wake" }
        puts [format "wake_ns = %.2f" [expr {($t_q - $t_wake) * 1e9}]]
    }

    group {iret_na} {
        # retention current, clock stopped and settled
        set cs [chipmeas::events_of $ev clock_stop]
        if {[llength $cs] != 1} { error "no clock_stop line" }
        set t_stop [expr {[dict get [lindex $cs 0] t] * 1e-9}]
        set t_end [lindex [chipmeas::column $wave time] end]
        if {$t_end - $t_stop < 5e-6} { error "only [expr {($t_end - $t_stop) * 1e6}] us after the clock stopped" }
        set i1 [chipmeas::mean $wave i(vamm) [expr {$t_end - 1e-6}] $t_end]
        set i0 [chipmeas::mean $wave i(vamm) [expr {$t_end - 2e-6}] [expr {$t_end - 1e-6}]]
        if {abs($i1 - $i0) > 0.05 * abs($i1)} {
            error [format "the rail current has not settled (%.2f nA then %.2f nA)" [expr {$i0 * 1e9}] [expr {$i1 * 1e9}]]
        }
        set v_end [chipmeas::at $wave $rail $t_end]
        puts [format "sleep_rail_mv = %.2f" [expr {$v_end * 1e3}]]
        chipmeas::sleep_rail_err $v_end $cal_code
        puts [format "iret_na = %.3f" [expr {$i1 * 1e9}]]
    }
}

if {[catch main msg]} {
    puts stderr $msg
    exit 1
}
