#!/usr/bin/env tclsh
# Holds every gm/ID-sized device of the leaf schematics to the sizing table.
#
#   tclsh sizing/trace.tcl build/sizing/devices.tsv xschem

namespace eval trace {
    variable cells {}
}

# INSTANCES BY ROLE
# Each role lists its instances as cell/name. A role drawn as fingers or
# segments lists them all, and their widths (lengths for a resistor) add up.
# A group {cell/PATTERN count} takes every instance whose name matches, each
# held to the role on its own, and there must be exactly count of them. The
# count is a number or a record of ptat.tsv, read next to the table.
set trace::placed {
    ref_m1     {{beta_ref/M1} {startup/MSN} {cascode_bias/MNS} {ptat_core/MTAIL} {ptat_core/MPTS} {ptat_core/MSN}}
    ref_m2     {{beta_ref/M2A beta_ref/M2B beta_ref/M2C beta_ref/M2D beta_ref/M2E beta_ref/M2F beta_ref/M2G beta_ref/M2H}}
    ref_res    {{beta_ref/R1 beta_ref/R2 beta_ref/R3 beta_ref/R4}}
    pmirror    {{beta_ref/MP1} {beta_ref/MP2} {source_bank/MM0} {source_bank/MM1} {source_bank/MM2}}
    pfeed      {{cascode_bias/MPF}}
    ncasc      {{beta_ref/MC2} {cascode_bias/MNSC} {sink_bank/MCI} {sink_bank/MC0} {sink_bank/MC1} {sink_bank/MC2} {sink_bank/MC3}
                {ptat_core/MPTC}}
    pcasc      {{beta_ref/MPC1} {cascode_bias/MPFC} {source_bank/MC0} {source_bank/MC1} {source_bank/MC2}
                {ptat_core/MCSA} {ptat_core/MCSB}}
    sink_main  {{sink_bank/MMIA sink_bank/MMIB} {sink_bank/MM0A sink_bank/MM0B} {sink_bank/MM1A sink_bank/MM1B}
                {sink_bank/MM2A sink_bank/MM2B} {sink_bank/MM3A sink_bank/MM3B}}
    ncas_bias  {{cascode_bias/MNB}}
    pcas_bias  {{cascode_bias/MPB} {ptat_core/MPTB}}
    ptat_res   {{ptat_core/R1} {ptat_core/R2} {ptat_core/R3} {ptat_core/R4}}
    ptat_unit  {{ptat_core/MSA_* core_units} {ptat_core/MSB_* core_units} {ptat_trim/MBASE_* trim_base}
                {ptat_trim/MBIT0_* 1} {ptat_trim/MBIT1_* 2} {ptat_trim/MBIT2_* 4} {ptat_trim/MBIT3_* 8}
                {ptat_trim/MBIT4_* 16} {ptat_trim/MBIT5_* 32}}
    ptat_pair  {{ptat_core/MPA} {ptat_core/MPB}}
    ptat_load  {{ptat_core/MLA} {ptat_core/MLB}}
    ptat_ncasc {{ptat_core/MCA} {ptat_core/MCB}}
    ptat_pcasc {{ptat_core/MQA} {ptat_core/MQB}}
}

proc trace::fail {message} {
    throw {TRACE} $message
}

# TABLES
proc trace::read_lines {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set lines [split [read -nonewline $channel] \n]
    close $channel
    return $lines
}

# Rows of a tab-separated table by their first column
proc trace::read_table {path columns} {
    set lines [read_lines $path]
    set header [split [lindex $lines 0] \t]
    foreach column $columns {
        if {$column ni $header} {
            fail "$path has no column $column"
        }
    }
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        set row [split $line \t]
        if {[llength $row] != [llength $header]} {
            fail "$path: a row has [llength $row] fields, not [llength $header]"
        }
        foreach column $header value $row {
            dict set rows [lindex $row 0] $column $value
        }
    }
    return $rows
}

proc trace::read_sizes {path} {
    return [read_table $path {role type W_um L_um}]
}

# Record values by name, none when the sizing left no records
proc trace::read_records {path} {
    if {![file exists $path]} {
        return {}
    }
    set records [dict create]
    dict for {name row} [read_table $path {name value reason}] {
        dict set records $name [dict get $row value]
    }
    return $records
}

# SCHEMATICS
# An instance reads C {symbol} x y rotation flip {name=NAME W=.. L=.. ...}.
# The script-typed sheets put one property a line, so the block runs on to
# its closing brace.
proc trace::instances {path} {
    set lines [read_lines $path]
    set found [dict create]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp {^C \{([^\}]+)\} \S+ \S+ \S+ \S+ \{(.*)$} [lindex $lines $index] -> symbol block]} {
            continue
        }
        set start [expr {$index + 1}]
        while {[regexp -all {\}} $block] <= [regexp -all {\{} $block]} {
            incr index
            if {$index >= $count} {
                fail "$path:$start: the properties of this instance never close"
            }
            append block \n [lindex $lines $index]
        }
        if {![regexp {(?:^|\s)name=([^\s\}]+)} $block -> name]} {
            continue
        }
        if {[dict exists $found $name]} {
            fail "$path:$start: a second instance named $name"
        }
        set values [dict create symbol $symbol line $start]
        foreach key {W L mult} {
            if {[regexp "(?:^|\\s)$key=(\[^\\s\}\]+)" $block -> value]} {
                dict set values $key $value
            }
        }
        dict set found $name $values
    }
    return $found
}

