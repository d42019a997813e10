# MODEL NAMES
foreach {model type} {
    sky130_fd_pr__nfet_01v8     nfet
    sky130_fd_pr__nfet_01v8_lvt nfet_lvt
    sky130_fd_pr__pfet_01v8     pfet
    SKY130_FD_PR__NFET_01V8_LVT nfet_lvt
} {
    equal "type of $model" [table::device_type $model] $type
}
catch {table::device_type sky130_fd_pr__nfet_g5v0d10v5} message
check "a model without a type is refused by name" {[string match "*sky130_fd_pr__nfet_g5v0d10v5 has no type name*" $message]}
equal "types every sweep folder must hold" [table::transistor_types] {nfet nfet_lvt pfet}

# SWEEP FOLDERS
# Every table of a single tt corner, made from the known cases. The pfet
# pairs are the nfet pairs renamed.
set limits [file join $testing::scratch tt_only.limits.toml]
set channel [open $limits w]
puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27"
close $channel

proc testing::copy_lines {from to {skip ""} {map {}}} {
    set channel [open $from r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set channel [open $to w]
    foreach line $lines {
        if {$skip ne "" && [string match $skip $line]} {
            continue
        }
        puts $channel [string map $map $line]
    }
    close $channel
}

proc testing::sweep_folder {name {leave_out ""}} {
    variable cases
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder

    set skip [expr {$leave_out eq "curve" ? "nfet_lvt\t*" : ""}]
    copy_lines [file join $cases ekv_known_mos.tsv] [file join $folder mos_tt.tsv] $skip
    set rows {}
    foreach l {5 10 20} {
        lappend rows [list res_high_po_0p69 tt 27 0.69 $l [expr {325.0 * $l / 0.69 + 520.0}]]
    }
    table::write [file join $folder res_tt.tsv] res tests/sizing/test_types.tcl $rows
    copy_lines [file join $cases ekv_known_pairs.tsv] [file join $folder mm_nfet.tsv]
    copy_lines [file join $cases ekv_known_pairs.tsv] [file join $folder mm_pfet.tsv] "" [list "nfet\t" "pfet\t"]
    if {$leave_out ne "pairs"} {
        copy_lines [file join $cases ekv_known_pairs_lvt.tsv] [file join $folder mm_nfet_lvt.tsv]
    }
    return $folder
}

# A fresh interpreter keeps the loaded tables away from the other tests.
set folder [testing::sweep_folder types_complete]
set child [interp create]
set code [catch {
    $child eval [list source [file join $testing::root sizing size.tcl]]
    set corners [$child eval [list size::read_corners $limits]]
    $child eval [list set size::corners $corners]
    $child eval [list size::load $folder]
    $child eval {list [dict get $size::mismatch nfet_lvt a_vt] [size::lengths nfet_lvt tt 27]}
} result]
interp delete $child
equal "complete folder loads" $code 0
if {!$code} {
    lassign $result a_vt lengths
    near "low-VT A_VT from the folder" $a_vt 5.5e-3 0.01
    equal "low-VT lengths from the folder" $lengths 4.0
}

set script [file join $testing::root sizing size.tcl]
foreach {leave_out message} {
    pairs "no mismatch table for nfet_lvt"
    curve "no nfet_lvt sweep for section tt at 27 C (corner tt)"
} {
    set folder [testing::sweep_folder types_without_$leave_out $leave_out]
    lassign [run_script $script -tables $folder -out $folder -limits $limits] code output
    check "folder without the low-VT $leave_out exits non-zero" {$code != 0}
    check "folder without the low-VT $leave_out says '$message'" {[string first "$folder: $message" $output] >= 0}
}
