source [file join $testing::root sizing trace.tcl]

# HAND-MADE CELL
# Three units in the script-typed form, a pair on one line each and two
# resistor segments.
set trace_sizes {
    unit {role unit type pfet W_um 0.420 L_um 4.000}
    pair {role pair type nfet_lvt W_um 16.005 L_um 16.000}
    res  {role res type res_high_po_0p69 W_um 0.690 L_um 43.19}
}
set cell_placed {
    unit {{cell/MU_* 3}}
    pair {{cell/MPA} {cell/MPB}}
    res  {{cell/R1} {cell/R2}}
}

proc testing::read_case {name} {
    set channel [open [file join $testing::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Writes text as cell.sch in a scratch folder of its own
proc testing::cell_folder {name text} {
    set folder [file join $testing::scratch trace $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder cell.sch] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# {0 {checked wrong}} or {1 message}
proc testing::trace {folder placed {sizes ""} {records {}}} {
    if {$sizes eq ""} {
        set sizes $::trace_sizes
    }
    set code [catch {trace::check $sizes $placed $folder $records} result]
    return [list $code $result]
}

set cell [testing::read_case ekv_trace_cell.sch]
set folder [testing::cell_folder good $cell]
equal "hand-made cell holds to the table" [testing::trace $folder $cell_placed] {0 {7 0}}
equal "a pattern count of 4 for 3 units is one difference" \
    [testing::trace $folder [dict replace $cell_placed unit {{cell/MU_* 4}}]] {0 {7 1}}
equal "a pattern counted by a record" \
    [testing::trace $folder [dict replace $cell_placed unit {{cell/MU_* units}}] "" {units 3}] {0 {7 0}}
lassign [testing::trace $folder [dict replace $cell_placed unit {{cell/MU_* units}}]] code message
check "a count naming no record is refused" {$code == 1 && [string match "*counts 'units', which is neither*" $message]}
equal "segments added up as one group" \
    [testing::trace $folder {res {{cell/R1 cell/R2}}} [dict replace $trace_sizes res {type res_high_po_0p69 W_um 0.690 L_um 86.38}]] {0 {1 0}}
equal "a pattern matching nothing" [testing::trace $folder {unit {{cell/MX_* 2}}}] {0 {0 1}}

set folder [testing::cell_folder long [string map {"name=MU_1\nW=0.42\nL=4" "name=MU_1\nW=0.42\nL=4.5"} $cell]]
equal "one unit of L 4.5 is one difference" [testing::trace $folder $cell_placed] {0 {7 1}}
set folder [testing::cell_folder mult [string map {"name=MU_2\nW=0.42\nL=4\nnf=1\nmult=1" "name=MU_2\nW=0.42\nL=4\nnf=1\nmult=2"} $cell]]
equal "a unit of mult 2 is one difference" [testing::trace $folder $cell_placed] {0 {7 1}}
set folder [testing::cell_folder missing [string map {"name=MU_2" "name=MV_2"} $cell]]
equal "a missing unit is one difference" [testing::trace $folder $cell_placed] {0 {6 1}}
set folder [testing::cell_folder no_width [string map {"name=MU_0\nW=0.42\n" "name=MU_0\n"} $cell]]
lassign [testing::trace $folder $cell_placed] code message
check "a unit without W is refused" {$code == 1 && [string match "*cell/MU_0 has no W*" $message]}
set folder [testing::cell_folder twice [string map {"name=MU_2" "name=MU_1"} $cell]]
lassign [testing::trace $folder $cell_placed] code message
check "two instances of one name are refused" {$code == 1 && [string match "*a second instance named MU_1*" $message]}
set folder [testing::cell_folder garbled [testing::read_case ekv_trace_garbled.sch]]
lassign [testing::trace $folder $cell_placed] code message
check "an unclosed instance is refused with its line" {$code == 1 && [string match "*cell.sch:7: the properties of this instance never close*" $message]}
lassign [testing::trace [file join $testing::scratch trace none] $cell_placed] code message
check "a missing cell is refused" {$code == 1 && [string match "cannot read *cell.sch" $message]}

# PTAT CELLS
# Both cells typed the way xschem/lib/sheet.tcl types them, against the PTAT
# groups of the real table.
set ptat_sizes {}
foreach {role type w l} {
    ref_m1 nfet 9.005 4.000  ncasc nfet 5.945 0.500  pcasc pfet 20.555 0.500  pcas_bias pfet 2.990 8.000
    ptat_res res_high_po_0p69 0.690 43.19  ptat_unit pfet 0.420 4.000  ptat_pair nfet_lvt 16.005 16.000
    ptat_load pfet 12.410 14.200  ptat_ncasc nfet_lvt 8.000 1.000  ptat_pcasc pfet 5.000 0.500
} {
    dict set ptat_sizes $role [dict create role $role type $type W_um $w L_um $l]
}
set ptat_records {core_units 112 trim_base 80}

set ptat_placed {}
dict for {role groups} $trace::placed {
    set kept [lmap group $groups {
        if {![string match ptat_* $group]} {
            continue
        }
        set group
    }]
    if {[llength $kept]} {
        dict set ptat_placed $role $kept
    }
}
set units 0
foreach group [dict get $ptat_placed ptat_unit] {
    set count [lindex $group 1]
    incr units [expr {[dict exists $ptat_records $count] ? [dict get $ptat_records $count] : $count}]
}
equal "pptat units in the table" $units 367

proc testing::sheet {folder cell devices {leave_out ""}} {
    set channel [open [file join $folder $cell.sch] w]
    puts $channel "v {xschem version=3.4.5 file_version=1.2}"
    set x 0
    foreach {name role} $devices {
        if {$name eq $leave_out} {
            continue
        }
        set size [dict get $::ptat_sizes $role]
        incr x 200
        if {[string match res_* [dict get $size type]]} {
            puts $channel "C {sky130_fd_pr/res_high_po_0p69.sym} $x 0 0 0 {name=$name\nL=[dict get $size L_um]\nmodel=res_high_po_0p69\nspiceprefix=X\nmult=1\n}"
        } else {
            puts $channel "C {sky130_fd_pr/pfet_01v8.sym} $x 0 0 0 {name=$name\nW=[dict get $size W_um]\nL=[dict get $size L_um]\nnf=1\nmult=1\nmodel=pfet_01v8\nspiceprefix=X\n}"
        }
        puts $channel "C {lab_pin.sym} $x 50 0 1 {name=l$x lab=avdd}"
    }
    close $channel
}

proc testing::ptat_folder {name {leave_out ""} {extra ""}} {
    set folder [file join $testing::scratch trace $name]
    file delete -force $folder
    file mkdir $folder
    set core {
        MPA ptat_pair MPB ptat_pair MLA ptat_load MLB ptat_load MCA ptat_ncasc MCB ptat_ncasc
        MQA ptat_pcasc MQB ptat_pcasc MTAIL ref_m1 MCSA pcasc MCSB pcasc MPTB pcas_bias
        MPTC ncasc MPTS ref_m1 MSN ref_m1 R1 ptat_res R2 ptat_res R3 ptat_res R4 ptat_res
    }
    for {set index 0} {$index < 112} {incr index} {
        lappend core MSA_$index ptat_unit MSB_$index ptat_unit
    }
    set trim {}
    for {set index 0} {$index < 80} {incr index} {
        lappend trim MBASE_$index ptat_unit
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        for {set index 0} {$index < 2 ** $bit} {incr index} {
            lappend trim MBIT${bit}_$index ptat_unit
        }
    }
    testing::sheet $folder ptat_core $core $leave_out
    testing::sheet $folder ptat_trim [concat $trim $extra] $leave_out
    return $folder
}

set folder [testing::ptat_folder ptat_good]
equal "PTAT cells hold to the table" [testing::trace $folder $ptat_placed $ptat_sizes $ptat_records] {0 {386 0}}
set folder [testing::ptat_folder ptat_short MSA_57]
equal "PTAT cells without MSA_57" [testing::trace $folder $ptat_placed $ptat_sizes $ptat_records] {0 {385 1}}
set folder [testing::ptat_folder ptat_extra "" {MBIT5_32 ptat_unit}]
equal "PTAT cells with a 33rd unit on bit 5" [testing::trace $folder $ptat_placed $ptat_sizes $ptat_records] {0 {387 1}}
set folder [testing::ptat_folder ptat_no_segment R3]
lassign [testing::trace $folder $ptat_placed $ptat_sizes $ptat_records] code message
check "PTAT cells without R3 are refused" {$code == 1 && $message eq "ptat_core has no instance R3"}

# COMMAND LINE
set table [file join $testing::scratch trace devices.tsv]
set channel [open $table w]
puts $channel [join {role type W_um L_um IC gm_over_id vdsat_mV area_um2 cgg_fF} \t]
dict for {role size} $ptat_sizes {
    puts $channel [join [list $role [dict get $size type] [dict get $size W_um] [dict get $size L_um] - - - - -] \t]
}
close $channel
lassign [run_script [file join $testing::root sizing trace.tcl] $table $folder] code output
check "trace without the other cells exits non-zero" {$code != 0}
check "trace without the other cells names the first it misses" {[string first "trace: cannot read [file join $folder beta_ref.sch]" $output] >= 0}
