#!/usr/bin/env tclsh
# Holds every gm/ID-sized device of the leaf schematics to the sizing table.
#
#   tclsh sizing/trace.tcl build/sizing/devices.tsv xschem

# INSTANCES BY ROLE
# Each role lists its instances as cell/name. A role drawn as fingers or
# segments lists them all, and their widths (lengths for a resistor) add up.
set placed {
    ref_m1    {{beta_ref/M1} {startup/MSN} {cascode_bias/MNS}}
    ref_m2    {{beta_ref/M2A beta_ref/M2B beta_ref/M2C beta_ref/M2D beta_ref/M2E beta_ref/M2F beta_ref/M2G beta_ref/M2H}}
    ref_res   {{beta_ref/R1 beta_ref/R2 beta_ref/R3 beta_ref/R4}}
    pmirror   {{beta_ref/MP1} {beta_ref/MP2} {cascode_bias/MPF} {source_bank/MM0} {source_bank/MM1} {source_bank/MM2}}
    ncasc     {{beta_ref/MC2} {cascode_bias/MNSC} {sink_bank/MCI} {sink_bank/MC0} {sink_bank/MC1} {sink_bank/MC2} {sink_bank/MC3}}
    pcasc     {{beta_ref/MPC1} {cascode_bias/MPFC} {source_bank/MC0} {source_bank/MC1} {source_bank/MC2}}
    sink_main {{sink_bank/MMIA sink_bank/MMIB} {sink_bank/MM0A sink_bank/MM0B} {sink_bank/MM1A sink_bank/MM1B}
               {sink_bank/MM2A sink_bank/MM2B} {sink_bank/MM3A sink_bank/MM3B}}
    ncas_bias {{cascode_bias/MNB}}
    pcas_bias {{cascode_bias/MPB}}
}

proc fail {message} {
    puts stderr "trace: $message"
    exit 1
}

# SIZING TABLE
lassign $argv table folder
if {$table eq "" || $folder eq ""} {
    fail "usage: trace.tcl devices.tsv schematic-folder"
}
if {[catch {open $table} channel]} {
    fail "cannot read $table"
}
set header [split [gets $channel] \t]
foreach column {role type W_um L_um} {
    if {$column ni $header} {
        close $channel
        fail "$table has no column $column"
    }
}
set sizes [dict create]
while {[gets $channel line] >= 0} {
    set row [split $line \t]
    if {[llength $row] != [llength $header]} {
        close $channel
        fail "$table: a row has [llength $row] fields, not [llength $header]"
    }
    foreach column $header value $row {
        dict set sizes [lindex $row 0] $column $value
    }
}
close $channel

# SCHEMATICS
# An instance line reads C {symbol} x y rotation flip {name=NAME W=.. L=.. ...}.
proc instances {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set found [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^C \{([^\}]+)\} \S+ \S+ \S+ \S+ \{name=(\S+)(.*)$} $line -> symbol name rest]} {
            set values [dict create symbol $symbol]
            foreach key {W L} {
                if {[regexp "(?:^| )$key=(\[0-9.\]+)" $rest -> value]} {
                    dict set values $key $value
                }
            }
            dict set found $name $values
        }
    }
    close $channel
    return $found
}

set cells [dict create]
set checked 0
set wrong 0
dict for {role groups} $placed {
    if {![dict exists $sizes $role]} {
        fail "$table has no role $role"
    }
    set want_w [dict get $sizes $role W_um]
    set want_l [dict get $sizes $role L_um]
    set resistor [string match res_* [dict get $sizes $role type]]
    foreach group $groups {
        set total 0.0
        set lengths {}
        foreach place $group {
            lassign [split $place /] cell name
            if {![dict exists $cells $cell]} {
                dict set cells $cell [instances [file join $folder $cell.sch]]
            }
            if {![dict exists $cells $cell $name]} {
                fail "$cell has no instance $name"
            }
            set device [dict get $cells $cell $name]
            foreach key {W L} {
                if {!$resistor && ![dict exists $device $key] || $resistor && $key eq "L" && ![dict exists $device L]} {
                    fail "$cell/$name has no $key"
                }
            }
            if {$resistor} {
                set total [expr {$total + [dict get $device L]}]
            } else {
                set total [expr {$total + [dict get $device W]}]
                lappend lengths [dict get $device L]
            }
        }

        # One grid step a finger or segment is rounding, anything more is a change.
        set steps [llength $group]
        incr checked
        if {$resistor} {
            set tolerance [expr {0.01 * $steps + 1e-9}]
            if {abs($total - $want_l) > $tolerance} {
                puts "$role: [join $group { }] add up to L $total, the table says $want_l"
                incr wrong
            }
            continue
        }
        set tolerance [expr {0.005 * $steps + 1e-9}]
        if {abs($total - $want_w) > $tolerance} {
            puts "$role: [join $group { }] add up to W $total, the table says $want_w"
            incr wrong
        }
        foreach length $lengths {
            if {abs($length - $want_l) > 0.005 + 1e-9} {
                puts "$role: [join $group { }] have L $length, the table says $want_l"
                incr wrong
            }
        }
    }
}
puts "trace: $checked devices held to $table, $wrong differ"
exit [expr {$wrong > 0}]
