# WORST HEADROOM
# Each pick is tried with the wanted entry first, last and in the middle.
foreach order {
    {slow_res_low -0.004 slow 0.012 tt 0.030}
    {tt 0.030 slow 0.012 slow_res_low -0.004}
    {slow 0.012 slow_res_low -0.004 tt 0.030}
} {
    equal "worst headroom of [dict keys $order]" [size::worst_headroom $order] slow_res_low
}

# WORST GATE LOAD
foreach order {
    {slow 3.1e-12 tt 2.6e-12 fast 2.2e-12}
    {fast 2.2e-12 tt 2.6e-12 slow 3.1e-12}
    {tt 2.6e-12 slow 3.1e-12 fast 2.2e-12}
} {
    equal "worst gate load of [dict keys $order]" [size::worst_gate_load $order] slow
}

# LEAST AREA
foreach order {
    {a {area 40.0} b {area 95.0} c {area 120.0}}
    {c {area 120.0} b {area 95.0} a {area 40.0}}
    {b {area 95.0} a {area 40.0} c {area 120.0}}
} {
    equal "least area of [dict keys $order]" [size::least_area $order] a
}

# SINK IC PICK
# The smallest area fails headroom, so the pick is the smallest that passes.
set low {ic 0.5 area 160.0 ok 1}
set middle {ic 1.5 area 110.0 ok 1}
set high {ic 3.0 area 70.0 ok 0}
foreach order [list \
    [dict create 0 $low 1 $middle 2 $high] \
    [dict create 2 $high 1 $middle 0 $low] \
    [dict create 1 $middle 2 $high 0 $low]] {
    equal "sink IC pick of [dict keys $order]" [dict get $order [size::pick_sink $order] ic] 1.5
}
equal "no sink IC when none passes" [size::pick_sink [dict create 0 {ic 1 area 50.0 ok 0}]] ""

# BETA MULTIPLIER
# R chosen for 1 uA at IC1 0.5 must give back 1 uA, and a lower R more.
set ut [ekv::thermal_voltage 27]
set ispec1 2e-6
set r [expr {[size::source_voltage 0.5 8 $ut] / 1e-6}]
near "reference resistor for IC 0.5, K 8" $r [expr {2.0 * $ut * (log(exp(sqrt(0.5)) - 1) - log(exp(sqrt(0.5 / 8)) - 1)) / 1e-6}] 1e-12
near "beta multiplier current at its own R" [size::solve_current $r $ispec1 8 $ut] 1e-6 1e-6
check "less resistance gives more current" {[size::solve_current [expr {0.8 * $r}] $ispec1 8 $ut] > 1.1e-6}
near "weak-inversion limit I R = UT ln K" [expr {[size::solve_current 1e9 1e-3 8 $ut] * 1e9}] [expr {$ut * log(8)}] 0.01

# CASCODE BIAS
set vx [expr {[ekv::vdsat 2 $ut] + 3 * $ut}]
set bias_ic [size::bias_inversion $vx 0.1 $ut]
near "cascode bias gives back VX" [size::cascode_voltage $bias_ic 0.1 $ut] $vx 1e-9
check "bias diode is in stronger inversion than the cascode" {$bias_ic > 0.1}

# MATCHING AREA
near "matching area" [size::matching_area 15.0 4e-3 0.0 0.0071] [expr {2.0 * (15.0 * 4e-3) ** 2 / 0.0071 ** 2}] 1e-12
