# Quiet load, because make layout fails on the notice that the file is new.
load cascode_bias -silent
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

# NMOS
# MNS and MPF sit right over MNB and MPB, so each pair shares one rail strap.
place MNB nfet_01v8 900 410 w 1.84 l 8 nf 1
place MNS nfet_01v8 500 1720 w 9.005 l 4 nf 1
place MNSC nfet_01v8 1140 1720 w 5.945 l 0.5 nf 1

# PMOS
place MPB pfet_01v8 900 3160 w 2.99 l 8 nf 1
place MPF pfet_01v8 500 4400 w 7.03 l 4 nf 1
# Three fingers of 6.85 um keep MPFC on the 5 nm grid, 0.02% short of its
# width and as tall as MPF.
place MPFC pfet_01v8 1300 4400 w 6.85 l 0.5 nf 3

# RAILS AND WELL
tap psd psc 0 0 1800 96
tap nsd nsc 0 5240 1800 5336
rect nwell -40 2740 1840 5380

# AVSS AND AVDD
rect metal1 24 96 70 2621
rect metal1 24 2861 70 5336

# DS
rect metal1 906 1620 1084 1820

# NCAS
# The inner strips of MPFC are boxed in by gate contacts, so they leave on metal2.
rect metal1 1690 560 1752 672 ;# MNB diode
rect metal1 1120 626 1170 1093
via 1537 662
via 1221 4100
via 1537 4100
rect metal2 1221 4074 1537 4126
rect metal2 1511 662 1563 4100

# PCAS
rect metal1 1690 2774 1752 2880 ;# MPB diode
rect metal1 1220 1125 1266 2820
rect metal1 1096 3628 1504 3674
rect metal1 1275 3500 1325 3674

# DF
rect metal1 906 4300 1086 4500
via 1063 4700
via 1379 4700
rect metal2 1063 4674 1379 4726

# PORTS
pin avss 0 0 1800 96
pin avdd 0 5240 1800 5336
pin nref 300 2653 700 2699
pin pref 300 3610 700 3656
pin ncas 1120 800 1170 900
pin pcas 1220 2000 1266 2100

writeall force
gds write cascode_bias
quit -noprompt
