# The cell is new on every build, and the notice that it could not be read
# would fail the log check, so it is loaded silently.
load sink_bank -silent
cellname delete "(UNNAMED)"
snap internal

# Coordinates are in internal units of 5 nm. Every device keeps the
# generator's orientation, with the source strip on the left and the drain
# strip on the right. Both strips are 46 wide and lie from L/2 + 6 to
# L/2 + 52 either side of the device centre.

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc nfet {name cx cy w l} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {$cx - ($x2 - $x1) / 2}] [expr {$cy - ($y2 - $y1) / 2}]
    select clear
}

# The generator's metal1 strips are 46 wide, too narrow for a via1, so every
# via1 gets its own pad.
proc via1 {x y} {
    rect metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# Horizontal metal2 track, 80 wide, reaching 40 past each x given.
proc track {y args} {
    set xs [lsort -integer $args]
    rect metal2 [expr {[lindex $xs 0] - 40}] [expr {$y - 40}] [expr {[lindex $xs end] + 40}] [expr {$y + 40}]
}

proc column {x y1 y2 {layer metal3}} {
    rect $layer [expr {$x - 40}] $y1 [expr {$x + 40}] $y2
}

# Frame between depths inner and outer from the cell edge.
proc frame {layer outer inner} {
    global width height
    rect $layer $outer $outer [expr {$width - $outer}] $inner
    rect $layer $outer [expr {$height - $inner}] [expr {$width - $outer}] [expr {$height - $outer}]
    rect $layer $outer $outer $inner [expr {$height - $outer}]
    rect $layer [expr {$width - $inner}] $outer [expr {$width - $outer}] [expr {$height - $outer}]
}

# FLOORPLAN
set width 18032
set height 4940
set main_pitch 2516                     ;# 12.28 um device plus 0.3 um
set cascode_pitch 440
set mid_x 9016
set row_b 1004                          ;# lower main row centre
set row_a 2506                          ;# rows overlap on one gate contact strip
set row_c 4040                          ;# cascode row centre
set gate_y [expr {$row_a - 751}]        ;# the shared nbias gate strip
set tracks {avss -525 x0 -315 x1 -105 xi 105 x2 315 x3 525}

for {set col 0} {$col < 7} {incr col} {
    set main_x($col) [expr {$mid_x + ($col - 3) * $main_pitch}]
    set cascode_x($col) [expr {$mid_x + ($col - 3) * $cascode_pitch}]
}

# MIRROR ARRAY
# D 0 1 I 2 3 D   (row a)
# D 3 2 I 1 0 D   (row b)
set order(a) {D 0 1 I 2 3 D}
set order(b) {D 3 2 I 1 0 D}
set finger(a) A
set finger(b) B
foreach row {a b} {
    set cy [set row_$row]
    foreach net $order($row) col {0 1 2 3 4 5 6} {
        if {$net eq "D"} {
            set name D[string toupper $row]$col
        } else {
            set name MM$net$finger($row)
        }
        nfet $name $main_x($col) $cy 6.955 11.695
    }
}

# CASCODE ROW
# D 0 1 I 2 3 D
set cascode_order {D 0 1 I 2 3 D}
foreach net $cascode_order col {0 1 2 3 4 5 6} {
    set name [expr {$net eq "D" ? "DC$col" : "MC$net"}]
    nfet $name $cascode_x($col) $row_c 5.945 0.5
}

# SUBSTRATE RING
# Contacts to li and to metal1 sit side by side because Magic keeps them on
# the same plane.
frame locali 0 160
frame psubdiff 70 160
frame psubdiffcont 98 132
frame mcon 18 52
frame metal1 0 70

# NBIAS GATE LINE
rect metal1 [expr {$main_x(1) - 1166}] [expr {$gate_y - 23}] [expr {$main_x(5) + 1166}] [expr {$gate_y + 23}]

# MAIN DUMMIES
# Gate, source and drain joined on the outer gate contact strip.
foreach col {0 6} {
    set x $main_x($col)
    rect metal1 [expr {$x - 1222}] [expr {$row_a + 690}] [expr {$x + 1222}] [expr {$row_a + 774}]
    rect metal1 [expr {$x - 1222}] [expr {$row_b - 774}] [expr {$x + 1222}] [expr {$row_b - 690}]
}

# SOURCES AND DRAINS
# Every main row has its own metal2 track per net over the devices. The
# x nets climb on metal3 to the cascode sources.
array set riser {x0 1 x1 2 xi 3 x2 4 x3 5}
foreach name [array names riser] {
    set riser_x($name) [expr {$cascode_x($riser($name)) - 79}]
}
array set offset $tracks
foreach row {a b} {
    set cy [set row_$row]
    set avss_y [expr {$cy + $offset(avss)}]
    track $avss_y 40 [expr {$width - 40}]
    via1 35 $avss_y
    via1 [expr {$width - 35}] $avss_y
    foreach net $order($row) col {0 1 2 3 4 5 6} {
        set source [expr {$main_x($col) - 1199}]
        set drain [expr {$main_x($col) + 1199}]
        via1 $source $avss_y
        if {$net eq "D"} {
            via1 $drain $avss_y
            continue
        }
        set net x[string tolower $net]
        set y [expr {$cy + $offset($net)}]
        via1 $drain $y
        track $y $drain $riser_x($net)
        via2 $riser_x($net) $y
    }
}
foreach name [array names riser] {
    column $riser_x($name) [expr {$row_b + $offset($name) - 40}] [expr {$row_c - 460}]
}

# CASCODE SOURCES
for {set col 1} {$col <= 5} {incr col} {
    set x [expr {$cascode_x($col) - 79}]
    rect metal2 [expr {$x - 40}] [expr {$row_c - 545}] [expr {$x + 40}] [expr {$row_c - 340}]
    via2 $x [expr {$row_c - 500}]
    via1 $x [expr {$row_c - 380}]
}

# OUTPUTS
# Each cascode drain leaves upward on metal2 to the top edge.
for {set col 1} {$col <= 5} {incr col} {
    set x [expr {$cascode_x($col) + 79}]
    column $x [expr {$row_c + 160}] $height metal2
    via1 $x [expr {$row_c + 200}]
}

# NBIAS DIODE LINK
# MCI drain down to the shared gate strip on metal3.
set x [expr {$mid_x + 79}]
column $x [expr {$gate_y - 40}] [expr {$row_c + 440}]
via2 $x [expr {$row_c + 400}]
rect metal2 [expr {$x - 40}] [expr {$gate_y - 40}] [expr {$x + 140}] [expr {$gate_y + 40}]
via2 $x $gate_y
via1 [expr {$x + 100}] $gate_y

# NCAS GATE LINE
set ncas_y [expr {$row_c - 650}]
rect metal1 [expr {$cascode_x(1) - 46}] [expr {$ncas_y - 23}] [expr {$cascode_x(5) + 46}] [expr {$ncas_y + 23}]
set x [expr {$mid_x + 220}]
via1 $x $ncas_y
column $x [expr {$ncas_y - 40}] $height metal2

# CASCODE DUMMIES
# Shorted on the lower gate contact strip and strapped out to the ring.
foreach col {0 6} {
    set x $cascode_x($col)
    rect metal1 [expr {$x - 102}] [expr {$ncas_y - 23}] [expr {$x + 102}] [expr {$row_c - 590}]
}
rect metal1 0 [expr {$row_c - 40}] [expr {$cascode_x(0) - 56}] [expr {$row_c + 40}]
rect metal1 [expr {$cascode_x(6) + 56}] [expr {$row_c - 40}] $width [expr {$row_c + 40}]

# PORTS
proc port {name layer x} {
    global height
    box [expr {$x - 40}] [expr {$height - 80}] [expr {$x + 40}] $height
    label $name c $layer
}
foreach net {0 1 I 2 3} col {1 2 3 4 5} {
    port [expr {$net eq "I" ? "nbias" : "snk$net"}] metal2 [expr {$cascode_x($col) + 79}]
}
port ncas metal2 [expr {$mid_x + 220}]
box 0 [expr {$row_c - 40}] 70 [expr {$row_c + 40}]
label avss c metal1

writeall force
gds write sink_bank
quit -noprompt
