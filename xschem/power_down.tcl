#!/usr/bin/env tclsh

if {$argc > 0} {
    set out [open [lindex $argv 0] w]
} else {
    set out stdout
}

# Pins are placed first, so a pin's instance number is also its port number.
set serial 0

proc text {x y size body {props {}}} {
    puts $::out "T {$body} $x $y 0 0 $size $size {$props}"
}

proc pin {type x y net} {
    set n [incr ::serial]
    puts $::out "C {$type.sym} $x $y 0 0 {name=p$n lab=$net sim_pinnumber=$n}"
}

proc stub {x1 y1 x2 y2 flip net} {
    puts $::out "N $x1 $y1 $x2 $y2 {lab=$net}"
    puts $::out "C {lab_pin.sym} $x2 $y2 0 $flip {name=l[incr ::serial] lab=$net}"
}

# Nets are given by terminal position: upper, gate, bulk, lower.
proc mos {x y name model w l reason upper gate bulk lower} {
    text [expr {$x - 60}] [expr {$y + 70}] 0.25 "W $w L $l\n$reason" layer=4
    puts $::out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name
W=$w
L=$l
nf=1
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X
}"
    set cx [expr {$x + 20}]
    stub $cx [expr {$y - 30}] $cx [expr {$y - 50}] 1 $upper
    stub [expr {$x - 20}] $y [expr {$x - 40}] $y 0 $gate
    stub $cx $y [expr {$x + 120}] $y 1 $bulk
    stub $cx [expr {$y + 30}] $cx [expr {$y + 50}] 1 $lower
}

# HEADER
puts $out "v {xschem version=3.4.5 file_version=1.2}"
foreach tag {G K V S E} {
    puts $out "$tag {}"
}
text -560 -720 0.3 "Typed by xschem/power_down.tcl. Do not edit by hand.\nChange the script and run: tclsh xschem/power_down.tcl xschem/power_down.sch"

# PORTS
text -560 -580 0.4 PORTS
set y -500
foreach {type net} {
    iopin avdd  iopin avss  ipin pd  ipin tpd  opin pdi  opin pdib
    iopin nref  iopin pref  iopin ncas  iopin pcas  iopin nbias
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
foreach {x net} {100 pref 420 pcas} {
    mos $x 220 Mclamp_$net pfet_01v8 2 0.5 "clamp to avdd, W 2 to hold a few mV\nagainst a 1 uA feed, L 0.5 for leakage" avdd pdib avdd $net
}

if {$out ne "stdout"} {
    close $out
}
