#!/usr/bin/env tclsh
namespace eval testing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases]
    variable scratch [file join $root build sizing test]
    variable limits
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

# SWEEP FOLDERS
# Every table of a single tt corner, made from the known cases. The pfet
# pairs are the nfet pairs renamed.
proc testing::copy_lines {from to {skip ""} {map {}}} {
    set channel [open $from r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set channel [open $to w]
    foreach line $lines {
        if {$skip ne "" && [string match $skip $line]} {
            continue
        }
        puts $channel [string map $map $line]
    }
    close $channel
}

proc testing::sweep_folder {name {leave_out ""}} {
    variable cases
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder

    set skip [expr {$leave_out eq "curve" ? "nfet_lvt\t*" : ""}]
    copy_lines [file join $cases ekv_known_mos.tsv] [file join $folder mos_tt.tsv] $skip
    set rows {}
    foreach l {5 10 20} {
        lappend rows [list res_high_po_0p69 tt 27 0.69 $l [expr {325.0 * $l / 0.69 + 520.0}]]
    }
    table::write [file join $folder res_tt.tsv] res tests/sizing/run.tcl $rows
    copy_lines [file join $cases ekv_known_pairs.tsv] [file join $folder mm_nfet.tsv]
    copy_lines [file join $cases ekv_known_pairs.tsv] [file join $folder mm_pfet.tsv] "" [list "nfet\t" "pfet\t"]
    if {$leave_out ne "pairs"} {
        copy_lines [file join $cases ekv_known_pairs_lvt.tsv] [file join $folder mm_nfet_lvt.tsv]
    }
    return $folder
}

file mkdir $testing::scratch
set testing::limits [file join $testing::scratch tt_only.limits.toml]
set channel [open $testing::limits w]
puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27"
close $channel

foreach file [lsort [glob -directory [file join $testing::root tests sizing] test_*.tcl]] {
    if {[catch {source $file} message]} {
        testing::report [file tail $file] 0 "stopped: $message"
    }
}

puts "$testing::passed passed, $testing::failed failed"
exit [expr {$testing::failed > 0}]
