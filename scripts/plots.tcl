#!/usr/bin/env tclsh
set root [file normalize [file dirname [info script]]/..]
cd $root
set run build/signoff/sweepkeep
if {[llength $argv] > 0} { set run [lindex $argv 0] }
set drvsweep ""
if {[llength $argv] > 1} { set drvsweep [lindex $argv 1] }
if {[llength $argv] > 2} { puts stderr "usage: plots.tcl ?RUN? ?DRVSWEEP?"; exit 1 }
set corners {tt ss_cold ff_hot sf_cold fs_hot}
set samples 10
set floor 0.0025                           ;# make drvsweep's array sweep floor in V
set spec $run/spec
set convert [auto_execok convert]
if {$convert eq ""} { puts stderr "plots: ImageMagick's convert is not on PATH"; exit 1 }
file mkdir build/plots
set made {}

proc fail {text} {
    puts stderr "plots: $text"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} { fail "no $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { fail "$path is empty" }
    return $text
}

# One line NAME = NUMBER, exactly once.
proc figure {text name path} {
    set hits [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $hits] != 2} { fail "$path holds [expr {[llength $hits] / 2}] lines '$name = ', not one" }
    set value [lindex $hits 1]
    if {![finite $value]} { fail "$path: $name = $value is not a number" }
    return $value
}

# A finite number; string is double also takes nan, inf and an overflow.
proc finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {[catch {expr {double($value)}} number]} { return 0 }
    expr {$number == $number && abs($number) < 1e300}
}

proc code_volts {code} { expr {0.25 + 0.03 * $code} }

# SVG
# 800 x 450 pixels, the plot area inside the margins.
set width 800
set height 450
set left 80
set right 770
set top 50
set bottom 395

proc begin {title} {
    global svg width height
    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">\n"
    append svg "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>\n"
    text [expr {$width / 2}] 22 $title 15 middle
}

proc range {x0 x1 y0 y1} {
    global xmin xmax ymin ymax
    lassign [list $x0 $x1 $y0 $y1] xmin xmax ymin ymax
}

proc px {x} {
    global xmin xmax left right
    format %.1f [expr {$left + ($x - $xmin) * ($right - $left) / double($xmax - $xmin)}]
}

proc py {y} {
    global ymin ymax top bottom
    format %.1f [expr {$bottom - ($y - $ymin) * ($bottom - $top) / double($ymax - $ymin)}]
}

proc esc {string} { string map {& &amp; < &lt; > &gt;} $string }