proc trace::cell {folder cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        dict set cells $cell [instances [file join $folder $cell.sch]]
    }
    return [dict get $cells $cell]
}

# A size of one instance, mult copies of W for a transistor
proc trace::size {cell name device key} {
    if {![dict exists $device $key]} {
        fail "$cell/$name has no $key"
    }
    set value [dict get $device $key]
    if {![string is double -strict $value] || $value <= 0} {
        fail "$cell/$name: $key '$value' is not a size"
    }
    if {$key eq "W" && [dict exists $device mult]} {
        set mult [dict get $device mult]
        if {![string is integer -strict $mult] || $mult < 1} {
            fail "$cell/$name: mult '$mult' is not a count"
        }
        set value [expr {$value * $mult}]
    }
    return $value
}

# CHECK
# Differences are printed and counted, and an instance or cell that cannot be
# read stops the check.
proc trace::hold {role want_w want_l resistor folder group} {
    set total 0.0
    set lengths {}
    foreach place $group {
        lassign [split $place /] cell name
        set instances [cell $folder $cell]
        if {![dict exists $instances $name]} {
            fail "$cell has no instance $name"
        }
        set device [dict get $instances $name]
        if {$resistor} {
            if {[dict exists $device mult] && [dict get $device mult] ne "1"} {
                puts "$role: $place has mult [dict get $device mult], a segment must be a single copy"
                return 1
            }
            set total [expr {$total + [size $cell $name $device L]}]
        } else {
            set total [expr {$total + [size $cell $name $device W]}]
            lappend lengths [size $cell $name $device L]
        }
    }

    # One grid step a finger or segment is rounding, anything more is a change.
    set steps [llength $group]
    set wrong 0
    if {$resistor} {
        if {abs($total - $want_l) > 0.01 * $steps + 1e-9} {
            puts "$role: [join $group { }] add up to L $total, the table says $want_l"
            incr wrong
        }
        return $wrong
    }
    if {abs($total - $want_w) > 0.005 * $steps + 1e-9} {
        puts "$role: [join $group { }] add up to W $total, the table says $want_w"
        incr wrong
    }
    foreach length $lengths {
        if {abs($length - $want_l) > 0.005 + 1e-9} {
            puts "$role: [join $group { }] have L $length, the table says $want_l"
            incr wrong
        }
    }
    return $wrong
}

proc trace::pattern_group {group} {
    return [expr {[llength $group] == 2 && [string match {*[*?]*} [lindex $group 0]]}]
}

proc trace::check {sizes placed folder {records {}}} {
    variable cells
    set cells [dict create]
    set checked 0
    set wrong 0
    dict for {role groups} $placed {
        if {![dict exists $sizes $role]} {
            fail "the table has no role $role"
        }
        set want_w [dict get $sizes $role W_um]
        set want_l [dict get $sizes $role L_um]
        set resistor [string match res_* [dict get $sizes $role type]]
        foreach group $groups {
            if {![pattern_group $group]} {
                incr checked
                incr wrong [hold $role $want_w $want_l $resistor $folder $group]
                continue
            }

            lassign $group pattern count
            if {![string is integer -strict $count]} {
                if {![dict exists $records $count]} {
                    fail "$pattern counts '$count', which is neither a number nor a record of ptat.tsv"
                }
                set count [dict get $records $count]
            }
            lassign [split $pattern /] cell name
            set names [lsort -dictionary [dict keys [cell $folder $cell] $name]]
            if {[llength $names] != $count} {
                puts "$role: $pattern matches [llength $names] instances, $count expected"
                incr wrong
            }
            foreach match $names {
                incr checked
                incr wrong [hold $role $want_w $want_l $resistor $folder [list $cell/$match]]
            }
        }
    }
    return [list $checked $wrong]
}

# MAIN
proc trace::main {argv} {
    variable placed
    lassign $argv table folder
    if {$table eq "" || $folder eq ""} {
        fail "usage: trace.tcl devices.tsv schematic-folder"
    }
    set sizes [read_sizes $table]
    set records [read_records [file join [file dirname $table] ptat.tsv]]
    lassign [check $sizes $placed $folder $records] checked wrong
    puts "trace: $checked devices held to $table, $wrong differ"
    return [expr {$wrong > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [trace::main $argv]
    } trap {TRACE} {message} {
        puts stderr "trace: $message"
        exit 1
    }
}
