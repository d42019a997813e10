#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here results.tcl]

namespace eval procedure {
    variable root [file dirname $::here]
    variable usage "usage: write_procedure.tcl -table FILE -out DIR \[-config FILE\]"
    variable corners {tt slow fast}
    variable force_v 0.6        ;# V on atest, as benches/testpin.sp forces it
    variable wake_margin 2.0    ;# times the worst wake-up, then whole microseconds
    variable powerdown_row test_powerdown_step
    variable ptat_row operating.i_ptat_ua
    variable ptat_powerdown_row testpin.atest_pd_ptat_na

    # STEPS
    # Strobe by strobe as rtl/test_sequencer.sv steps: tsel bits 6 to 0.
    variable steps {
        {1  isnk0 0000001 0 0 output}
        {2  isnk1 0000010 0 0 output}
        {3  isnk2 0000100 0 0 output}
        {4  isnk3 0001000 0 0 output}
        {5  isrc0 0010000 0 0 output}
        {6  isrc1 0100000 0 0 output}
        {7  iptat 1000000 0 0 ptat}
        {8  isnk0 0000001 1 0 powerdown}
        {9  iptat 1000000 1 0 powerdown}
        {10 none  0000000 0 1 none}
    }
}

proc procedure::options {arguments} {
    variable usage
    return [results::options $usage $arguments {-table -out -config} {-table -out}]
}

proc procedure::root_path {path} {
    variable root
    return [file join $root $path]
}

