# PTAT FOLDER
# The known curves of one tt corner with the pfet and nfet_lvt also at L 1
# and 16 um. The resistor lines at 27 C have Rsq 325, 370 and 260 ohm and
# Rend 260, 290 and 210 ohm in tt, hh and ll.
set resistor_lines {tt {325.0 260.0} hh {370.0 290.0} ll {260.0 210.0}}
set folder [testing::sweep_folder ptat]
testing::copy_lines [file join $testing::cases ekv_known_ptat_mos.tsv] [file join $folder mos_tt_lengths.tsv]
foreach section {hh ll} {
    lassign [dict get $resistor_lines $section] rsq rend
    set rows {}
    foreach l {5 10 20} {
        lappend rows [list res_high_po_0p69 $section 27 0.69 $l [expr {$rsq * $l / 0.69 + 2.0 * $rend}]]
    }
    table::write [file join $folder res_$section.tsv] res tests/sizing/test_ptat.tcl $rows
}

proc testing::resistance {section l} {
    lassign [dict get $::resistor_lines $section] rsq rend
    return [expr {$rsq * $l / 0.69 + 2.0 * $rend}]
}

# A fresh interpreter keeps these tables and roles away from the other tests.
set child [interp create]
$child eval [list source [file join $testing::root sizing size.tcl]]
$child eval [list set limits $testing::limits]
$child eval [list set folder $folder]
$child eval {
    # The rules print their scans, which would bury the checks
    rename puts print
    proc puts {args} {
        if {[llength $args] > 1 && [lindex $args end-1] ni {-nonewline stdout}} {
            print {*}$args
        }
    }

    set size::corners [size::read_corners $limits]
    size::load $folder
    dict set size::current tt 1e-6
    namespace eval ::design {
        set reference_current 1e-6
        set min_width 0.42
        set grid 0.005
        set resistor_grid 0.01
        set sink {wake_corners tt}
        set ptat_current 1e-6
        set pptat_gate_budget 3e-12
    }
}

# Sizes one role in the child, returns {0 result} or {1 message}
proc testing::size {role spec} {
    set code [catch {$::child eval [list size::size_[dict get $spec rule] $role $spec]} message]
    if {$code} {
        return [list 1 $message]
    }
    return [list 0 [dict get [$::child eval {set size::results}] $role]]
}

proc testing::refused {name role spec expected} {
    lassign [size $role $spec] code message
    check "$name is refused" {$code == 1}
    check "$name says '$expected'" {[string first $expected $message] >= 0}
}

proc testing::design {name value} {
    $::child eval [list set ::design::$name $value]
}

set ut [ekv::thermal_voltage 27]

# PNP RATIO
equal "N for UT ln N >= 80 mV with N + 1 square" [size::pnp_count $ut 0.080] 24
equal "N for UT ln N >= 60 mV with N + 1 square" [size::pnp_count $ut 0.060] 15
equal "N for UT ln N >= 40 mV with N + 1 square" [size::pnp_count $ut 0.040] 8
lassign [testing::size ptat_pnp {rule pnp_ratio dvbe_mv 80}] code result
equal "pnp_ratio role sizes" $code 0
equal "pnp_ratio role keeps N" [dict get $result n] 24
testing::refused "dvbe_mv abc" ptat_pnp {rule pnp_ratio dvbe_mv abc} "dvbe_mv 'abc' is not a positive number"
testing::refused "pnp_ratio without dvbe_mv" ptat_pnp {rule pnp_ratio} "no dvbe_mv"

# PTAT RESISTOR
# I R = UT ln 24 at 1 uA, centre 1.0154, four segments of the tt line
foreach {segments centre} {4 1.0154 2 1.0} {
    set r [expr {$ut * log(24) * $centre / 1e-6 / $segments}]
    set expected [expr {($r - 520.0) * 0.69 / 325.0}]
    lassign [testing::size ptat_res [list type res_high_po_0p69 rule ptat_resistor pnp ptat_pnp \
        segments $segments centre $centre]] code result
    equal "ptat_resistor sizes with $segments segments" $code 0
    near "segment length of $segments with centre $centre" [dict get $result l] $expected 2e-4
}
near "UT ln N / I at 1 uA" [size::ptat_resistance $ut 24 1e-6 1.0] [expr {$ut * log(24) * 1e6}] 1e-12
testing::refused "ptat_resistor naming no role" ptat_res \
    {type res_high_po_0p69 rule ptat_resistor pnp ptat_none segments 4} "names 'ptat_none', which is not a role sized above it"
