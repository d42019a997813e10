#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib sheet.tcl]

set units 112         ;# unit sources in each core branch (D)
set unit_w 0.42
set unit_l 4
set q2_units 24
set segments 4
set segment_l 43.19

# HEADER
text -700 -1000 0.3 [header [info script]]

# PORTS
text -700 -860 0.4 PORTS
set y -780
foreach {type net} {
    iopin avdd  iopin avss  ipin pdi  iopin nref  iopin ncas  iopin pref
    iopin pptat  iopin pcas_t  iopin ota
} {
    pin $type -640 $y $net
    incr y 40
}
text -700 -360 0.25 "ota is the OTA output and pptat the gate line of every unit source.
The top level joins them. They are separate ports so that the loop bench
can break the loop there."

# PNP CORE
text 0 -1000 0.4 "DELTA VBE CORE"
text 0 -960 0.25 "Q1 is one unit and Q2 twenty-four in parallel, with equal emitter currents,
so dVBE = UT ln 24, 82 mV at 27 C. R = dVBE / I sets 1 uA in each branch.
The resistor is four copies of one long segment, so its end resistance,
which has no temperature coefficient in the kit, is 2 % of the total."
pnp 100 -700 QA ea avss avss
for {set i 0} {$i < $q2_units} {incr i} {
    pnp [expr {300 + 160 * ($i % 12)}] [expr {-700 + 160 * ($i / 12)}] QB_$i qb avss avss
}
set upper eb
for {set i 1} {$i <= $segments} {incr i} {
    set lower [expr {$i == $segments ? "qb" : "r$i"}]
    resistor [expr {300 + 220 * ($i - 1)}] -300 R$i res_high_po_0p69 $segment_l \
        [expr {$i == 1 ? "ptat_res, one of four\nequal segments" : ""}] $upper $lower avss
    set upper $lower
}

# CORE SOURCES
text 0 0 0.4 "CORE SOURCES"
text 0 40 0.25 "Each branch is 112 unit sources in parallel, the same unit as every trim step,
so the ratio of iptat to the core current holds over temperature.
Units MSA_* and MSB_*: ptat_unit, W $unit_w L $unit_l, IC 0.3 at 8.9 nA, the longest L
whose 367 gates on pptat stay within 2.5 pF."
foreach {branch drain} {A da B db} {
    set row [expr {$branch eq "A" ? 200 : 1800}]
    for {set i 0} {$i < $units} {incr i} {
        mos [expr {100 + 200 * ($i % 16)}] [expr {$row + 200 * ($i / 16)}] MS${branch}_$i pfet_01v8 \
            $unit_w $unit_l "" avdd pptat avdd $drain
    }
}
mos 3600 400 MCSA pfet_01v8 20.555 0.5 "pcasc, IC 0.1, keeps avdd\noff the unit drains" da pcas_t avdd ea
mos 3600 2000 MCSB pfet_01v8 20.555 0.5 "pcasc, IC 0.1" db pcas_t avdd eb

# OTA
text 5400 -1000 0.4 "OTA"
text 5400 -960 0.25 "Telescopic: lvt input pair, lvt cascodes, cascoded PMOS mirror load.
The cascodes hold the pair's drains and the load's drains equal on both sides,
so the OTA has no systematic offset at any corner. eb drives the diode side,
because more core current raises eb faster than ea and pptat must then rise."
mos 5500 -300 MLA pfet_01v8 12.41 14.2 "ptat_load, IC 2, 176 um2\nfor 0.47 mV sigma" avdd xa avdd za
mos 6000 -300 MLB pfet_01v8 12.41 14.2 "ptat_load" avdd xa avdd zb
mos 5500 0 MQA pfet_01v8 5 0.5 "ptat_pcasc, IC 0.2" za pcas_t avdd xa
mos 6000 0 MQB pfet_01v8 5 0.5 "ptat_pcasc" zb pcas_t avdd ota
mos 5500 300 MCA nfet_01v8_lvt 8 1 "ptat_ncasc, IC 0.09" xa vnc avss ya
mos 6000 300 MCB nfet_01v8_lvt 8 1 "ptat_ncasc" ota vnc avss yb
mos 5500 600 MPA nfet_01v8_lvt 16.005 16 "ptat_pair, IC 0.9, 256 um2\nfor 0.31 mV sigma" ya eb avss cs
mos 6000 600 MPB nfet_01v8_lvt 16.005 16 "ptat_pair" yb ea avss cs
mos 5750 900 MTAIL nfet_01v8 9.005 4 "ref_m1 copy, 1 uA tail" cs nref avss avss

