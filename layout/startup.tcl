# Quiet load, because make layout fails on the notice that the file is new.
load startup -silent
cellname delete "(UNNAMED)"
snap internal

# HELPERS
# Coordinates are in internal units of 5 nm, and every device is centred on
# its point. A device given "turn 90" is turned clockwise first.
proc place {name device x y args} {
    set turn 0
    if {[lindex $args 0] eq "turn"} {
        set turn [lindex $args 1]
        set args [lrange $args 2 end]
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args guard 0
    select cell $name
    if {$turn} {clockwise $turn}
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2}] [expr {$y - ($y2 - $y1) / 2}]
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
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

# SENSE DEVICE
place MSN nfet_01v8 989 608 turn 90 w 9.005 l 4 nf 1

# KICK DEVICES
# Neighbours share one gate contact strip. MK2 is drawn without a bottom
# strip and its poly lands on the top strip of the longer MK3, because two
# overlapping strips of different lengths cut their contacts out of step.
place MK3 nfet_01v8 898 1218 w 0.42 l 8 nf 1
place MK2 nfet_01v8 498 1443 w 0.42 l 4 nf 1 botc 0
place MK1 nfet_01v8 498 1606 w 0.42 l 4 nf 1
place MK4 nfet_01v8 498 1800 w 0.42 l 4 nf 1

# CLEAR DEVICE
# MSC is drawn without gate strips, and a poly patch joins its gate to the
# bottom strip of MPU4 (both on pdi).
place MSC nfet_01v8 1994 1859 w 0.42 l 1 nf 1 topc 0 botc 0
rect poly 1944 1920 2044 1980

# PULL-UP STACK
# Neighbours overlap on one shared gate contact strip.
place MPU4 pfet_01v8 1094 2111 w 0.42 l 10 nf 1
place MPU3 pfet_01v8 1094 2323 w 0.42 l 10 nf 1
place MPU2 pfet_01v8 1094 2535 w 0.42 l 10 nf 1
place MPU1 pfet_01v8 1094 2747 w 0.42 l 10 nf 1

# RAILS AND WELL
tap psd psc 0 0 2200 96
tap nsd nsc 0 2931 2200 3027
rect nwell -40 1969 2240 3071

# AVSS
rect metal1 88 96 1890 202
rect metal1 2100 96 2146 1901
rect metal1 1704 1176 2146 1260
rect metal1 922 1370 968 1842
rect metal1 922 1564 2146 1648

# NODE S
# The sense drain reaches the rest of node s through the kick gates' poly,
# which carries only the pull-up's current (about 0.1 uA).
rect metal1 102 1014 1694 1144
rect metal1 18 1874 1888 1920
rect metal1 18 1874 64 2153

# AVDD AND SERIES NODES
rect metal1 2124 2069 2170 2365
rect metal1 18 2281 64 2577
rect metal1 2124 2493 2170 2789
rect metal1 18 2705 64 3027

# PORTS
pin avss 0 0 2200 96
pin avdd 0 2931 2200 3027
pin pdi 2080 1982 2200 2028
pin nref 0 508 56 708
pin pptat 0 1176 92 1260
pin pcas 0 1370 92 1454
pin pref 0 1564 92 1648
pin pcas_t 0 1758 92 1842

writeall force
gds write startup
quit -noprompt
