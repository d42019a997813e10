# Procedures that type an xschem sheet, sourced by the xschem/*.tcl scripts.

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

# A label is named after its device and terminal, so that adding a device
# leaves every other line of the sheet as it was.
proc stub {x1 y1 x2 y2 flip net name} {
    puts $::out "N $x1 $y1 $x2 $y2 {lab=$net}"
    puts $::out "C {lab_pin.sym} $x2 $y2 0 $flip {name=l_$name lab=$net}"
}

proc header {script} {
    puts $::out "v {xschem version=3.4.5 file_version=1.2}"
    foreach tag {G K V S E} {
        puts $::out "$tag {}"
    }
    set cell [file rootname [file tail $script]]
    return "Typed by xschem/$cell.tcl. Do not edit by hand.\nChange the script and run: tclsh xschem/$cell.tcl xschem/$cell.sch"
}

# Nets are given by terminal position: upper, gate, bulk, lower. An empty
# reason leaves the size to the group's note.
proc mos {x y name model w l reason upper gate bulk lower} {
    if {$reason ne ""} {
        text [expr {$x - 60}] [expr {$y + 70}] 0.25 "W $w L $l\n$reason" layer=4
    }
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
    stub $cx [expr {$y - 30}] $cx [expr {$y - 50}] 1 $upper ${name}_upper
    stub [expr {$x - 20}] $y [expr {$x - 40}] $y 0 $gate ${name}_gate
    stub $cx $y [expr {$x + 120}] $y 1 $bulk ${name}_bulk
    stub $cx [expr {$y + 30}] $cx [expr {$y + 50}] 1 $lower ${name}_lower
}

# res_high_po segment: upper end, lower end, body.
proc resistor {x y name model l reason upper lower body} {
    if {$reason ne ""} {
        text [expr {$x + 30}] [expr {$y - 10}] 0.25 "L $l\n$reason" layer=4
    }
    puts $::out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name
L=$l
model=$model
spiceprefix=X
mult=1
}"
    stub $x [expr {$y - 30}] $x [expr {$y - 50}] 1 $upper ${name}_upper
    stub $x [expr {$y + 30}] $x [expr {$y + 50}] 1 $lower ${name}_lower
    stub [expr {$x - 20}] $y [expr {$x - 40}] $y 0 $body ${name}_body
}

# Vertical PNP: emitter, base, collector.
proc pnp {x y name emitter base collector} {
    puts $::out "C {sky130_fd_pr/pnp_05v5.sym} $x $y 0 0 {name=$name
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}"
    set cx [expr {$x + 20}]
    stub $cx [expr {$y - 30}] $cx [expr {$y - 50}] 1 $emitter ${name}_emitter
    stub [expr {$x - 20}] $y [expr {$x - 40}] $y 0 $base ${name}_base
    stub $cx [expr {$y + 30}] $cx [expr {$y + 50}] 1 $collector ${name}_collector
}

proc finish {} {
    if {$::out ne "stdout"} {
        close $::out
    }
}
