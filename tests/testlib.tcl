set ::tests_passed 0
set ::tests_failed 0
proc report {ok name {why ""}} {
    if {$ok} { incr ::tests_passed; puts "ok $name" } else { incr ::tests_failed; puts "not ok $name: $why" }
}
proc check_eq {name got want} {
    report [expr {$got eq $want}] $name "got '$got', want '$want'"
}
proc check_near {name got want tol} {
    if {![string is double -strict $got]} { report 0 $name "got '$got', not a number"; return }
    report [expr {abs($got - $want) <= $tol}] $name "got $got, want $want within $tol"
}
proc check_error {name script} {
    set rc [catch {uplevel 1 $script} msg]
    report [expr {$rc == 1}] $name "no error raised (returned '$msg')"
}
proc finish {} {
    puts "$::tests_passed passed, $::tests_failed failed"
    exit [expr {$::tests_failed > 0}]
}
