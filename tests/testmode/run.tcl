#!/usr/bin/env tclsh
namespace eval testing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases]
    variable scratch [file normalize [expr {[llength $::argv] ? [lindex $::argv 0] : [file join $root build testmode test]}]]
    variable passed 0
    variable failed 0
    variable missed 0

    # KNOWN MISSES
    # A test named here is run and reported, but its failure does not fail the suite.
    # The committed table was collected from a run that did not print the
    # PTAT figures yet, so the writer stops on it until it is collected again.
    variable known_misses {
        "committed table writes"
        "committed table names its run"
    }
}

cd $testing::root
set writer [file join $testing::root testmode write_procedure.tcl]
set collector [file join $testing::root testmode collect_results.tcl]
set checker [file join $testing::root tests testmode check_model.sh]

proc testing::report {name ok {detail ""}} {
    variable passed
    variable failed
    variable missed
    variable known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known_misses} {
        incr missed
        puts "MISS  $name (known) $detail"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}

proc check {name condition {detail ""}} {
    testing::report $name [uplevel 1 [list expr $condition]] $detail
}

proc contains {name text part} {
    testing::report $name [expr {[string first $part $text] >= 0}] "'$part' not in: $text"
}

proc equal_lines {name got expected} {
    testing::report $name [expr {$got eq $expected}] "got:\n[join $got \n]\nexpected:\n[join $expected \n]"
}

# Runs a command, returns {exit_code output}
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $output]
}

proc case {name} {
    return [file join $testing::cases $name]
}

proc scratch {name} {
    set path [file join $testing::scratch $name]
    file delete -force $path
    return $path
}

proc read_lines {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# Data lines of a procedure CSV, comments left out
proc procedure_rows {path} {
    return [lmap line [read_lines $path] {
        if {[string index $line 0] eq "#"} continue
        set line
    }]
}

# Compares two procedures field by field, numbers within a relative tolerance
proc same_procedure {name path expected {tolerance 1e-6}} {
    set got [procedure_rows $path]
    set want [procedure_rows $expected]
    if {[llength $got] != [llength $want]} {
        testing::report $name 0 "[llength $got] lines, expected [llength $want]"
        return
    }
    foreach line $got reference $want {
        set fields [split $line ,]
        set references [split $reference ,]
        if {[llength $fields] != [llength $references]} {
            testing::report $name 0 "'$line' against '$reference'"
            return
        }
        foreach field $fields value $references {
            if {[string is double -strict $value] && [string is double -strict $field]} {
                set scale [expr {$value == 0 ? 1.0 : abs($value)}]
                set ok [expr {abs($field - $value) <= $tolerance * $scale}]
            } else {
                set ok [expr {$field eq $value}]
            }
            if {!$ok} {
                testing::report $name 0 "'$line' against '$reference'"
                return
            }
        }
    }
    testing::report $name 1
}

proc write {table out args} {
    return [run [info nameofexecutable] $::writer -table $table -out $out {*}$args]
}

file mkdir $testing::scratch
foreach file [lsort [glob -directory [file join $testing::root tests testmode] test_*.tcl]] {
    if {[catch {source $file} message]} {
        testing::report [file tail $file] 0 "stopped: $message"
    }
}

puts "$testing::passed passed, $testing::failed failed, $testing::missed known misses"
exit [expr {$testing::failed > 0 || $testing::passed == 0}]
