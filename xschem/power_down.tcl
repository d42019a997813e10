#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib sheet.tcl]

# HEADER
text -560 -720 0.3 [header [info script]]

# PORTS
text -560 -580 0.4 PORTS
set y -500
foreach {type net} {
    iopin avdd  iopin avss  ipin pd  ipin tpd  opin pdi  opin pdib
    iopin nref  iopin pref  iopin ncas  iopin pcas  iopin nbias
    iopin pptat  iopin pcas_t
} {
    pin $type -500 $y $net
    incr y 40
}

# POWER-DOWN LOGIC
text -40 -620 0.4 "POWER-DOWN LOGIC ON AVDD"
text -40 -580 0.25 "pdib = NOR(pd, tpd), pdi = NOT(pdib). pd and tpd arrive at dvdd levels,
so the long pull-ups stay off with their gate up to 0.36 V below avdd."

set reason "series pull-up, gate at dvdd high\nin power-down, L 2 for leakage"
mos 100 -420 Mnor_up_pd pfet_01v8 0.42 2 $reason avdd pd avdd nor_mid
mos 100 -160 Mnor_up_tpd pfet_01v8 0.42 2 $reason nor_mid tpd avdd pdib

set reason "pull-down, holds avdd while pd is low"
mos 420 -160 Mnor_down_pd nfet_01v8 0.42 1 $reason pdib pd avss avss
mos 740 -160 Mnor_down_tpd nfet_01v8 0.42 1 $reason pdib tpd avss avss

mos 1060 -420 Minv_up pfet_01v8 0.42 1 "holds avdd while pd is low" avdd pdib avdd pdi
mos 1060 -160 Minv_down nfet_01v8 0.42 1 "holds avdd in power-down" pdi pdib avss avss

# GATE-LINE CLAMPS
text -40 40 0.4 "GATE-LINE CLAMPS"
text -40 80 0.25 "On in power-down. Each pulls a few pF to its rail well inside 1 us,
and leaks a few pA when off."

foreach {x net} {100 nref 420 ncas 740 nbias} {
    mos $x 440 Mclamp_$net nfet_01v8 1 0.5 "clamp to avss, L 0.5 for leakage" $net pdi avss avss
}
foreach {x net} {100 pref 420 pcas 740 pptat 1060 pcas_t} {
    mos $x 220 Mclamp_$net pfet_01v8 2 0.5 "clamp to avdd, W 2 to hold a few mV\nagainst a 1 uA feed, L 0.5 for leakage" avdd pdib avdd $net
}

finish