proc text {x y string {size 12} {anchor start} {colour #000000}} {
    global svg
    append svg "<text x=\"$x\" y=\"$y\" font-family=\"DejaVu Sans\" font-size=\"$size\"\
        text-anchor=\"$anchor\" fill=\"$colour\">[esc $string]</text>\n"
}

# ImageMagick's own renderer draws no stroke unless stroke-opacity and fill are given.
proc line {x0 y0 x1 y1 colour {stroke 1} {dash ""}} {
    global svg
    set extra [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
    append svg "<line x1=\"$x0\" y1=\"$y0\" x2=\"$x1\" y2=\"$y1\" fill=\"none\" stroke=\"$colour\"\
        stroke-width=\"$stroke\" stroke-opacity=\"1\"$extra/>\n"
}

proc polyline {points colour {stroke 1.2}} {
    global svg
    append svg "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\"\
        stroke-width=\"$stroke\" stroke-opacity=\"1\"/>\n"
}

proc box {x0 y0 x1 y1 fill} {
    global svg
    set x [expr {min($x0, $x1)}]
    set y [expr {min($y0, $y1)}]
    set w [expr {abs($x1 - $x0)}]
    set h [expr {abs($y1 - $y0)}]
    append svg "<rect x=\"$x\" y=\"$y\" width=\"$w\" height=\"$h\" fill=\"$fill\"\
        stroke=\"#000000\" stroke-width=\"0.8\" stroke-opacity=\"1\"/>\n"
}

proc dot {x y colour {radius 3.5} {open 0}} {
    global svg
    if {$open} {
        append svg "<circle cx=\"$x\" cy=\"$y\" r=\"$radius\" fill=\"#ffffff\" stroke=\"$colour\"\
            stroke-width=\"1.3\" stroke-opacity=\"1\"/>\n"
    } else {
        append svg "<circle cx=\"$x\" cy=\"$y\" r=\"$radius\" fill=\"$colour\"/>\n"
    }
}

# Frame, grid and y ticks; yticks is a list of {value label}.
proc frame {yticks ylabel} {
    global left right top bottom
    foreach tick $yticks {
        lassign $tick value label
        set y [py $value]
        line $left $y $right $y #dddddd 0.8
        line [expr {$left - 5}] $y $left $y #000000
        text [expr {$left - 8}] [expr {$y + 4}] $label 11 end
    }
    line $left $top $right $top #000000
    line $left $bottom $right $bottom #000000
    line $left $top $left $bottom #000000
    line $right $top $right $bottom #000000
    text [expr {$left - 8}] [expr {$top - 10}] $ylabel 12 start
}

proc xticks {xticks xlabel} {
    global top bottom left right
    foreach tick $xticks {
        lassign $tick value label
        set x [px $value]
        line $x $top $x $bottom #dddddd 0.8
        line $x $bottom $x [expr {$bottom + 5}] #000000
        text $x [expr {$bottom + 18}] $label 11 middle
    }
    text [expr {($left + $right) / 2}] [expr {$bottom + 40}] $xlabel 12 middle
}

# The SVG and PNG into build/plots; doc/ gets the PNGs once every plot is made.
proc finish {name} {
    global svg convert made
    append svg "</svg>\n"
    set file build/plots/$name.svg
    set f [open $file w]
    puts -nonewline $f $svg
    close $f
    set png doc/$name.png
    set new build/plots/$name.png
    file delete -force $new
    if {[catch {exec {*}$convert $file -strip PNG8:$new 2>@1} text] || ![file exists $new]} {
        fail "convert made no $new from $file: $text"
    }
    set size [file size $new]
    if {$size > 100000} { fail "$new is $size bytes, over 100 kB" }
    lappend made $new $png $size
}

# CALIBRATION WAVEFORM
# The rail of the tt chip run, with the code of each dwell and the run's events.
set dir $spec/chip/tt
set wave $dir/chip_wave.txt
set lines [split [string trim [slurp $wave]] \n]
set header [lindex $lines 0]
if {[lrange $header 0 2] ne {time v(vrail) i(vamm)}} { fail "$wave: header '[lrange $header 0 2]' is not time v(vrail) i(vamm)" }
set columns [llength $header]
set times {}
set rails {}
set last -1
set number 1
foreach row [lrange $lines 1 end] {
    incr number
    if {[catch {llength $row} count] || $count != $columns} { fail "$wave line $number: not $columns columns" }
    lassign $row time rail
    if {![finite $time] || ![finite $rail]} { fail "$wave line $number: not a number" }
    if {$time <= $last} { fail "$wave line $number: time does not increase" }
    set last $time
    lappend times [expr {$time * 1e6}]
    lappend rails $rail
}
if {[llength $times] < 1000} { fail "$wave holds [llength $times] points, too few for a whole run" }

set log [slurp $dir/run.log]
set post [slurp $dir/post.log]
set cal_code [figure $post cal_code $dir/post.log]
set trip_code [figure $post trip_code $dir/post.log]
set dwells [regexp -all -inline -line {^CHIPLOG dwell_end t=(\S+) code=(\d+)$} $log]
if {[llength $dwells] == 0} { fail "$dir/run.log holds no dwell_end" }
set events {}
foreach event {cal_done sleep hold_start wake sleep2 clock_stop} {
    if {![regexp -line "^CHIPLOG $event t=(\\S+)" $log -> t] || ![finite $t]} {
        fail "$dir/run.log holds no $event"
    }
    dict set events $event [expr {$t / 1000.0}]
}
set end [lindex $times end]
if {$end < [dict get $events clock_stop]} { fail "$wave ends at $end us, before the clock stops" }

begin "Rail of the chip run at tt over the whole run"
set xmax [expr {10 * ceil($end / 10.0)}]
range 0 $xmax 0 1.3
set ticks {}
foreach v {0 0.2 0.4 0.6 0.8 1.0 1.2} { lappend ticks [list $v [format %.1f $v]] }
frame $ticks "V(VRAIL) (V)"
set ticks {}
for {set t 0} {$t <= $xmax} {incr t 10} { lappend ticks [list $t $t] }
xticks $ticks "time (us)"

# Each pixel column keeps its lowest and highest point, so no read pulse is lost.
set points {}
set column ""
foreach t $times v $rails {
    set x [expr {int([px $t])}]
    if {$x ne $column} {
        if {$column ne ""} { lappend points "$column,[py $low]" "$column,[py $high]" }
        set column $x
        set low $v
        set high $v
    } else {
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
}
lappend points "$column,[py $low]" "$column,[py $high]"
polyline $points #1f5fa8

foreach {all t code} $dwells {
    set x1 [px [expr {$t / 1000.0}]]
    set x0 [expr {$x1 - 8}]
    set y [py [code_volts $code]]
    set colour [expr {$code == $trip_code ? "#c0302a" : "#000000"}]
    line $x0 $y $x1 $y $colour 2
    text [expr {$x1 - 4}] [expr {$y + 14}] $code 10 middle $colour
}
set hold0 [px [dict get $events hold_start]]
set hold1 [px [dict get $events wake]]
set y [py [code_volts $cal_code]]
line $hold0 $y $hold1 $y #2a8a3a 2
text $hold0 [expr {$y + 16}] "hold, code $cal_code" 10 start #2a8a3a
foreach {event label side} {cal_done cal_done end sleep sleep start wake wake end sleep2 sleep start clock_stop "clock stops" start} {
    set x [px [dict get $events $event]]
    line $x [py 1.25] $x [py 0.75] #888888 0.8 "3,3"
    set shift [expr {$side eq "end" ? -3 : 3}]
    text [expr {$x + $shift}] [py 1.27] $label 10 $side #444444
}
text [px 2] [py 0.12] "Dwell-end codes in black, trip code $trip_code in red, sleep at cal_code $cal_code." 11 start
finish plot_calibration

# CANARY TRIP AGAINST THE ARRAY
# Every draw at every corner; a run folder without all of them gives no plot.
set trips {}
set drvs {}
set floors {}
foreach corner $corners {
    for {set n 1} {$n <= $samples} {incr n} {
        if {$drvsweep eq ""} {
            set path $spec/drv/${corner}_sample_$n/run.log
        } else {
            set path $drvsweep/$corner/spec/drv/${corner}_drv_floor_${floor}_sample_$n/run.log
        }
        set text [slurp $path]
        dict lappend trips $corner [figure $text canary_trip_mv $path]
        dict lappend drvs $corner [figure $text array_drv_mv $path]
        dict lappend floors $corner [figure $text array_drv_at_floor $path]
    }
}
set sleeps {}
foreach corner $corners {
    set path $spec/chip/$corner/post.log
    dict set sleeps $corner [figure [slurp $path] cal_code $path]
}

set source [expr {$drvsweep eq "" ? "drv runs" : "make drvsweep"}]
begin "Canary trip and array retention voltage, $samples draws a corner ($source)"
set low 1e9
set high -1e9
foreach corner $corners {
    foreach v [concat [dict get $trips $corner] [dict get $drvs $corner]] {
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    set high [expr {max($high, 1000 * [code_volts [dict get $sleeps $corner]])}]
}
set ymin [expr {50 * floor(($low - 60) / 50.0)}]
if {$ymin < 0} { set ymin 0 }
set ymax [expr {50 * ceil(($high + 90) / 50.0)}]
range 0 [llength $corners] $ymin $ymax
set ticks {}
set step [expr {$ymax - $ymin > 600 ? 100 : 50}]
for {set v $ymin} {$v <= $ymax} {set v [expr {$v + $step}]} { lappend ticks [list $v [format %.0f $v]] }
frame $ticks "rail (mV)"
set index 0
foreach corner $corners {
    set x [px [expr {$index + 0.5}]]
    text $x [expr {$bottom + 18}] $corner 11 middle
    if {$index > 0} { line [px $index] $top [px $index] $bottom #bbbbbb 0.8 }
    incr index
}
text [expr {($left + $right) / 2}] [expr {$bottom + 40}] "corner, draws 1-$samples left to right" 12 middle

set index 0
foreach corner $corners {
    set worst [tcl::mathfunc::max {*}[dict get $drvs $corner]]
    set limit [expr {$worst + 40}]
    line [px [expr {$index + 0.05}]] [py $limit] [px [expr {$index + 0.95}]] [py $limit] #c0302a 1.3 "5,3"
    set sleep [expr {1000 * [code_volts [dict get $sleeps $corner]]}]
    line [px [expr {$index + 0.05}]] [py $sleep] [px [expr {$index + 0.95}]] [py $sleep] #2a8a3a 1.5
    set n 0
    foreach trip [dict get $trips $corner] drv [dict get $drvs $corner] atfloor [dict get $floors $corner] {
        set x [px [expr {$index + 0.1 + 0.8 * $n / double($samples - 1)}]]
        dot $x [py $trip] #1f5fa8
        dot $x [py $drv] #555555 3 [expr {$atfloor != 0}]
        incr n
    }
    incr index
}
set y [expr {$top + 16}]
dot [expr {$left + 12}] [expr {$y - 4}] #1f5fa8
text [expr {$left + 20}] $y "canary_trip_mv" 11
dot [expr {$left + 132}] [expr {$y - 4}] #555555 3 1
text [expr {$left + 142}] $y "array_drv_mv (open: every cell held to the floor)" 11
line [expr {$left + 430}] [expr {$y - 4}] [expr {$left + 455}] [expr {$y - 4}] #c0302a 1.3 "5,3"
text [expr {$left + 460}] $y "highest array_drv + 40 mV" 11
set y [expr {$y + 16}]
line [expr {$left + 6}] [expr {$y - 4}] [expr {$left + 18}] [expr {$y - 4}] #2a8a3a 1.5
text [expr {$left + 22}] $y "chip run's sleep rail V(cal_code), nominal devices" 11
finish plot_canary_margin

# RETENTION CURRENT BY CORNER
# iret_na of each corner's chip run, final sleep, on a log scale.
set currents {}
foreach corner $corners {
    set path $spec/chip/$corner/post.log
    set text [slurp $path]
    set current [figure $text iret_na $path]
    if {$current <= 0} { fail "$path: iret_na = $current is not above 0" }
    dict set currents $corner [list $current [figure $text cal_code $path] [figure $text sleep_rail_mv $path]]
}
begin "Array and canary retention current at the calibrated rail, chip runs"
range 0 [llength $corners] -2 3
set ticks {}
foreach {v label} {-2 0.01 -1 0.1 0 1 1 10 2 100 3 1000} { lappend ticks [list $v $label] }
frame $ticks "iret_na (nA)"
set index 0
foreach corner $corners {
    lassign [dict get $currents $corner] current code rail
    set x0 [px [expr {$index + 0.25}]]
    set x1 [px [expr {$index + 0.75}]]
    set y [py [expr {log10($current)}]]
    box $x0 [py -2] $x1 $y #9cbfe0
    set x [px [expr {$index + 0.5}]]
    text $x [expr {$y - 6}] [format %.3g $current] 11 middle
    text $x [expr {$bottom + 18}] $corner 11 middle
    text $x [expr {$bottom + 33}] "code $code, [format %.0f $rail] mV" 10 middle #444444
    incr index
}
foreach {limit label colour} {150 "limit 150 nA (ff_hot)" #c0302a 80 "stretch 80 nA" #d08a20} {
    set y [py [expr {log10($limit)}]]
    line $left $y $right $y $colour 1.3 "6,4"
    text [expr {$right - 4}] [expr {$y - 4}] $label 10 end $colour
}
finish plot_retention_current

# DOC
foreach {new png size} $made {
    file copy -force $new $png
    puts "plots: wrote $png ($size bytes)"
}
