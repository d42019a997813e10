# RELATIONS
set ut [ekv::thermal_voltage 27]
near "thermal voltage at 27 C" $ut 0.025865 0.001
near "thermal voltage at -20 C" [ekv::thermal_voltage -20] 0.021815 0.001

foreach ic {0.001 0.1 2 50} {
    near "charge and IC invert at IC $ic" [ekv::inversion_from_charge [ekv::charge $ic]] $ic 1e-9
}
near "q is 1 at IC 2" [ekv::charge 2] 1.0 1e-12
near "gm/ID is 1/(n UT) in weak inversion" [ekv::gm_over_id 1e-9 1.3 $ut] [expr {1.0 / (1.3 * $ut)}] 1e-6
near "gm/ID halves at IC 2" [ekv::gm_over_id 2 1.3 $ut] [expr {0.5 / (1.3 * $ut)}] 1e-9
near "VDsat is 4 UT in weak inversion" [ekv::vdsat 0 $ut] [expr {4.0 * $ut}] 1e-9
near "VDsat at IC 6" [ekv::vdsat 6 $ut] [expr {8.0 * $ut}] 1e-9
foreach ic {0.01 0.5 8 400} {
    near "pinch-off voltage inverts at IC $ic" [ekv::inversion_at [ekv::pinch_off $ic $ut] $ut] $ic 1e-6
}
check "pinch-off voltage is negative in weak inversion" {[ekv::pinch_off 0.1 $ut] < 0}
near "W/L and IC invert" [ekv::inversion 1e-6 0.4e-6 [expr {[ekv::aspect 1e-6 0.7 0.4e-6] * 2}] 2] 0.7 1e-12

# KNOWN CURVES
# Written by tests/cases/ekv_known.tcl with these n and Ispec_sq
set known {
    {nfet     tt  27 0.5 1.3  0.4e-6}
    {nfet     tt  27 4   1.3  0.4e-6}
    {nfet     ss -20 4   1.35 0.3e-6}
    {pfet     tt  27 4   1.25 0.12e-6}
    {nfet_lvt tt  27 4   1.21 0.56e-6}
}
set curves [size::read_curves [file join $testing::cases ekv_known_mos.tsv]]
foreach entry $known {
    lassign $entry type section temp l n ispec_sq
    set fit [dict get $curves [list $type $section [expr {double($temp)}] [expr {double($l)}]]]
    near "fitted n, $type $section L $l" [dict get $fit n] $n 0.01
    near "fitted Ispec_sq, $type $section L $l" [dict get $fit ispec_sq] $ispec_sq 0.01
    check "fit residual is small, $type $section L $l" {[dict get $fit rms] < 0.01}
}

# Inversion coefficient at known drain currents of the nfet, W 5 L 4
set fit [dict get $curves [list nfet tt 27.0 4.0]]
foreach ic {0.05 1 12} {
    set id [expr {$ic * 0.4e-6 * 5 / 4}]
    near "IC from the fit at IC $ic" [ekv::inversion $id [dict get $fit ispec_sq] 5 4] $ic 0.01
}

# Gate capacitance of the known curve is Cox/2 at IC 2
set size::curves $curves
dict set size::corners tt {mos tt res tt temp 27 vdd 1.8}
near "gate capacitance per um2 at IC 2" [size::gate_density nfet tt 4 2] 4e-15 0.01
near "n between swept lengths" [dict get [size::device_model nfet tt 2] n] 1.3 1e-9
catch {size::device_model nfet tt 10} message
check "L beyond the sweep is refused" {[string match "*outside the swept lengths*" $message]}

# GENERATOR
# The committed cases must be what the committed generator writes.
set fresh [file join $testing::scratch cases]
file delete -force $fresh
file mkdir $fresh
lassign [run_script [file join $testing::cases ekv_known.tcl] $fresh] code output
equal "generator runs" $code 0
foreach path [lsort [glob -directory $fresh *.tsv]] {
    set name [file tail $path]
    set committed [file join $testing::cases $name]
    set same 0
    if {[file exists $committed]} {
        set a [open $path]
        set b [open $committed]
        set same [expr {[read $a] eq [read $b]}]
        close $a
        close $b
    }
    check "committed $name matches its generator" {$same}
}