text 6600 -300 0.25 "The cascode gate sits one lvt diode above cs, fed from pref,
so the pair keeps about 0.1 V across it. A bias taken from the
OTA's own mirror has a state with every cascode off."
mos 6700 0 MVF pfet_01v8 0.84 4 "about 0.1 uA from pref" avdd pref avdd vnc
mos 6700 400 MVD nfet_01v8_lvt 0.42 1 "VGS 0.1 V above the\ncascodes' at this current" vnc vnc avss cs

# COMPENSATION
text 5400 1300 0.4 "COMPENSATION"
text 5400 1340 0.25 "pptat is the dominant pole. The series resistor puts a zero near the
emitter node's pole, for 54 to 59 degrees of phase margin."
for {set i 1} {$i <= 5} {incr i} {
    set upper [expr {$i == 1 ? "pptat" : "z[expr {$i - 1}]"}]
    set lower [expr {$i == 5 ? "zc" : "z$i"}]
    resistor [expr {5400 + 200 * ($i - 1)}] 1600 RZ$i res_high_po_0p69 50 \
        [expr {$i == 1 ? "five segments, 95 kOhm" : ""}] $upper $lower avss
}
mos 6600 1600 MCC pfet_01v8 70 10 "MOS capacitor, 2.3 pF at\nthe operating point" avdd zc avdd avdd

# CASCODE BIAS
text 7400 -1000 0.4 "PCAS_T BIAS"
text 7400 -960 0.25 "The same branch as the pcas line of cascode_bias, kept separate
so that switching the trim's cascode gates never reaches pcas."
mos 7500 -700 MPTB pfet_01v8 2.99 8 "pcas_bias" avdd pcas_t avdd pcas_t
mos 7500 -400 MPTC nfet_01v8 5.945 0.5 "ncasc" pcas_t ncas avss pts
mos 7500 -100 MPTS nfet_01v8 9.005 4 "ref_m1 copy" pts nref avss avss

# START-UP
text 7400 300 0.4 "START-UP"
text 7400 340 0.25 "st is high until both nref and ea are up. MEF then lifts ea, clamped by the PNPs,
so the OTA's inputs are near their operating point before the core conducts.
pdi holds st, ea, eb, xa and the input pair's nodes low in power-down, so every wake
starts from one state, whatever the length of the power-down.
MTP is a second tail while st is high. The pair's channel then forms from avss as
ea rises, and not from its drains, which float until vnc is up and were lifted
above avdd when cs started from avss."
mos 7500 600 MPU1 pfet_01v8 0.42 10 "4 in series: 0.1 uA" avdd pdi avdd pu1
mos 7500 900 MPU2 pfet_01v8 0.42 10 "" pu1 pdi avdd pu2
mos 7500 1200 MPU3 pfet_01v8 0.42 10 "" pu2 pdi avdd pu3
mos 7500 1500 MPU4 pfet_01v8 0.42 10 "" pu3 pdi avdd st
mos 8000 600 MSR nfet_01v8 9.005 4 "ref_m1 copy, senses nref" st nref avss stm
mos 8000 900 MSN nfet_01v8 9.005 4 "ref_m1 copy, sinks\nmicroamperes at VBE" stm ea avss avss
mos 8000 1200 MSC nfet_01v8 0.42 1 "holds st low in power-down" st pdi avss avss
mos 8000 1500 MEC nfet_01v8 0.42 1 "holds ea low in power-down" ea pdi avss avss
mos 8000 1800 MEB nfet_01v8 0.42 1 "holds eb low in power-down" eb pdi avss avss
mos 8000 2100 MXL nfet_01v8 0.42 1 "holds xa low in power-down" xa pdi avss avss
mos 8000 2400 MYC nfet_01v8 0.42 1 "holds cs low in power-down" cs pdi avss avss
mos 8000 2700 MYA nfet_01v8 0.42 1 "holds ya low in power-down" ya pdi avss avss
mos 8000 3000 MYB nfet_01v8 0.42 1 "holds yb low in power-down" yb pdi avss avss
mos 8500 900 MTP nfet_01v8 0.42 16 "about 0.5 uA from cs\nwhile st is high" cs st avss avss
mos 8500 600 MEF nfet_01v8 0.42 1 "follower, a few uA into ea" avdd st avss ea

