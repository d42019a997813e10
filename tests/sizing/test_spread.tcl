# LOOP WEIGHTS
# In weak inversion the mirror ratio moves I R = UT ln K by UT per unit of
# error, so c = 1 / ln K, and the resistor passes straight through.
set ut [ekv::thermal_voltage 27]
set weights [size::loop_weights 1e-8 8 $ut]
near "mirror weight in weak inversion, K 8" [dict get $weights mirror] [expr {1.0 / log(8)}] 1e-3
near "resistor weight in weak inversion" [dict get $weights resistor] 1.0 1e-3
near "loop denominator in weak inversion" [dict get $weights denominator] [expr {$ut * log(8)}] 1e-3

# At IC 0.5 and K 8: I R = 2.5728 UT, a = 1.3949 UT, b = 1.1302 UT
set weights [size::loop_weights 0.5 8 $ut]
near "mirror weight at IC 0.5" [dict get $weights mirror] 0.60432 1e-4
near "resistor weight at IC 0.5" [dict get $weights resistor] 1.11467 1e-4
near "loop denominator at IC 0.5" [dict get $weights denominator] [expr {2.30816 * $ut}] 1e-4

# OUTPUT SPREAD
# A copy error of 1 % alone gives sqrt(c^2 + (1 + c)^2 + 1) %, 1.8505 % at
# c = 1 / ln 8. With the diode's sign swapped it would read 1.2250 %.
set weights [size::loop_weights 1e-8 8 $ut]
set spread [size::output_spread $weights 0.01 0.0 1.3 0.0]
near "output spread from 1 % copies" [dict get $spread total] 0.018505 1e-3
near "shared part of 1 % copies" [dict get $spread shared] [expr {0.01 * sqrt(0.231263 + 2.193059)}] 1e-3
near "1 mV of M1 against M2 at n 1.3" [dict get [size::output_spread $weights 0.0 1e-3 1.3 0.0] total] 0.014302 1e-3
near "1 % of resistor" [dict get [size::output_spread $weights 0.0 0.0 1.3 0.01] total] 0.01 1e-3

# MIRROR SCAN
# The known pfet has n 1.25, Ispec_sq 0.12 uA and VT0 0.45 V at every length,
# A_VT 4 mV um and Cox 8 fF/um2. The feed at IC 2 sits at VG = VT0 + 2 n UT,
# where a copy of any L carries 1 uA at IC 2 too, so W = 4.1667 L, with a
# copy error of 3.0321 % um / L. M1 is the known
# nfet at IC 0.5, L 4 (0.61 % from M1 against M2) and the resistor of 140 um
# adds 0.36 %, so 1.45 % needs L 4.75 um, and the 0.5 um grid gives 5 um
# (1.397 %, where 4.5 um reads 1.514 %). Five gates at L 5 load pref with
# 5 W L Cox / 2 = 2.08 pF. The headroom is 0.35 V less 6 UT (the copy), 2 UT of
# margin, 4.183 UT (the cascode at IC 0.1) and 20 mV, which leaves 15.0 mV.
set folder [testing::sweep_folder spread]
testing::copy_lines [file join $testing::cases ekv_known_ptat_mos.tsv] [file join $folder mos_tt_lengths.tsv]
set child [interp create]
$child eval [list source [file join $testing::root sizing size.tcl]]
$child eval [list set limits $testing::limits]
$child eval [list set folder $folder]
$child eval {
    rename puts print
    proc puts {args} {
        if {[llength $args] > 1 && [lindex $args end-1] ni {-nonewline stdout}} {
            print {*}$args
        }
    }
    set size::corners [size::read_corners $limits]
    size::load $folder
    namespace eval ::design {
        set reference_current 1e-6
        set min_width 0.42
        set grid 0.005
        set resistor_grid 0.01
        set sink {wake_corners tt}
        set spread {
            sigma_pct 1.45 corners tt resistor_pelgrom 0.0317 headroom 0.35 gate_drop 0.010
            margin 0.010 headroom_corners tt gate_budget 2.5e-12
        }
        set roles {
            pmirror   {type pfet rule mirror_spread diode ref_m1 source ref_m2 resistor ref_res
                       cascode pcasc feed pfeed copies 5 l_first 1 l_step 0.5}
            pcas_bias {type pfet rule cascode_bias main pfeed cascode pcasc margin_ut 2 l 8}
        }
    }
    foreach {role spec} {
        ref_m1 {type nfet rule fixed ic 0.5 l 4}
        ref_m2 {type nfet rule units of ref_m1 count 8}
        ref_res {type res_high_po_0p69 rule beta_multiplier diode ref_m1 source ref_m2}
        pcasc {type pfet rule fixed ic 0.1 l 1}
        pfeed {type pfet rule fixed ic 2 l 4}
    } {
        size::size_[dict get $spec rule] $role $spec
    }
}

