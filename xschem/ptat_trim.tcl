#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib sheet.tcl]

set base 80           ;# B: fixed units, so one step is at most 1.25 %
set unit_w 0.42
set unit_l 4
set bits 6

# HEADER
text -700 -1000 0.3 [header [info script]]

# PORTS
text -700 -860 0.4 PORTS
set y -780
set ports {iopin avdd iopin avss iopin pptat iopin pcas_t}
for {set k 0} {$k < $bits} {incr k} {
    lappend ports ipin ptrim$k
}
lappend ports iopin iptat
foreach {type net} $ports {
    pin $type -640 $y $net
    incr y 40
}

# BASE
text 0 -1000 0.4 "BASE"
text 0 -960 0.25 "iptat = I_unit (B + code), with I_unit = 1 uA / 112 at tt.
Every device on pptat is the core's unit source (ptat_unit, W $unit_w L $unit_l),
so the step and the core current track over temperature.
B = 80 makes one step at most 1.25 % of the output, and the code's range
covers the untrimmed spread with a step to spare at each end."
for {set i 0} {$i < $base} {incr i} {
    mos [expr {100 + 200 * ($i % 20)}] [expr {-700 + 200 * ($i / 20)}] MBASE_$i pfet_01v8 \
        $unit_w $unit_l "" avdd pptat avdd dbase
}
mos 4300 -500 MCBASE pfet_01v8 12.6 0.5 "cascode, IC 0.1 at 0.71 uA" dbase pcas_t avdd iptat

# BINARY UNITS
text 0 200 0.4 "BINARY UNITS"
text 0 240 0.25 "Bit k is 2^k units under one cascode, whose gate is pcas_t when the bit is set
and avdd when it is clear. The units' drains then rise to avdd and they carry nothing.
Cascodes are sized at IC 0.1 for their bit's current, W 0.42 at least."
set row 400
for {set k 0} {$k < $bits} {incr k} {
    set count [expr {1 << $k}]
    for {set i 0} {$i < $count} {incr i} {
        mos [expr {100 + 200 * ($i % 16)}] [expr {$row + 200 * ($i / 16)}] MBIT${k}_$i pfet_01v8 \
            $unit_w $unit_l "" avdd pptat avdd d$k
    }
    set width [format %.3g [expr {max(0.42, 0.1575 * $count)}]]
    mos 3600 $row MCBIT$k pfet_01v8 $width 0.5 "bit $k cascode" d$k c$k avdd iptat
    incr row [expr {200 * (($count + 15) / 16) + 200}]
}

# CODE INPUTS
text 5000 -1000 0.4 "CODE INPUTS ON AVDD"
text 5000 -960 0.25 "ptrim arrives at dvdd levels and drives only the first inverter, whose long
pull-up stays off with its gate up to 0.36 V below avdd. The second inverter
gives the avdd-level bit that steers the cascode gate."
for {set k 0} {$k < $bits} {incr k} {
    set y [expr {-700 + 400 * $k}]
    mos 5100 $y MINU$k pfet_01v8 0.42 1 [expr {$k == 0 ? "long pull-up, gate at dvdd" : ""}] avdd ptrim$k avdd bitb$k
    mos 5400 $y MIND$k nfet_01v8 0.42 1 "" bitb$k ptrim$k avss avss
    mos 5700 $y MBFU$k pfet_01v8 0.42 1 "" avdd bitb$k avdd bit$k
    mos 6000 $y MBFD$k nfet_01v8 0.42 1 "" bit$k bitb$k avss avss
    mos 6400 $y MSWP$k pfet_01v8 0.42 0.5 [expr {$k == 0 ? "cascode gate to avdd\nwhile the bit is clear" : ""}] avdd bit$k avdd c$k
    mos 6800 $y MSWN$k nfet_01v8 0.42 0.5 [expr {$k == 0 ? "cascode gate to pcas_t\nwhile the bit is set" : ""}] c$k bit$k avss pcas_t
}

finish