# HOLD TIMER
text 8800 -1000 0.4 "WAKE HOLD"
text 8800 -960 0.25 "hd is high from wake until about 0.5 us after st falls. While it is high, ea and eb are
shorted, zc follows pptat, and a buffer holds pptat at the replica r, so the OTA's
inputs, its mirror and the compensation settle before the loop is closed.
The replica and the comparator tail are switched on their drain side, because a
gate on nref or pref that changes state there moves the reference by a few percent."
mos 8900 -600 MTIP pfet_01v8 0.42 1 "" avdd st avdd stb
mos 8900 -300 MTIN nfet_01v8 0.42 1 "" stb st avss avss
mos 9400 -600 MTU pfet_01v8 0.42 0.5 "" avdd stb avdd sd
mos 9400 -300 MTD nfet_01v8 0.42 4 "discharges sd once st falls,\nabout 40 nA from nref" sd nref avss avss
mos 9400 0 MTC nfet_01v8 1.1 1.1 "MOS capacitor on sd,\nsets the hold after st" avss sd avss avss
mos 9400 300 MTR nfet_01v8 0.42 1 "holds sd low in power-down" sd pdi avss avss
mos 9900 -600 MTBP pfet_01v8 0.42 1 "" avdd sd avdd sdb
mos 9900 -300 MTBN nfet_01v8 0.42 1 "" sdb sd avss avss
mos 10400 -600 MTHP pfet_01v8 0.42 1 "" avdd sdb avdd hd
mos 10400 -300 MTHN nfet_01v8 0.42 1 "" hd sdb avss avss
mos 8900 300 MHE nfet_01v8_lvt 2 0.5 "lvt, on at VBE with 1.62 V" ea hd avss eb
mos 8900 600 MHZ nfet_01v8_lvt 2 0.5 "lvt, zc follows pptat" pptat hd avss zc

# REPLICA
text 8800 1000 0.4 "REPLICA"
text 8800 1040 0.25 "Seven unit sources carry the current that the core's units carry when iptat is
at its operating point, drawn from a scaled copy of M1, so r is the gate voltage
pptat needs at every corner and temperature."
for {set i 0} {$i < 7} {incr i} {
    mos [expr {8900 + 200 * $i}] 1300 MRU_$i pfet_01v8 $unit_w $unit_l "" avdd r avdd r
}
mos 10400 1600 MRS nfet_01v8 0.42 0.5 "" r hd avss rn
mos 10400 1900 MRN nfet_01v8 0.9 4 "ref_m1 scaled to 7 units" rn nref avss avss

# COMPARATOR AND BUFFER
text 10800 -1000 0.4 "HOLD BUFFER"
text 10800 -960 0.25 "A PMOS lvt pair drives a push-pull stage on pptat. With no tail current its
output is low and both sides are off, so nothing moves pptat before pref is up.
MWB is a tail of its own for speed, from avdd, so no reference line is loaded."
mos 10900 -600 MWT pfet_01v8 0.42 7 "pref copy, about 30 nA" avdd pref avdd wtp
mos 10900 -300 MWS pfet_01v8 0.42 0.5 "" wtp sdb avdd wt
mos 11400 -600 MWB pfet_01v8 0.42 2 "about 1 uA while held" avdd sdb avdd wt
mos 10900 0 MW1 pfet_01v8_lvt 2 1 "" wt pptat avdd wd
mos 11400 0 MW2 pfet_01v8_lvt 2 1 "" wt r avdd wo
mos 10900 300 MWL1 nfet_01v8 0.84 2 "" wd wd avss avss
mos 11400 300 MWL2 nfet_01v8 0.84 2 "" wo wd avss avss
mos 11900 300 MWR nfet_01v8 0.42 1 "holds wo low in power-down" wo pdi avss avss
mos 11900 -600 MBPL pfet_01v8 0.42 2 "limits the pull-up" avdd sdb avdd bp
mos 11900 -300 MBP pfet_01v8 0.42 0.5 "" bp wo avdd pptat
mos 12400 -300 MBN nfet_01v8 0.42 0.5 "" pptat wo avss bn
mos 12400 0 MBNL nfet_01v8 0.42 2 "limits the pull-down" bn hd avss avss

finish
