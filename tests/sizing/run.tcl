#!/usr/bin/env tclsh
namespace eval testing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build sizing test]
    variable passed 0
    variable failed 0
}

source [file join $testing::root sizing size.tcl]

proc testing::report {name ok {detail ""}} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

proc check {name condition} {
    testing::report $name [uplevel 1 [list expr $condition]]
}

proc equal {name value expected} {
    testing::report $name [expr {$value eq $expected}] "got '$value', expected '$expected'"
}

# Relative tolerance, or absolute when the expected value is zero
proc near {name value expected tolerance} {
    set scale [expr {$expected == 0 ? 1.0 : abs($expected)}]
    set ok [expr {abs($value - $expected) <= $tolerance * $scale}]
    testing::report $name $ok [format "got %.6g, expected %.6g within %g" $value $expected $tolerance]
}

# Runs a script of tclsh, returns {exit_code output}
proc run_script {args} {
    set code [catch {exec [info nameofexecutable] {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    return [list $code $output]
}

file mkdir $testing::scratch
foreach file [lsort [glob -directory [file join $testing::root tests sizing] test_*.tcl]] {
    if {[catch {source $file} message]} {
        testing::report [file tail $file] 0 "stopped: $message"
    }
}

puts "$testing::passed passed, $testing::failed failed"
exit [expr {$testing::failed > 0}]
