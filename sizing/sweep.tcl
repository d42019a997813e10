#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh sizing/sweep.tcl ?-out DIR? ?-jobs N?"
}

# ARGUMENTS
set out build/sizing
set jobs 2
foreach {option value} $argv {
    switch -- $option {
        -out  { set out $value }
        -jobs { set jobs $value }
        default { usage }
    }
}
if {[llength $argv] % 2} { usage }
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    fail "-jobs must be 1 or 2, the share of the machine this block may use"
}
set out [file normalize $out]

# KIT AND SIMULATOR
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    fail "$library: model library not found, check PDK_ROOT"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}

# RUN FOLDER
set run [file join $out run]
set tables [file join $out tables]
file delete -force $run $tables
file mkdir $run $tables

set channel [open [file join $run .spiceinit] w]
puts $channel "set ngbehavior=hsa"
puts $channel "set ng_nomodcheck"
puts $channel "set num_threads=1"
close $channel
set env(SPICE_USERINIT_DIR) $run

set decks [lsort [glob -directory [file join $here decks] *.spice]]
if {![llength $decks]} {
    fail "no decks in [file join $here decks]"
}
foreach deck $decks {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set channel [open [file join $run [file tail $deck]] w]
    puts -nonewline $channel [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $text]
    close $channel
}

# NGSPICE
# Decks run in the run folder, at most $jobs at a time, each one thread.
proc start_next {} {
    global queue running run
    if {![llength $queue]} {
        return
    }
    set queue [lassign $queue deck]
    set name [file rootname $deck]
    set command [list ngspice -b $deck -o $name.log 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list drain $channel $name]
    incr running
}

proc drain {channel name} {
    global running status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict set status $name "exit: $message"
    } else {
        dict set status $name ok
    }
    incr running -1
    start_next
}

cd $run
set queue [lmap deck $decks {file tail $deck}]
set running 0
set status [dict create]
set started [clock milliseconds]
for {set slot 0} {$slot < $jobs} {incr slot} {
    start_next
}
while {$running > 0} {
    vwait running
}

set failed {}
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    set log [file join $run $name.log]
    set result [dict get $status $name]
    if {$result eq "ok" && [file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        # ngspice can leave exit status 0 after an error in the netlist
        if {[regexp -line -nocase {^.*(error|fatal|singular matrix|timestep too small).*$} $text line]} {
            set result "log: [string trim $line]"
        }
    }
    if {$result ne "ok"} {
        lappend failed "$name ($result, see $log)"
    }
}
if {[llength $failed]} {
    fail "ngspice failed: [join $failed {; }]"
}
puts [format "sweep: %d decks in %.1f s" [llength $decks] [expr {([clock milliseconds] - $started) / 1000.0}]]

# RAW FILES
proc read_raw {path} {
    if {![file exists $path]} {
        fail "$path: ngspice wrote no raw file"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set names {}
    set points -1
    set index 0
    while {$index < [llength $lines]} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {
            continue
        }
        if {$line eq "Variables:"} {
            while {[set line [lindex $lines $index]] ne "Values:"} {
                if {$index >= [llength $lines]} {
                    fail "$path: no Values section"
                }
                lappend names [lindex $line 1]
                incr index
            }
            incr index
            break
        }
    }
    set count [llength $names]
    set values [join [lrange $lines $index end] " "]
    if {!$count || $points < 1 || [llength $values] != $points * ($count + 1)} {
        fail "$path: $count variables and [llength $values] values do not make $points points"
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1) + 1}]
        foreach name $names value [lrange $values $base [expr {$base + $count - 1}]] {
            dict lappend data $name $value
        }
    }
    return $data
}

proc vector {data path name} {
    if {![dict exists $data $name]} {
        fail "$path: no vector $name"
    }
    return [dict get $data $name]
}

# DECK TEXT
proc deck_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc deck_section {path lines} {
    foreach line $lines {
        if {[regexp -nocase {^\.lib\s+\S+\s+(\S+)} $line -> section]} {
            return $section
        }
    }
    fail "$path: no .lib line"
}

proc deck_temperature {path lines} {
    foreach line $lines {
        if {[regexp -nocase {^\.temp\s+(\S+)} $line -> temp]} {
            return $temp
        }
    }
    fail "$path: no .temp line"
}

proc instance_parameter {line name} {
    if {![regexp -nocase "\\m$name=(\\S+)" $line -> value]} {
        return ""
    }
    return $value
}

# Voltage sources used as ammeters, keyed by the node they feed.
proc ammeters {lines} {
    set feeds [dict create]
    foreach line $lines {
        if {[regexp -nocase {^(v\S+)\s+\S+\s+(\S+)\s+0\s*$} $line -> source node]} {
            dict set feeds [string tolower $node] [string tolower $source]
        }
    }
    return $feeds
}

