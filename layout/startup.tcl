# Quiet load, because make layout fails on the notice that the file is new.
load startup -silent
cellname delete "(UNNAMED)"
snap internal

# HELPERS
# Coordinates are in internal units of 5 nm, and every device is centred on
# its point.
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2}] [expr {$y - ($y2 - $y1) / 2}]
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 36}] [expr {$y - 36}] [expr {$x + 36}] [expr {$y + 36}]
    rect metal2 [expr {$x - 36}] [expr {$y - 36}] [expr {$x + 36}] [expr {$y + 36}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 24}] [expr {$y1 + 24}] [expr {$x2 - 24}] [expr {$y2 - 24}]
    rect locali [expr {$x1 + 8}] [expr {$y1 + 8}] [expr {$x2 - 8}] [expr {$y2 - 8}]
    rect mcon [expr {$x1 + 30}] [expr {$y1 + 30}] [expr {$x2 - 30}] [expr {$y2 - 30}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc pin {name x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    label $name c metal1
}

# KICK AND CLEAR DEVICES
# MK1 and MK2 share one gate contact strip.
place MK2 nfet_01v8 714 266 w 0.42 l 4 nf 1
place MK1 nfet_01v8 714 460 w 0.42 l 4 nf 1
place MSC nfet_01v8 500 770 w 0.42 l 1 nf 1

# SENSE DEVICE
place MSN nfet_01v8 1694 1125 w 9.005 l 4 nf 1

# PULL-UP STACK
# Neighbours overlap on one shared gate contact strip.
place MPU4 pfet_01v8 1094 2350 w 0.42 l 10 nf 1
place MPU3 pfet_01v8 1094 2562 w 0.42 l 10 nf 1
place MPU2 pfet_01v8 1094 2774 w 0.42 l 10 nf 1
place MPU1 pfet_01v8 1094 2986 w 0.42 l 10 nf 1

# RAILS AND WELL
tap psd psc 0 0 2200 96
tap nsd nsc 0 3170 2200 3266
rect nwell -40 2200 2240 3310

# AVSS
rect metal1 1218 96 1264 2026
rect metal1 1144 96 1218 502
rect metal1 606 728 1264 812

# AVDD AND SERIES NODES
rect metal1 2124 2944 2170 3266
rect metal1 18 2732 64 3028
rect metal1 2124 2520 2170 2816
rect metal1 18 2308 64 2604

# NODE S
rect metal1 2124 1125 2170 2392
rect metal1 324 2140 2170 2186
rect metal1 324 534 370 2186

# PDI
via 500 880
via 500 2257
rect metal2 474 880 526 2257

# PORTS
pin avss 0 0 2200 96
pin avdd 0 3170 2200 3266
pin pdi 464 844 536 916
pin nref 1500 2058 1900 2104
pin pref 0 418 308 502
pin pcas 0 224 308 308

writeall force
gds write startup
quit -noprompt