testing::refused "segments 2.5" ptat_res \
    {type res_high_po_0p69 rule ptat_resistor pnp ptat_pnp segments 2.5} "segments '2.5' is not a whole number"
lassign [testing::size ptat_res {type res_high_po_0p69 rule ptat_resistor pnp ptat_pnp segments 4 centre 1.0154}] code resistor
set segment [dict get $resistor l]

# TRIM
set range [size::trim_range 80 6 0.228 0.181]
equal "80 base units and the bench spread fit in the range" [dict get $range ok] 1
near "code 0 of the mid code" [dict get $range low] [expr {80.0 / 112}] 1e-12
near "code 63 of the mid code" [dict get $range high] [expr {143.0 / 112}] 1e-12
near "one step at mid code" [dict get $range step] [expr {1.0 / 112}] 1e-12
near "code 0 needed for +22.8 %" [dict get $range low_need] [expr {1 / 1.228 - 1.0 / 112}] 1e-12
equal "+45 % is beyond code 0" [dict get [size::trim_range 80 6 0.45 0.181] ok] 0
equal "-30 % is beyond code 63" [dict get [size::trim_range 80 6 0.228 0.30] ok] 0

lassign [$child eval [list size::resistor_spread res_high_po_0p69 $segment]] high low
near "high spread from the ll line" $high \
    [expr {[testing::resistance tt $segment] / [testing::resistance ll $segment] - 1}] 1e-6
near "low spread from the hh line" $low \
    [expr {1 - [testing::resistance tt $segment] / [testing::resistance hh $segment]}] 1e-6

set trim {rule trim resistor ptat_res bits 6 step_max 0.0125 margin 0.05}
lassign [testing::size ptat_trim $trim] code result
equal "trim sizes" $code 0
equal "B for steps of 1.25 %" [dict get $result base] 80
equal "units a core source" [dict get $result units] 112
equal "units on pptat" [dict get $result count] 367
near "unit share of the reference" [dict get $result share] [expr {1.0 / 112}] 1e-12
lassign [testing::size ptat_trim [dict replace $trim step_max 0.02]] code result
equal "B for steps of 2 %" [dict get $result base] 50
testing::refused "trim with a 30 % margin" ptat_trim [dict replace $trim margin 0.3] "codes 0 to 63 reach"
testing::design ptat_current 1.01e-6
testing::refused "a core current of 1.01 uA" ptat_trim $trim "is 113.120 units, not a whole number"
testing::design ptat_current 1e-6
testing::refused "trim naming a transistor" ptat_trim [dict replace $trim resistor ptat_pnp] "which has no segments"
testing::size ptat_trim $trim

# TRIM UNIT
# Every unit at W 0.42 carries 1 uA / 112. The known pfet has Ispec_sq 0.12 uA
# and Cgg = W L Cox (1/3 + q / (3 (1 + q))) with Cox 8 fF/um2.
proc testing::unit_load {l} {
    set q [ekv::charge [expr {(1e-6 / 112) / (0.12e-6 * 0.42 / $l)}]]
    return [expr {367 * 0.42 * $l * 8e-15 * (1.0 / 3.0 + $q / (3.0 * (1.0 + $q)))}]
}
set unit {type pfet rule trim_unit trim ptat_trim l_first 1 l_step 0.5}
foreach {budget l} {3e-12 5.0 1.4e-12 2.5} {
    set pf [format %g [expr {$budget * 1e12}]]
    testing::design pptat_gate_budget $budget
    lassign [testing::size ptat_unit $unit] code result
    equal "trim_unit sizes within $pf pF" $code 0
    near "longest L within $pf pF" [dict get $result l] $l 1e-9
    check "analytic load at L $l is within $pf pF" {[testing::unit_load $l] <= $budget}
    check "analytic load at L [expr {$l + 0.5}] is beyond $pf pF" {[testing::unit_load [expr {$l + 0.5}]] > $budget}
}
equal "unit at the minimum W" [dict get $result w] 0.42
set loads [$child eval {size::unit_gate_load pfet 0.42 2.5 [expr {1.0 / 112}] 367}]
near "gate load of 367 units at L 2.5" [dict get $loads tt] [testing::unit_load 2.5] 0.02
near "unit IC at L 2.5" [$child eval {dict get [size::state ptat_unit tt] ic}] \
    [expr {(1e-6 / 112) / (0.12e-6 * 0.42 / 2.5)}] 0.01
