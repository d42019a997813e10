# Load quietly: the notice that the new cell has no file would fail the log check.
load beta_ref -silent
cellname delete "(UNNAMED)"
snap internal

# Coordinates are internal units of 5 nm (200 per um). A device is placed by
# its origin, given as the offset from the lower-left corner of its bounding box.
proc device {name x y dx dy type args} {
    set left [expr {$x - $dx}]
    set bottom [expr {$y - $dy}]
    box $left $bottom $left $bottom
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Every via gets a pad on both metals, because Magic wants the metal to run
# 0.03 um past the via on two opposite sides, more than a 0.23 um strip gives.
proc via {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    }
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 20}] [expr {$y1 + 26}] [expr {$x2 - 20}] [expr {$y2 - 26}]
    rect $contact [expr {$x1 + 40}] [expr {$y1 + 26}] [expr {$x2 - 40}] [expr {$y2 - 26}]
    rect mcon [expr {$x1 + 40}] [expr {$y1 + 26}] [expr {$x2 - 40}] [expr {$y2 - 26}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# The generator centres the diffusion on the 5 nm grid, so a width of 9.005 um
# is drawn as 9.01 um (and 5.945 um as 5.95 um), well inside the LVS tolerance.
set nmos {nfet_01v8 w 9.005 l 4 nf 1 guard 0 topc 1 botc 0}
set pmos {pfet_01v8 w 13.75 l 7 nf 1 guard 0 topc 0 botc 1}

# SUBSTRATE TAPS
# The resistors' p+ implant stops 0.11 um past the poly, and the taps' 0.125 um
# past the diffusion. The gaps are kept above the 0.38 um implant spacing.
tap psd psc 0 0 8400 100
tap psd psc 0 1720 11700 1840
rect metal1 8100 80 8400 1740
pin avss metal1 11400 1740 11600 1820

# RESISTOR STACK
# Bottom to top: DR0 R4 R3 R2 R1 DR1, drawn upright and turned to lie along x.
set k 0
foreach name {DR0 R4 R3 R2 R1 DR1} {
    box 0 [expr {240 + 240 * $k}] 0 [expr {240 + 240 * $k}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 $name l 34.67 guard 0
    select cell $name
    rotate 90
    incr k
}
set right [lindex [box values] 2]

# Left heads: DR0 and R4 to avss, R3 to R2, DR1 to avss, R1 to rs
rect metal1 6 80 427 608
rect metal1 6 730 427 1088
rect metal1 6 1450 427 1740
via 232 1269
rect metal2 200 1237 264 2332

# Right heads: DR0 to avss, R4 to R3, R2 to R1, DR1 to avss
# The straps follow the segments' drawn end, so they meet the heads whatever the length.
set left [expr {$right - 427}]
set right [expr {$right - 6}]
rect metal1 $left 80 $right 368
rect metal1 $left 490 $right 848
rect metal1 $left 970 $right 1328
rect metal1 $left 1450 $right 1740

# NMOS ROW
# D 2 2 2 2 1 2 2 2 2 D, every device with its source strip on the left.
set order {DN0 M2A M2B M2C M2D M1 M2E M2F M2G M2H DN1}
set i 0
foreach name $order {
    set x [expr {458 + 1020 * $i}]
    device $name $x 2880 458 958 {*}$nmos
    switch -glob $name {
        DN* {
            rect metal1 [expr {$x - 452}] 3740 [expr {$x + 452}] 3828
            rect metal1 [expr {$x - 452}] 1800 [expr {$x - 406}] 1960
            rect metal1 [expr {$x + 406}] 1800 [expr {$x + 452}] 1960
        }
        M1 {
            rect metal1 [expr {$x - 452}] 1800 [expr {$x - 406}] 1960
            rect metal1 [expr {$x + 340}] 3740 [expr {$x + 452}] 3828
            rect metal1 [expr {$x - 50}] 3800 [expr {$x + 50}] 4095
            pin nref metal1 [expr {$x - 50}] 3880 [expr {$x + 50}] 3980
        }
        M2* {
            via [expr {$x - 429}] 2300
            via [expr {$x + 429}] 3300
            via $x 3805
        }
    }
    incr i
}

# rs, d2 and ngate tracks
rect metal2 200 2268 9240 2332
rect metal2 1875 3268 11327 3332
rect metal2 0 3773 9670 3837
pin ngate metal2 0 3773 150 3837

# NMOS CASCODE
device MC2 11374 3000 108 652 nfet_01v8 w 5.945 l 0.5 nf 1 guard 0 topc 0 botc 1
via 11295 3300
rect metal1 11430 3600 11476 4101
via 11453 4069
pin pref metal1 11430 3700 11476 3800
rect metal1 11328 2200 11420 2404
rect metal1 11328 2200 11700 2280
pin ncas metal1 11600 2200 11700 2280

# PMOS MIRROR
# D 1 2 D to the right of the cascode, sources on the left and gates contacted
# below. MP2 sits over the pref strap of MC2, which meets its gate contact.
set i 0
foreach name {DP0 MP1 MP2 DP1} {
    set x [expr {8213 + 1620 * $i}]
    device $name $x 5472 794 1439 {*}$pmos
    rect metal1 [expr {$x - 752}] 6850 [expr {$x - 706}] 7060
    switch -glob $name {
        DP* {
            rect metal1 [expr {$x - 752}] 4046 [expr {$x + 752}] 4140
            rect metal1 [expr {$x + 706}] 6850 [expr {$x + 752}] 7060
        }
        MP1 {
            via [expr {$x + 729}] 4800
            via $x 4069
        }
        MP2 {
            rect metal1 [expr {$x + 640}] 4046 [expr {$x + 752}] 4140
        }
    }
    incr i
}

# PMOS CASCODE
# Three fingers of 6.85 um (20.55 um in all), drains on the second and fourth strips
device MPC1 5558 4854 302 783 pfet_01v8 w 6.85 l 0.5 nf 3 guard 0 topc 1 botc 0
rect metal1 5354 5544 5762 5590
pin pcas metal1 5354 5544 5762 5590
via 5321 4800
via 5637 4800
rect metal1 5456 4030 5502 4140
rect metal1 5772 4030 5818 4140
rect metal1 5456 4030 5818 4095

# pref and dp1 tracks
rect metal2 9801 4037 11485 4101
rect metal2 5289 4768 10594 4832

# N-WELL AND TAPS
# The mirror's diffusion is nearly 14 um tall, so taps run both above and
# below it for the latch-up rule, the lower one in two pieces round the pref strap of
# MC2. A strip also runs down beside the cascode.
rect nwell 5200 3864 13920 7200
tap nsd nsc 5240 7000 13880 7120
tap nsd nsc 6040 4100 6160 7120
tap nsd nsc 6880 3900 11380 4000
tap nsd nsc 11530 3900 13880 4000
pin avdd metal1 5400 7020 5600 7100

writeall force
gds write beta_ref
quit -noprompt
