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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# SENSE AND CLEAR
place MSN nfet_01v8 989 608 turn 90 w 9.005 l 4 nf 1
place MSC nfet_01v8 2700 600 w 0.42 l 1 nf 1 botc 0

# FOLLOWERS AND SHORT KICKS
# The row is drawn without top gate strips, and its poly lands on the bottom
# strip of MK1, 0.19 um clear of the row's diffusion. Overlapping strips of
# different lengths would cut their contacts out of step.
place MFN nfet_01v8 268 1194 w 0.42 l 0.5 nf 1 topc 0
place MFB nfet_01v8 564 1194 w 0.42 l 0.5 nf 1 topc 0
place MFC nfet_01v8 860 1194 w 0.42 l 0.5 nf 1 topc 0
place MK4 nfet_01v8 1206 1194 w 0.42 l 1 nf 1 topc 0
place MK2 nfet_01v8 1602 1194 w 0.42 l 1 nf 1 topc 0

# PREF KICK
place MK1 nfet_01v8 1500 1419 w 0.42 l 14 nf 1

# PULL-UP STACK
# Neighbours overlap on one shared gate contact strip.
place MPU4 pfet_01v8 1500 1736 w 0.42 l 10 nf 1
place MPU3 pfet_01v8 1500 1948 w 0.42 l 10 nf 1
place MPU2 pfet_01v8 1500 2160 w 0.42 l 10 nf 1
place MPU1 pfet_01v8 1500 2372 w 0.42 l 10 nf 1

# RAILS AND WELL
tap psd psc 0 0 3000 96
tap nsd nsc 40 2556 2960 2652
rect metal1 0 2556 3000 2692
rect nwell 0 1594 3000 2692

# AVSS
rect metal1 88 96 1890 202
rect metal1 2930 96 3000 1461
rect metal1 2906 1377 3000 1461
rect metal1 2806 527 2930 611
rect metal1 1708 1183 2930 1267
# MK4's source reaches MK2's over MK1
via 1335 1225
via 1731 1225
rect metal2 1307 1225 1363 1447
rect metal2 1703 1225 1759 1447
rect metal2 1307 1391 1759 1447

# NODE S
# MSN's drain, the row's gate strips and MSC's drain share one plate. A
# strap at the left edge joins it to MK1's bottom strip in metal, beside the
# path through the row's poly.
rect metal1 40 1040 2566 1151
rect metal1 2520 527 2566 1151
rect metal1 40 1040 86 1345
rect metal1 40 1299 104 1345
rect metal1 424 1493 470 1778

# AVDD
rect metal1 324 1183 508 1267
via 416 1225
via 939 1225
via 600 2604
rect metal2 388 1225 444 1447
rect metal2 911 1225 967 1447
rect metal2 388 1391 967 1447
rect metal2 572 1391 628 2604

# PULL-UP SERIES NODES
rect metal1 2530 1694 2576 1990
rect metal1 424 1906 470 2202
rect metal1 2530 2118 2576 2414
rect metal1 424 2330 470 2556

# PDI
rect metal1 2496 1607 3000 1653
rect metal1 2664 643 2736 806
via 2960 1630
via 2700 770
rect metal2 2700 742 2988 798
rect metal2 2932 742 2988 1630

# GATE LINES
# The row is boxed in by node s below and MK1 above, so its lines leave on
# metal2 to pins on the left edge. MFN's source also lands on MSN's gate strip.
via 189 1225
via 36 900
via 643 1225
via 781 1225
via 1077 1225
via 1473 1225
rect metal2 161 872 217 1225
rect metal2 36 872 217 928
rect metal2 615 772 671 1225
rect metal2 0 772 671 828
rect metal2 753 672 809 1225
rect metal2 0 672 809 728
rect metal2 1049 572 1105 1225
rect metal2 0 572 1105 628
rect metal2 1445 472 1501 1225
rect metal2 0 472 1501 528

# PORTS
pin avss metal1 0 0 3000 96
pin avdd metal1 0 2652 3000 2692
pin pdi metal1 2880 1607 3000 1653
pin nref metal1 0 250 56 400
pin pref metal1 0 1377 94 1461
pin nbias metal2 0 772 100 828
pin ncas metal2 0 672 100 728
pin pcas_t metal2 0 572 100 628
pin pcas metal2 0 472 100 528

writeall force
gds write startup
quit -noprompt