testing::design pptat_gate_budget 0.3e-12
testing::refused "a 0.3 pF budget" ptat_unit $unit "no L from 1 um meets the pptat gate budget of 0.3 pF"
testing::design pptat_gate_budget 3e-12
testing::refused "trim_unit with l_step 0" ptat_unit [dict replace $unit l_step 0] "l_step '0' is not a positive number"

# MATCHED PAIR
# A_VT is 5.5 mV um for the known nfet_lvt and 4 mV um for the known pfet.
foreach {type sigma ic ispec_sq a_vt} {nfet_lvt 0.5 0.9 0.56e-6 5.5e-3 pfet 0.5 2.0 0.12e-6 4e-3} {
    set area [expr {($a_vt / ($sigma * 1e-3)) ** 2}]
    set aspect [expr {0.5e-6 / ($ic * $ispec_sq)}]
    lassign [testing::size pair [list type $type rule matched_pair sigma_mv $sigma ic $ic share 0.5]] code result
    equal "matched_pair sizes a $type" $code 0
    near "$type pair L" [dict get $result l] [expr {sqrt($area / $aspect)}] 0.002
    near "$type pair W" [dict get $result w] [expr {sqrt($area * $aspect)}] 0.002
    near "$type pair IC at half the current" [$child eval {dict get [size::state pair tt] ic}] $ic 0.01
}

# L 16.5 um wanted, held at 16 um with the area kept, so IC drops about 6 %
set area [expr {16.5 ** 2 * 0.5e-6 / (0.9 * 0.56e-6)}]
set sigma [expr {5.5 / sqrt($area)}]
lassign [testing::size pair [list type nfet_lvt rule matched_pair sigma_mv $sigma ic 0.9 share 0.5]] code result
equal "a pair just beyond the sweep is held" $code 0
near "held pair L" [dict get $result l] 16.0 1e-9
near "held pair W keeps the area" [dict get $result w] [expr {$area / 16.0}] 0.001
near "held pair IC" [$child eval {dict get [size::state pair tt] ic}] [expr {0.9 * 16.0 ** 2 / 16.5 ** 2}] 0.01
testing::refused "a pair far beyond the sweep" pair {type nfet_lvt rule matched_pair sigma_mv 0.3 ic 0.9 share 0.5} \
    "lies outside the swept lengths 1 to 16 um"
testing::refused "sigma_mv 0,31" pair {type nfet_lvt rule matched_pair sigma_mv 0,31 ic 0.9 share 0.5} \
    "sigma_mv '0,31' is not a positive number"
testing::refused "matched_pair without ic" pair {type nfet_lvt rule matched_pair sigma_mv 0.31 share 0.5} "no ic"

# FIXED WITH A SHARE
foreach {share w} {1.0 66.665 0.5 33.335} {
    lassign [testing::size cascode [list type pfet rule fixed ic 0.5 l 4 share $share]] code result
    near "fixed W at share $share" [dict get $result w] $w 1e-9
    near "fixed IC at share $share" [$child eval {dict get [size::state cascode tt] ic}] 0.5 0.01
}
lassign [testing::size cascode {type pfet rule fixed ic 0.5 l 4}] code result
near "fixed W without a share" [dict get $result w] 66.665 1e-9
testing::refused "share half" cascode {type pfet rule fixed ic 0.5 l 4 share half} "share 'half' is not a positive number"

interp delete $child