proc testing::spread_design {key value} {
    $::child eval [list dict set ::design::spread $key $value]
}

near "gate voltage of the known pfet at IC 2" [$child eval {size::gate_voltage pfet tt 4 0.24e-6}] \
    [expr {0.45 + 2.0 * 1.25 * $ut}] 1e-3
near "current a square at L 16 on that gate" [$child eval {size::square_current pfet tt 16 [expr {0.45 + 2.0 * 1.25 * [ekv::thermal_voltage 27]}]}] \
    0.24e-6 0.01
near "current a square at L 2.5, between sweeps" [$child eval {size::square_current pfet tt 2.5 [expr {0.45 + 2.0 * 1.25 * [ekv::thermal_voltage 27]}]}] \
    0.24e-6 0.01

set mirror [dict get [$child eval {set ::design::roles}] pmirror]
lassign [testing::size pmirror $mirror] code result
equal "mirror_spread sizes" $code 0
near "shortest L for 1.45 %" [dict get $result l] 5.0 1e-9
near "W at IC 2" [dict get $result w] 20.835 1e-3
near "IC of the picked mirror" [$child eval {dict get [size::state pmirror tt] ic}] 2.0 0.01
set spreads [$child eval {size::mirror_spreads pfet 20.835 5.0 ref_m1 ref_m2 ref_res}]
near "spread at L 5" [dict get $spreads tt total] 0.01397 0.01
near "copy error at L 5" [dict get $spreads tt copy] [expr {0.030321 / 5.0}] 0.01
near "M1 against M2" [dict get $spreads tt nmos] 0.006115 0.01
near "spread at L 4.5" [dict get [$child eval {size::mirror_spreads pfet 18.75 4.5 ref_m1 ref_m2 ref_res}] tt total] 0.01514 0.01
near "gate load of five copies at L 5" [dict get [$child eval {size::unit_gate_load pfet 20.835 5.0 1.0 5}] tt] 2.0835e-12 0.02
near "source headroom slack" [dict get [$child eval {size::source_headroom pfet pcasc 20.835 5.0 2}] tt] 0.01504 0.02

lassign [testing::size pmirror [dict replace $mirror feed_centre 1.1]] code result
near "feed_centre 1.1 widens the copy" [dict get $result w] 22.915 1e-3
near "L with feed_centre 1.1" [dict get $result l] 5.0 1e-9
testing::size pmirror $mirror

testing::spread_design gate_budget 2.0e-12
testing::refused "a 2 pF budget" pmirror $mirror "no L from 1 um meets the output spread, the gate budget and the headroom"
testing::spread_design gate_budget 2.5e-12
testing::spread_design headroom 0.30
testing::refused "0.30 V of headroom" pmirror $mirror "no L from 1 um meets"
testing::spread_design headroom 0.35
testing::refused "mirror_spread without a cascode" pmirror [dict remove $mirror cascode] "no cascode"
testing::refused "mirror_spread without a feed" pmirror [dict remove $mirror feed] "no feed"
testing::refused "copies five" pmirror [dict replace $mirror copies five] "copies 'five' is not a positive number"

interp delete $child