# MOS TABLES
proc convert_mos {deck raw table} {
    set lines [deck_lines $deck]
    set section [deck_section $deck $lines]
    set temp [deck_temperature $deck $lines]
    set feeds [ammeters $lines]
    set data [read_raw $raw]
    set vgs [vector $data $raw v(v-sweep)]
    set rows {}
    foreach line $lines {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S*fet\S*)\s} $line -> instance drain model]} {
            continue
        }
        set instance [string tolower $instance]
        set model [string tolower $model]
        if {[catch {table::device_type $model} type]} {
            fail "$deck: $type"
        }
        set w [instance_parameter $line w]
        set l [instance_parameter $line l]
        if {![dict exists $feeds [string tolower $drain]]} {
            fail "$deck: no ammeter on the drain of $instance"
        }
        set current [vector $data $raw "i([dict get $feeds [string tolower $drain]])"]
        set device "@m.$instance.m$model"
        set gm [vector $data $raw "$device\[gm\]"]
        set gds [vector $data $raw "$device\[gds\]"]
        set cgg [vector $data $raw "$device\[cgg\]"]
        foreach v $vgs i $current g $gm o $gds c $cgg {
            lappend rows [list $type $section $temp $w $l \
                [format %.4f $v] [format %.6e [expr {abs($i)}]] [format %.6e $g] \
                [format %.6e $o] [format %.6e $c]]
        }
    }
    table::write $table mos "sizing/sweep.tcl from [file tail $deck]" $rows
}

# RESISTOR TABLES
proc convert_res {deck raw table} {
    set lines [deck_lines $deck]
    set section [deck_section $deck $lines]
    set feeds [ammeters $lines]
    set data [read_raw $raw]
    set temps [vector $data $raw temp-sweep]
    set voltage [vector $data $raw v(r)]
    set rows {}
    foreach line $lines {
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+\S+\s+\S+\s+(sky130_fd_pr__res_\S+_(\d+)p(\d+))\s} $line -> instance node model whole fraction]} {
            continue
        }
        set device [string map {sky130_fd_pr__ ""} [string tolower $model]]
        set w $whole.$fraction
        set l [instance_parameter $line l]
        set current [vector $data $raw "i([dict get $feeds [string tolower $node]])"]
        foreach t $temps v $voltage i $current {
            lappend rows [list $device $section [format %g $t] $w $l [format %.6e [expr {abs($v / $i)}]]]
        }
    }
    table::write $table res "sizing/sweep.tcl from [file tail $deck]" $rows
}

# MISMATCH TABLES
proc convert_pairs {deck raws table} {
    set lines [deck_lines $deck]
    set text [join $lines \n]
    set models [lsort -unique [string tolower [regexp -all -inline -nocase {sky130_fd_pr__\w*fet\w*} $text]]]
    if {![llength $models]} {
        fail "$deck: no transistor of the kit"
    }
    if {[llength $models] > 1} {
        fail "$deck: one transistor model expected, found [join $models {, }]"
    }
    if {[catch {table::device_type [lindex $models 0]} type]} {
        fail "$deck: $type"
    }
    if {![regexp -nocase {i\s*=\s*([0-9.eE+-]+)\*exp\(v\(ctl\)\)} $text -> scale]} {
        fail "$deck: no current source of the form i = SCALE*exp(v(ctl))"
    }
    set sizes {}
    foreach line $lines {
        if {[regexp -nocase {^(xs\d+)\s+ctl\s+\S+\s} $line -> bank]} {
            lappend sizes [string tolower $bank] [instance_parameter $line w] [instance_parameter $line l]
        }
    }
    set rows {}
    foreach raw $raws {
        set data [read_raw $raw]
        set control [vector $data $raw v(ctl)]
        foreach {bank w l} $sizes {
            foreach name [lsort [dict keys $data "v($bank.*.ga)"]] {
                if {![regexp {^v\(([^)]*)\.ga\)$} $name -> pair]} {
                    continue
                }
                set a [dict get $data $name]
                set b [vector $data $raw "v($pair.gb)"]
                set number [scan [join [regexp -all -inline {\d+} [string range $pair [string length $bank] end]] ""] %d]
                foreach c $control va $a vb $b {
                    lappend rows [list $type $w $l $number \
                        [format %.6e [expr {$scale * exp($c)}]] \
                        [format %.7f [expr {abs($va)}]] [format %.7f [expr {abs($vb)}]]]
                }
            }
        }
    }
    table::write $table pairs "sizing/sweep.tcl from [file tail $deck]" $rows
}

# CONVERT
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    set copy [file join $run [file tail $deck]]
    switch -glob -- $name {
        mos_* { convert_mos $copy [file join $run $name.raw] [file join $tables $name.tsv] }
        res_* { convert_res $copy [file join $run $name.raw] [file join $tables $name.tsv] }
        mm_*  {
            convert_pairs $copy [list [file join $run ${name}_weak.raw] [file join $run ${name}_strong.raw]] \
                [file join $tables $name.tsv]
        }
        default { fail "$deck: no converter for this deck" }
    }
}
puts "sweep: tables in $tables"
