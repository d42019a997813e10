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
set limits $testing::limits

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