# LIMIT OF A ROW
# Finds the [[spec]] table of a row in a configuration or the files it
# includes, and returns its max in nA with the file that holds it.
proc procedure::limit {config row} {
    set pending [list $config]
    set read {}
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {![file exists $path]} {
            results::fail "$path: no such configuration"
        }
        lappend read $path
        set channel [open $path r]
        set lines [split [::read $channel] \n]
        close $channel

        set block ""
        set number 0
        foreach line [concat $lines {{[end]}}] {
            incr number
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                if {[dict exists $block name] && [dict get $block name] eq $row && [dict get $block kind] eq "\[\[spec\]\]"} {
                    return [list [limit_value $path $block $row] $path]
                }
                set block [dict create kind $line line $number]
                continue
            }
            if {![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
                continue
            }
            if {$block eq "" && $key eq "include"} {
                if {![regexp {^"([^"]+)"$} $value -> included]} {
                    results::fail "$path:$number: include is not a single quoted path"
                }
                lappend pending [root_path $included]
                continue
            }
            if {$block ne ""} {
                dict set block $key [string trim $value {"}]
            }
        }
    }
    results::fail "[join $read {, }]: no \[\[spec\]\] named $row"
}

proc procedure::limit_value {path block row} {
    set scales {pA 1e-3 nA 1.0 uA 1e3}
    set where "$path:[dict get $block line]"
    if {![dict exists $block max]} {
        results::fail "$where: $row has no max"
    }
    set max [results::number [dict get $block max]]
    if {$max eq "" || $max <= 0} {
        results::fail "$where: $row max '[dict get $block max]' is not a positive number"
    }
    set unit [expr {[dict exists $block unit] ? [dict get $block unit] : ""}]
    if {![dict exists $scales $unit]} {
        results::fail "$where: $row unit '$unit' is not a current"
    }
    return [expr {$max * [dict get $scales $unit]}]
}

# EXTREMES
# Least and greatest of some rows, with where each was found
proc procedure::extremes {path table rows unit} {
    set records {}
    foreach row $rows {
        lappend records {*}[results::rows $path $table $row $unit]
    }
    set least [lindex $records 0]
    set greatest $least
    foreach record $records {
        if {[dict get $record value] < [dict get $least value]} {
            set least $record
        }
        if {[dict get $record value] > [dict get $greatest value]} {
            set greatest $record
        }
    }
    return [list $least $greatest]
}

proc procedure::require_corners {path table row} {
    variable corners
    set found [lmap record [results::rows $path $table $row [dict get [results::units] $row]] {
        dict get $record where
    }]
    foreach corner $corners {
        if {$corner ni $found} {
            results::fail "$path: no $row row at $corner"
        }
    }
}

proc procedure::relative {path} {
    variable root
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc procedure::label {record} {
    return "[dict get $record row] at [dict get $record where]"
}

# WINDOWS
proc procedure::windows {path table config} {
    variable wake_margin
    variable powerdown_row
    variable ptat_row
    variable ptat_powerdown_row

    foreach {row unit} [results::units] {
        results::rows $path $table $row $unit
    }
    foreach row [list output_current_corners wake_time test_pin_match $powerdown_row $ptat_row $ptat_powerdown_row] {
        require_corners $path $table $row
    }
    if {"tt" ni [lmap record [results::rows $path $table output_current_typical uA] {dict get $record where}]} {
        results::fail "$path: no output_current_typical row at tt"
    }

    # Output current over every corner of both output rows
    lassign [extremes $path $table {output_current_typical output_current_corners} uA] least greatest
    if {[dict get $least value] <= 0} {
        results::fail "$path:[dict get $least line]: output current [dict get $least value] uA is not positive"
    }

    # Mismatch of one output is the pair's sigma over sqrt(2), and the
    # window takes 3 sigma of the worst pair. The sources have no mismatch
    # row, so they take the sinks' figure.
    set pair_rows [lsearch -all -inline [dict keys $results::needed] sink_*]
    set worst_pair [lindex [extremes $path $table $pair_rows %] 1]
    set mismatch [expr {3.0 * [dict get $worst_pair value] / sqrt(2.0)}]

    set worst_pin [lindex [extremes $path $table test_pin_match %] 1]
    set widening [expr {($mismatch + [dict get $worst_pin value]) / 100.0}]
    set low [expr {[dict get $least value] * (1.0 - $widening) * 1e-6}]
    set high [expr {[dict get $greatest value] * (1.0 + $widening) * 1e-6}]

    # PTAT source, widened as the other outputs
    lassign [extremes $path $table $ptat_row uA] ptat_least ptat_greatest
    if {[dict get $ptat_least value] <= 0} {
        results::fail "$path:[dict get $ptat_least line]: $ptat_row [dict get $ptat_least value] uA is not positive"
    }
    set ptat_low [expr {[dict get $ptat_least value] * (1.0 - $widening) * 1e-6}]
    set ptat_high [expr {[dict get $ptat_greatest value] * (1.0 + $widening) * 1e-6}]

    # Power-down steps
    # Both are held to the limit of the first, and each reading must lie
    # inside it.
    lassign [limit $config $powerdown_row] limit limit_file
    set powerdown [worst_reading $path $table $powerdown_row $limit]
    set ptat_powerdown [worst_reading $path $table $ptat_powerdown_row $limit]

    set worst_wake [lindex [extremes $path $table wake_time us] 1]
    if {[dict get $worst_wake value] <= 0} {
        results::fail "$path:[dict get $worst_wake line]: wake_time [dict get $worst_wake value] us is not positive"
    }
    set wait [expr {int(ceil($wake_margin * [dict get $worst_wake value]))}]

    return [dict create \
        least $least greatest $greatest worst_pair $worst_pair mismatch $mismatch \
        worst_pin $worst_pin widening $widening low $low high $high \
        ptat_least $ptat_least ptat_greatest $ptat_greatest ptat_low $ptat_low ptat_high $ptat_high \
        limit $limit limit_file $limit_file powerdown $powerdown ptat_powerdown $ptat_powerdown \
        worst_wake $worst_wake wait $wait]
}

# The reading of a row farthest from zero, which must lie within the limit
proc procedure::worst_reading {path table row limit} {
    lassign [extremes $path $table $row nA] lowest highest
    set worst [expr {abs([dict get $lowest value]) > abs([dict get $highest value]) ? $lowest : $highest}]
    if {abs([dict get $worst value]) > $limit} {
        results::fail [format "%s:%d: %s reads %g nA, outside its own window of +/- %g nA" \
            $path [dict get $worst line] $row [dict get $worst value] $limit]
    }
    return $worst
}

# OUTPUT
proc procedure::write_files {out table_path run windows} {
    variable steps
    variable force_v
    variable wake_margin
    dict with windows {}

    set generated "Generated by testmode/write_procedure.tcl from $table_path, do not edit."
    set source "Pass windows from the sign-off run of $run."

    # Machine-readable form for the self-check
    set csv [list "# $generated" "# $source" "step,select,tsel,tpd,done,pin,force_V,wait_us,low_A,high_A"]
    set rows {}
    foreach step $steps {
        lassign $step number select tsel tpd done kind
        switch $kind {
            output {
                set pin atest
                set bounds [list [format %.10g $low] [format %.10g $high]]
                set shown [list [format "%.6f uA" [expr {$low * 1e6}]] [format "%.6f uA" [expr {$high * 1e6}]]]
                set selects $select
            }
            ptat {
                set pin atest
                set bounds [list [format %.10g $ptat_low] [format %.10g $ptat_high]]
                set shown [list [format "%.6f uA" [expr {$ptat_low * 1e6}]] [format "%.6f uA" [expr {$ptat_high * 1e6}]]]
                set selects $select
            }
            powerdown {
                set pin atest
                set bounds [list [format %.10g [expr {-$limit * 1e-9}]] [format %.10g [expr {$limit * 1e-9}]]]
                set shown [list [format "%g nA" [expr {-$limit}]] [format "%g nA" $limit]]
                set selects "$select, clamped"
            }
            none {
                set pin none
                set bounds {{} {}}
                set shown {- -}
                set selects "none, done"
            }
        }
        lappend csv [join [list $number $select $tsel $tpd $done $pin $force_v $wait {*}$bounds] ,]
        lappend rows [list $number $selects $tpd $done [expr {$pin eq "none" ? "-" : $pin}] "$force_v V" "$wait us" {*}$shown]
    }

    # Plain table for the test engineer
    set text [list \
        "Production test procedure of the housekeeping bias generator" \
        $generated \
        $source \
        "" \
        "SET-UP" \
        "  Supplies on, pd high, test_en low, strobe low, atest forced to $force_v V." \
        "  Raise test_en at least 20 ns before strobe 1, and release pd no later than strobe 1." \
        "  At each step raise strobe, wait, then read the current through atest." \
        "  A sink draws that current into atest and a source drives it out, and the windows hold its magnitude." \
        "" \
        "STEPS"]
    set format "%-5s %-15s %-4s %-5s %-6s %-6s %-6s %-13s %-13s"
    lappend text [string trimright [format $format step selects tpd done read force wait low high]]
    foreach row $rows {
        lappend text [string trimright [format $format {*}$row]]
    }
    lappend text \
        "" \
        "WINDOWS" \
        [format "  Output current %g uA (%s) to %g uA (%s)." \
            [dict get $least value] [label $least] [dict get $greatest value] [label $greatest]] \
        [format "  Mismatch 3 x %g %% / sqrt(2) = %.4f %% (%s). The sources have no mismatch row and take the sinks' figure." \
            [dict get $worst_pair value] $mismatch [dict get $worst_pair row]] \
        [format "  Test pin %g %% (%s)." [dict get $worst_pin value] [label $worst_pin]] \
        [format "  Low = least x (1 - %.4f %%), high = greatest x (1 + %.4f %%)." \
            [expr {$widening * 100}] [expr {$widening * 100}]] \
        [format "  PTAT current %g uA (%s) to %g uA (%s), widened as the other outputs to %.6f to %.6f uA." \
            [dict get $ptat_least value] [label $ptat_least] [dict get $ptat_greatest value] [label $ptat_greatest] \
            [expr {$ptat_low * 1e6}] [expr {$ptat_high * 1e6}]] \
        [format "  Power-down steps 0 +/- %g nA, the limit of test_powerdown_step in %s." \
            $limit [relative $limit_file]] \
        [format "  Worst readings %g nA at %s with isnk0 selected and %g nA at %s with iptat selected." \
            [dict get $powerdown value] [dict get $powerdown where] \
            [dict get $ptat_powerdown value] [dict get $ptat_powerdown where]] \
        [format "  Wait %g x %g us (%s), rounded up to %d us. Strobe 1 follows the release of pd and needs it, and the later steps take the same wait." \
            $wake_margin [dict get $worst_wake value] [label $worst_wake] $wait]

    file mkdir $out
    foreach {name lines} [list procedure.csv $csv procedure.txt $text] {
        set channel [open [file join $out $name] w]
        puts $channel [join $lines \n]
        close $channel
    }
}

proc procedure::main {arguments} {
    set options [options $arguments]
    set path [dict get $options -table]
    set table [results::read $path]

    # The table's header names the run
    set header [dict get $table header]
    foreach key {configuration commit} {
        if {![dict exists $header $key] || [dict get $header $key] eq ""} {
            results::fail "$path: no '# $key:' line naming the run"
        }
    }
    set config [dict get $options -config]
    if {$config eq ""} {
        set config [root_path [dict get $header configuration]]
    }

    set windows [windows $path $table $config]
    set run "[dict get $header configuration] at commit [dict get $header commit]"
    write_files [dict get $options -out] $path $run $windows
    puts [format "write_procedure: %s, windows %.6f to %.6f uA, iptat %.6f to %.6f uA, power-down +/- %g nA, wait %d us, to %s" \
        $run [expr {[dict get $windows low] * 1e6}] [expr {[dict get $windows high] * 1e6}] \
        [expr {[dict get $windows ptat_low] * 1e6}] [expr {[dict get $windows ptat_high] * 1e6}] \
        [dict get $windows limit] [dict get $windows wait] [dict get $options -out]]
}

if {[catch {procedure::main $argv} message options]} {
    if {[lindex [dict get $options -errorcode] 0] ne "TESTMODE"} {
        set message [dict get $options -errorinfo]
    }
    puts stderr "write_procedure: $message"
    exit 1
}
