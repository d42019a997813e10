#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
source [file join $here ekv.tcl]
source [file join $here extract.tcl]

namespace eval size {
    variable here $::here
    variable min_points 40
    variable corners {}
    variable curves {}
    variable lines {}
    variable mismatch {}
    variable current {}
    variable results {}
    variable order {}
    variable cascode_rows {}
    variable records {}
}

proc size::fail {message} {
    throw {SIZING} $message
}

# CORNERS
# The locked corners come from the project limits, [[corner]] tables with
# name, process, temp and vdd, and res when the poly is not nominal.
proc size::read_corners {path} {
    if {![file exists $path]} {
        fail "$path: no such limits file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners {}
    set entry ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$entry ne ""} {
                lappend corners $entry
            }
            set entry [expr {$line eq "\[\[corner\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$entry eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        dict set entry $key [string trim $value {"}]
    }
    if {$entry ne ""} {
        lappend corners $entry
    }
    if {![llength $corners]} {
        fail "$path: no \[\[corner\]\] tables"
    }
    set result {}
    foreach corner $corners {
        foreach key {name process temp vdd} {
            if {![dict exists $corner $key]} {
                fail "$path:[dict get $corner line]: corner without $key"
            }
        }
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
        set sections {nominal tt high hh low ll}
        if {![dict exists $sections $res]} {
            fail "$path:[dict get $corner line]: res '$res' is not nominal, high or low"
        }
        dict set result [dict get $corner name] [dict create \
            mos [dict get $corner process] \
            res [dict get $sections $res] \
            temp [dict get $corner temp] \
            vdd [dict get $corner vdd]]
    }
    return $result
}

proc size::corner {name key} {
    variable corners
    if {![dict exists $corners $name]} {
        fail "no corner '$name' in the limits"
    }
    return [dict get $corners $name $key]
}

proc size::same_temp {a b} {
    return [expr {abs($a - $b) < 0.01}]
}

# TRANSISTOR CURVES
proc size::known_type {path line type} {
    set types [table::transistor_types]
    if {$type ni $types} {
        fail "$path:$line: type '$type' is not one of [join $types {, }]"
    }
}

proc size::read_curves {path} {
    variable min_points
    if {[catch {table::read $path mos} table]} {
        fail $table
    }
    set widths [dict create]
    set groups [dict create]
    foreach record [table::records $table] {
        dict with record {
            known_type $path $line $type
            set key [list $type $section [expr {double($temp_C)}] [expr {double($L_um)}]]
            if {[dict exists $widths $key] && [dict get $widths $key] != $W_um} {
                fail "$path:$line: W $W_um um differs from the W of the rows above"
            }
            dict set widths $key $W_um
            dict lappend groups $key [list $vgs_V $id_A $gm_S $cgg_F]
        }
    }
    set curves [dict create]
    dict for {key points} $groups {
        lassign $key type section temp l
        set label "$type $section [format %g $temp] C L [format %g $l] um"
        set points [lsort -real -index 0 $points]
        if {[llength $points] < $min_points} {
            fail "$path: $label has [llength $points] points, at least $min_points needed"
        }
        set w [dict get $widths $key]
        set pairs [lmap point $points {lrange $point 1 2}]
        if {[catch {ekv::fit $pairs $temp $w $l} fit]} {
            fail "$path: $label: $fit"
        }
        dict set fit w $w
        dict set fit l $l
        dict set fit path $path
        dict set fit curve $points
        dict set curves $key $fit
    }
    return $curves
}

proc size::lengths {type section temp} {
    variable curves
    set lengths {}
    dict for {key fit} $curves {
        lassign $key t s tc l
        if {$t eq $type && $s eq $section && [same_temp $tc $temp]} {
            lappend lengths $l
        }
    }
    return [lsort -real $lengths]
}

proc size::curve {type section temp l} {
    variable curves
    dict for {key fit} $curves {
        lassign $key t s tc length
        if {$t eq $type && $s eq $section && [same_temp $tc $temp] && $length == $l} {
            return $fit
        }
    }
    fail "no $type curve for section $section at $temp C, L $l um"
}

# The two swept lengths around l, and the weight of the upper one in ln L.
proc size::bracket {type corner l} {
    set section [corner $corner mos]
    set temp [corner $corner temp]
    set lengths [lengths $type $section $temp]
    if {![llength $lengths]} {
        fail "no $type sweep for section $section at $temp C (corner $corner)"
    }
    set first [lindex $lengths 0]
    set last [lindex $lengths end]
    if {$l < $first * 0.9999 || $l > $last * 1.0001} {
        fail "$type L $l um lies outside the swept lengths $first to $last um"
    }
    set low $first
    foreach length $lengths {
        if {$length <= $l} {
            set low $length
        }
    }
    set high $last
    foreach length [lreverse $lengths] {
        if {$length >= $l} {
            set high $length
        }
    }
    set weight [expr {$high == $low ? 0.0 : log($l / $low) / log($high / $low)}]
    return [list [curve $type $section $temp $low] [curve $type $section $temp $high] $weight]
}

# n and Ispec_sq at any L between swept lengths, linear in ln L
proc size::device_model {type corner l} {
    lassign [bracket $type $corner $l] low high weight
    set n [expr {(1 - $weight) * [dict get $low n] + $weight * [dict get $high n]}]
    set ispec_sq [expr {exp((1 - $weight) * log([dict get $low ispec_sq]) + $weight * log([dict get $high ispec_sq]))}]
    return [dict create n $n ispec_sq $ispec_sq ut [ekv::thermal_voltage [corner $corner temp]]]
}

# Cgg per um2 of gate on one curve, at the drain current that gives ic
proc size::curve_gate_density {fit ic} {
    set target [expr {$ic * [dict get $fit ispec]}]
    set previous ""
    foreach point [dict get $fit curve] {
        lassign $point vgs id gm cgg
        if {$id <= 0 || ($previous ne "" && $id <= [lindex $previous 0])} {
            continue
        }
        if {$previous ne "" && $id >= $target} {
            lassign $previous id0 cgg0
            set t [expr {log($target / $id0) / log($id / $id0)}]
            set value [expr {$cgg0 + $t * ($cgg - $cgg0)}]
            return [expr {$value / ([dict get $fit w] * [dict get $fit l])}]
        }
        set previous [list $id $cgg]
    }
    fail "[dict get $fit path]: IC $ic lies beyond the sweep"
}

proc size::gate_density {type corner l ic} {
    lassign [bracket $type $corner $l] low high weight
    set a [curve_gate_density $low $ic]
    set b [curve_gate_density $high $ic]
    return [expr {(1 - $weight) * $a + $weight * $b}]
}

# RESISTORS
proc size::read_resistors {path} {
    if {[catch {table::read $path res 2} table]} {
        fail $table
    }
    set widths [dict create]
    set groups [dict create]
    foreach record [table::records $table] {
        dict with record {
            set key [list $device $section [expr {double($temp_C)}]]
            dict set widths $key $W_um
            dict lappend groups $key [list $L_um $R_ohm]
        }
    }
    set lines [dict create]
    dict for {key points} $groups {
        if {[catch {extract::resistor_line $points [dict get $widths $key]} line]} {
            fail "$path: [join $key { }]: $line"
        }
        dict set lines $key $line
    }
    return $lines
}

proc size::section_line {device section temp} {
    variable lines
    dict for {key line} $lines {
        lassign $key d s t
        if {$d eq $device && $s eq $section && [same_temp $t $temp]} {
            return $line
        }
    }
    return ""
}

proc size::resistor_line {device corner} {
    set section [corner $corner res]
    set temp [corner $corner temp]
    set line [section_line $device $section $temp]
    if {$line eq ""} {
        fail "no $device sweep for section $section at $temp C (corner $corner)"
    }
    return $line
}

# MISMATCH
proc size::read_pairs {path} {
    if {[catch {table::read $path pairs 12} table]} {
        fail $table
    }
    set types {}
    set pairs [dict create]
    foreach record [table::records $table] {
        dict with record {
            known_type $path $line $type
            if {$type ni $types} {
                lappend types $type
            }
            dict update pairs [list $W_um $L_um] size {
                dict lappend size $pair [list $id_A $vgs_a_V $vgs_b_V]
            }
        }
    }
    if {[llength $types] != 1} {
        fail "$path: one device type expected, found [join $types {, }]"
    }
    if {[catch {extract::mismatch $pairs} result]} {
        fail "$path: $result"
    }
    return [list [lindex $types 0] $result]
}

# TABLE OF ALL SWEEPS
proc size::load {directory} {
    variable curves
    variable lines
    variable mismatch
    variable corners
    set found 0
    foreach path [lsort [glob -nocomplain -directory $directory mos_*.tsv]] {
        set curves [dict merge $curves [read_curves $path]]
        incr found
    }
    if {!$found} {
        fail "$directory: no mos_*.tsv tables, run make sizing"
    }
    set found 0
    foreach path [lsort [glob -nocomplain -directory $directory res_*.tsv]] {
        set lines [dict merge $lines [read_resistors $path]]
        incr found
    }
    if {!$found} {
        fail "$directory: no res_*.tsv tables"
    }
    foreach path [lsort [glob -nocomplain -directory $directory mm_*.tsv]] {
        lassign [read_pairs $path] type result
        dict set mismatch $type $result
    }
    foreach type [table::transistor_types] {
        if {![dict exists $mismatch $type]} {
            fail "$directory: no mismatch table for $type"
        }
        dict for {name corner} $corners {
            if {![llength [lengths $type [dict get $corner mos] [dict get $corner temp]]]} {
                fail "$directory: no $type sweep for section [dict get $corner mos] at [dict get $corner temp] C (corner $name)"
            }
        }
    }
}

# PICKS
# Each takes a dict of candidates and returns the key of the one it wants.
proc size::least {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value < [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

proc size::most {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

# Headroom slack by corner, the worst is the smallest
proc size::worst_headroom {slacks} {
    return [least $slacks]
}

# Gate load by corner, the worst is the largest
proc size::worst_gate_load {loads} {
    return [most $loads]
}

proc size::least_area {candidates} {
    set areas [dict create]
    dict for {key candidate} $candidates {
        dict set areas $key [dict get $candidate area]
    }
    return [least $areas]
}

# Of the candidates that meet headroom and gate load, the one of least area
proc size::pick_sink {candidates} {
    set feasible [dict filter $candidates script {key candidate} {
        expr {[dict get $candidate ok]}
    }]
    if {![dict size $feasible]} {
        return ""
    }
    return [least_area $feasible]
}

# ROUNDING
proc size::snap {value grid} {
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc size::check_width {role w} {
    if {$w < $::design::min_width} {
        fail "$role: W $w um is below the $::design::min_width um minimum, lengthen L in sizing/devices.tcl"
    }
}

# STATE OF A SIZED TRANSISTOR AT A CORNER
# Every role carries its share of the reference current of the corner.
proc size::state {role corner} {
    variable results
    variable current
    set device [dict get $results $role]
    set model [device_model [dict get $device type] $corner [dict get $device l]]
    set id [expr {[dict get $device share] * [dict get $current $corner]}]
    set ic [ekv::inversion $id [dict get $model ispec_sq] [dict get $device w] [dict get $device l]]
    set ut [dict get $model ut]
    return [dict create ic $ic ut $ut \
        gm_over_id [ekv::gm_over_id $ic [dict get $model n] $ut] \
        vdsat [ekv::vdsat $ic $ut]]
}

proc size::record {role type w l {share 1.0}} {
    variable results
    dict set results $role [dict create kind mos type $type w $w l $l share $share]
}

proc size::need_currents {role} {
    variable current
    if {![dict size $current]} {
        fail "$role needs the corner currents, so the beta_multiplier role must come first in sizing/devices.tcl"
    }
}

proc size::need_role {role name} {
    variable results
    if {![dict exists $results $name]} {
        fail "$role names '$name', which is not a role sized above it"
    }
}

# A number of the role's spec, positive, or the default when it is absent
proc size::parameter {role spec key {default ""}} {
    if {![dict exists $spec $key]} {
        if {$default eq ""} {
            fail "$role: no $key in sizing/devices.tcl"
        }
        return $default
    }
    set value [dict get $spec $key]
    if {![table::is_number $value] || $value <= 0} {
        fail "$role: $key '$value' is not a positive number"
    }
    return $value
}

# RULE fixed: W/L = share ID / (IC Ispec_sq) at tt
proc size::size_fixed {role spec} {
    set type [dict get $spec type]
    set l [dict get $spec l]
    set share [parameter $role $spec share 1.0]
    set model [device_model $type tt $l]
    set aspect [ekv::aspect [expr {$share * $::design::reference_current}] \
        [parameter $role $spec ic] [dict get $model ispec_sq]]
    set w [snap [expr {$aspect * $l}] $::design::grid]
    check_width $role $w
    record $role $type $w [snap $l $::design::grid] $share
}

# RULE units: count units of another role in parallel, so IC = IC_unit / count
proc size::size_units {role spec} {
    variable results
    set unit [dict get $spec of]
    need_role $role $unit
    set device [dict get $results $unit]
    set count [dict get $spec count]
    set w [snap [expr {[dict get $device w] * $count}] $::design::grid]
    record $role [dict get $device type] $w [dict get $device l]
}

# RULE beta_multiplier
# With equal gates and the bulk at ground, the source of the K-unit device
# sits at I R = VS2 = 2 UT [ln(exp(sqrt(IC1)) - 1) - ln(exp(sqrt(IC1/K)) - 1)].
proc size::source_voltage {ic1 k ut} {
    return [expr {[ekv::pinch_off $ic1 $ut] - [ekv::pinch_off [expr {$ic1 / $k}] $ut]}]
}

# I R = VS2(I) solved by bisection in ln I. The difference is negative at no
# current, where VS2 tends to UT ln K, and positive once I R outgrows it.
proc size::solve_current {r ispec1 k ut} {
    set low 1e-12
    set high 1e-3
    set f_low [expr {$low * $r - [source_voltage [expr {$low / $ispec1}] $k $ut]}]
    set f_high [expr {$high * $r - [source_voltage [expr {$high / $ispec1}] $k $ut]}]
    if {$f_low >= 0 || $f_high <= 0} {
        fail "beta multiplier with R [format %.4g $r] ohm has no current between 1 pA and 1 mA"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set f [expr {$middle * $r - [source_voltage [expr {$middle / $ispec1}] $k $ut]}]
        if {$f < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

proc size::size_beta_multiplier {role spec} {
    variable results
    variable current
    variable corners
    set diode [dict get $spec diode]
    set source [dict get $spec source]
    need_role $role $diode
    need_role $role $source
    set m1 [dict get $results $diode]
    set k [expr {double([dict get $results $source w]) / [dict get $m1 w]}]
    set device [dict get $spec type]

    set model [device_model [dict get $m1 type] tt [dict get $m1 l]]
    set ispec1 [expr {[dict get $model ispec_sq] * [dict get $m1 w] / [dict get $m1 l]}]
    set ic1 [expr {$::design::reference_current / $ispec1}]
    set vs2 [source_voltage $ic1 $k [dict get $model ut]]
    set r [expr {$vs2 / $::design::reference_current}]

    # The whole circuit's current at tt differs from this EKV estimate by a
    # measured ratio (centre), so R is scaled by it to centre the outputs.
    # The currents by corner below stay the EKV estimate, at R / centre.
    set centre 1.0
    if {[dict exists $spec centre]} {
        set centre [dict get $spec centre]
    }
    set r [expr {$r * $centre}]
    set line [resistor_line $device tt]
    set l [snap [extract::resistor_length $line $r] $::design::resistor_grid]
    set w [dict get $line w]

    dict set results $role [dict create kind res type $device w $w l $l]
    dict for {name corner} $corners {
        set model [device_model [dict get $m1 type] $name [dict get $m1 l]]
        set ispec1 [expr {[dict get $model ispec_sq] * [dict get $m1 w] / [dict get $m1 l]}]
        set r_corner [extract::resistance [resistor_line $device $name] $l]
        dict set current $name [solve_current [expr {$r_corner / $centre}] $ispec1 $k [dict get $model ut]]
        dict set results $role corner $name r $r_corner
    }
}

# RULE sink
# sigma(dI/I)^2 = 2 [(gm/ID)^2 A_VT^2 + A_beta^2] / (WL) sets the area at each
# IC. Headroom VDsat(main) + VDsat(cascode) + gate drop + margin <= headroom
# at the headroom corners, and the gate charge of the bank mains stays within
# the budget. The least area among the ICs that meet both wins.
proc size::matching_area {gm_over_id a_vt a_beta sigma} {
    return [expr {2.0 * (($gm_over_id * $a_vt) ** 2 + $a_beta ** 2) / ($sigma ** 2)}]
}

# The cascode bias holds the main device's drain bias_margin_ut above its
# saturation voltage, so the output needs that margin too.
proc size::bias_margin {main} {
    dict for {role spec} $::design::roles {
        if {[dict get $spec rule] eq "cascode_bias" && [dict get $spec main] eq $main} {
            return [dict get $spec margin_ut]
        }
    }
    fail "$main: no cascode_bias role names it as its main device"
}

# Headroom slack by corner of a sink main of W and L under the cascode role:
# VX = VDsat(main) + margin UT, then VDsat(cascode), the gate drop and a margin.
proc size::sink_headroom {type cascode w l {margin_ut 0.0}} {
    variable current
    set limits $::design::sink
    set slacks [dict create]
    foreach name [dict get $limits headroom_corners] {
        set model [device_model $type $name $l]
        set ut [dict get $model ut]
        set main_ic [ekv::inversion [dict get $current $name] [dict get $model ispec_sq] $w $l]
        set cascode_ic [dict get [state $cascode $name] ic]
        set need [expr {[ekv::vdsat $main_ic $ut] + $margin_ut * $ut + [ekv::vdsat $cascode_ic $ut] \
            + [dict get $limits gate_drop] + [dict get $limits margin]}]
        dict set slacks $name [expr {[dict get $limits headroom] - $need}]
    }
    return $slacks
}

# Gate capacitance by corner of the bank mains
proc size::sink_gate_load {type w l} {
    variable current
    set limits $::design::sink
    set loads [dict create]
    foreach name [dict get $limits wake_corners] {
        set model [device_model $type $name $l]
        set ic [ekv::inversion [dict get $current $name] [dict get $model ispec_sq] $w $l]
        dict set loads $name [expr {[dict get $limits bank_count] * [gate_density $type $name $l $ic] * $w * $l}]
    }
    return $loads
}

proc size::sink_candidate {type cascode ic {margin_ut 0.0}} {
    variable mismatch
    set limits $::design::sink
    set a_vt [dict get $mismatch $type a_vt]     ;# V um
    set a_beta [dict get $mismatch $type a_beta] ;# um
    set sigma [expr {[dict get $limits sigma_pct] / 100.0}]
    set lengths [lengths $type [corner tt mos] [corner tt temp]]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]

    # L and Ispec_sq(L) depend on each other, so a few passes settle them
    set l 4.0
    set clamped 0
    for {set pass 0} {$pass < 8} {incr pass} {
        set model [device_model $type tt $l]
        set gm_over_id [ekv::gm_over_id $ic [dict get $model n] [dict get $model ut]]
        set area [matching_area $gm_over_id $a_vt $a_beta $sigma]
        set aspect [ekv::aspect $::design::reference_current $ic [dict get $model ispec_sq]]
        set l [expr {sqrt($area / $aspect)}]
        set clamped [expr {$l < $shortest || $l > $longest}]
        set l [expr {min(max($l, $shortest), $longest)}]
    }
    set w [expr {$area / $l}]
    set candidate [dict create ic $ic w $w l $l area $area gm_over_id $gm_over_id ok 1 reason ""]
    set slacks [sink_headroom $type $cascode $w $l $margin_ut]
    set worst [worst_headroom $slacks]
    dict set candidate headroom_corner $worst
    dict set candidate slack [dict get $slacks $worst]
    set loads [sink_gate_load $type $w $l]
    set heaviest [worst_gate_load $loads]
    dict set candidate gate_corner $heaviest
    dict set candidate gate_load [dict get $loads $heaviest]

    set reasons {}
    if {$clamped} {
        lappend reasons "L beyond sweep"
    }
    if {$w < $::design::min_width} {
        lappend reasons "W below minimum"
    }
    if {[dict get $candidate slack] < 0} {
        lappend reasons "headroom at $worst"
    }
    if {[dict get $candidate gate_load] > [dict get $limits gate_budget]} {
        lappend reasons "gate load at $heaviest"
    }
    if {[llength $reasons]} {
        dict set candidate ok 0
        dict set candidate reason [join $reasons ", "]
    }
    return $candidate
}

proc size::size_sink {role spec} {
    variable results
    set type [dict get $spec type]
    set cascode [dict get $spec cascode]
    need_currents $role
    need_role $role $cascode
    set limits $::design::sink
    set margin_ut [bias_margin $role]
    set low [dict get $limits ic_low]
    set high [dict get $limits ic_high]
    set count [dict get $limits ic_points]

    set candidates [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set ic [expr {$low * ($high / $low) ** ($index / double($count - 1))}]
        dict set candidates $index [sink_candidate $type $cascode $ic $margin_ut]
    }
    set picked [pick_sink $candidates]

    puts "\nSink IC scan ($role, pair sigma [dict get $limits sigma_pct] %, headroom [expr {[dict get $limits headroom] * 1e3}] mV, gate budget [expr {[dict get $limits gate_budget] * 1e12}] pF)"
    set rows {}
    dict for {index candidate} $candidates {
        dict with candidate {
            lappend rows [list [format %.3f $ic] [format %.2f $w] [format %.2f $l] [format %.1f $area] \
                [format %.1f $gm_over_id] [format %+.1f [expr {$slack * 1e3}]] $headroom_corner \
                [format %.2f [expr {$gate_load * 1e12}]] $gate_corner \
                [expr {$index eq $picked ? "picked" : ($ok ? "ok" : $reason)}]]
        }
    }
    print_table {IC W_um L_um area_um2 gm/ID slack_mV worst load_pF at verdict} $rows
    if {$picked eq ""} {
        fail "$role: no IC between $low and $high meets both headroom and gate load"
    }

    set choice [dict get $candidates $picked]
    set feasible [dict filter $candidates script {key candidate} {expr {[dict get $candidate ok]}}]
    set ics [lmap candidate [dict values $feasible] {dict get $candidate ic}]
    puts [format "%s: IC %.3f to %.3f meet headroom and gate load; IC %.3f has the least area, %.1f um2, with %.1f mV of headroom left at %s" \
        $role [tcl::mathfunc::min {*}$ics] [tcl::mathfunc::max {*}$ics] [dict get $choice ic] \
        [dict get $choice area] [expr {[dict get $choice slack] * 1e3}] [dict get $choice headroom_corner]]

    set w [snap [dict get $choice w] $::design::grid]
    set l [snap [dict get $choice l] $::design::grid]
    check_width $role $w
    set slacks [sink_headroom $type $cascode $w $l $margin_ut]
    set worst [worst_headroom $slacks]
    set loads [sink_gate_load $type $w $l]
    set heaviest [worst_gate_load $loads]
    puts [format "%s: on the grid, W %s L %s leave %.1f mV of headroom at %s and load the gate line with %.2f pF at %s" \
        $role $w $l [expr {[dict get $slacks $worst] * 1e3}] $worst [expr {[dict get $loads $heaviest] * 1e12}] $heaviest]
    if {[dict get $slacks $worst] < 0 || [dict get $loads $heaviest] > [dict get $limits gate_budget]} {
        fail "$role: rounding to the grid breaks headroom or gate load, refine ic_points in sizing/devices.tcl"
    }
    record $role $type $w $l
}

# CURRENT AT A GATE VOLTAGE
# Drain current per square from the swept curves, at the two lengths around l
# and linear in ln L, so that devices of two lengths can be held to one gate
# voltage. Unlike the EKV fit this keeps the threshold's shift with L.
proc size::curve_square_current {fit vgs} {
    set previous ""
    foreach point [dict get $fit curve] {
        lassign $point v id
        if {$previous ne "" && $v >= $vgs} {
            lassign $previous v0 id0
            if {$id0 <= 0 || $id <= 0} {
                break
            }
            set t [expr {($vgs - $v0) / ($v - $v0)}]
            return [expr {exp(log($id0) + $t * (log($id) - log($id0))) * [dict get $fit l] / [dict get $fit w]}]
        }
        set previous [list $v $id]
    }
    fail [format "%s: no current at VGS %.4f V" [dict get $fit path] $vgs]
}

proc size::square_current {type corner l vgs} {
    lassign [bracket $type $corner $l] low high weight
    set a [curve_square_current $low $vgs]
    set b [curve_square_current $high $vgs]
    return [expr {exp((1 - $weight) * log($a) + $weight * log($b))}]
}

# The gate voltage at which a device of length l carries id_sq a square
proc size::gate_voltage {type corner l id_sq} {
    set low 0.0
    set high 1.8
    if {[square_current $type $corner $l $high] < $id_sq} {
        fail [format "%s L %g um carries less than %.4g A a square at 1.8 V" $type $l $id_sq]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[square_current $type $corner $l $middle] < $id_sq} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# RULE mirror_spread
# Every output copies pref, so it carries the reference current's error as
# well as its own copy's. With e1, e2 and ec the current errors of MP1, of the
# diode MP2 and of the copy, d the VT of the M2 units against M1 and r the
# resistor's error, an output moves by
#   dI/I = c e1 - (1 + c) e2 + ec - d / (n D) - (I R / D) r,
# where D = I R - a + b, c = a / D, and a and b are dVP/d(ln IC) of M1 and of
# an M2 unit (UT each in weak inversion, where c = 1 / ln K). The diode's
# error reaches every output both through pref and through the loop, so it
# weighs most. The scan takes the shortest L whose spread meets the target at
# every mismatch corner, within the gate budget of the copies on pref and the
# source headroom. At each L the width makes the copy carry the reference
# current at the gate voltage where the feed, a drawn device of another
# length on the same gate, carries its own share at tt. The swept curves give
# that width, and feed_centre takes out what the sweep's drain voltage leaves.
proc size::loop_weights {ic1 k ut} {
    foreach {name ic} [list a $ic1 b [expr {$ic1 / $k}]] {
        set s [expr {sqrt($ic)}]
        set $name [expr {$ut * $s * exp($s) / (exp($s) - 1.0)}]
    }
    set ir [source_voltage $ic1 $k $ut]
    set d [expr {$ir - $a + $b}]
    return [dict create ir $ir denominator $d mirror [expr {$a / $d}] resistor [expr {$ir / $d}]]
}

# copy and resistor are relative sigmas, offset is the sigma of d in volts
proc size::output_spread {weights copy offset n resistor} {
    set c [dict get $weights mirror]
    set shared [expr {$copy * sqrt($c ** 2 + (1.0 + $c) ** 2)}]
    set nmos [expr {$offset / ($n * [dict get $weights denominator])}]
    set poly [expr {$resistor * [dict get $weights resistor]}]
    return [dict create shared $shared copy $copy nmos $nmos resistor $poly \
        total [expr {sqrt($shared ** 2 + $copy ** 2 + $nmos ** 2 + $poly ** 2)}]]
}

# Spread by corner of an output whose mirror devices are W by L
proc size::mirror_spreads {type w l diode source resistor} {
    variable results
    variable current
    variable mismatch
    set limits [design_value spread]
    set m1 [dict get $results $diode]
    set m2 [dict get $results $source]
    set r [dict get $results $resistor]
    set k [expr {double([dict get $m2 w]) / [dict get $m1 w]}]
    set a_vt [dict get $mismatch [dict get $m1 type] a_vt]
    set offset [expr {$a_vt * sqrt(1.0 / ([dict get $m1 w] * [dict get $m1 l]) + 1.0 / ([dict get $m2 w] * [dict get $m2 l]))}]
    set poly [expr {[dict get $limits resistor_pelgrom] / sqrt([dict get $r w] * [dict get $r l])}]
    set spreads [dict create]
    foreach name [dict get $limits corners] {
        set model [device_model $type $name $l]
        set ic [ekv::inversion [dict get $current $name] [dict get $model ispec_sq] $w $l]
        set gm_over_id [ekv::gm_over_id $ic [dict get $model n] [dict get $model ut]]
        set copy [expr {$gm_over_id * [dict get $mismatch $type a_vt] / sqrt($w * $l)}]
        set diode_model [device_model [dict get $m1 type] $name [dict get $m1 l]]
        set ic1 [ekv::inversion [dict get $current $name] [dict get $diode_model ispec_sq] [dict get $m1 w] [dict get $m1 l]]
        set weights [loop_weights $ic1 $k [dict get $diode_model ut]]
        dict set spreads $name [output_spread $weights $copy $offset [dict get $diode_model n] $poly]
    }
    return $spreads
}

# Headroom slack by corner of a source: VX = VDsat(copy) + margin UT, then
# VDsat(cascode), the gate drop and a margin below avdd less the headroom.
# The margin is the one the cascode bias keeps above its main device, the
# feed, whose pcas the copies share.
proc size::source_headroom {type cascode w l margin_ut} {
    variable current
    set limits [design_value spread]
    set slacks [dict create]
    foreach name [dict get $limits headroom_corners] {
        set model [device_model $type $name $l]
        set ut [dict get $model ut]
        set ic [ekv::inversion [dict get $current $name] [dict get $model ispec_sq] $w $l]
        set need [expr {[ekv::vdsat $ic $ut] + $margin_ut * $ut + [ekv::vdsat [dict get [state $cascode $name] ic] $ut] \
            + [dict get $limits gate_drop] + [dict get $limits margin]}]
        dict set slacks $name [expr {[dict get $limits headroom] - $need}]
    }
    return $slacks
}

proc size::size_mirror_spread {role spec} {
    variable results
    set type [dict get $spec type]
    need_currents $role
    foreach key {diode source resistor cascode feed} {
        if {![dict exists $spec $key]} {
            fail "$role: no $key in sizing/devices.tcl"
        }
        need_role $role [dict get $spec $key]
    }
    set feed_role [dict get $spec feed]
    set limits [design_value spread]
    set target [expr {[dict get $limits sigma_pct] / 100.0}]
    set budget [dict get $limits gate_budget]
    set copies [parameter $role $spec copies]
    set feed [dict get $results $feed_role]
    set feed_current [expr {[dict get $feed share] * $::design::reference_current}]
    set vgs [gate_voltage $type tt [dict get $feed l] [expr {$feed_current * [dict get $feed l] / [dict get $feed w]}]]
    set centre [parameter $role $spec feed_centre 1.0]
    set first [parameter $role $spec l_first]
    set step [parameter $role $spec l_step]
    set margin_ut [bias_margin $feed_role]
    set longest [lindex [lengths $type [corner tt mos] [corner tt temp]] end]

    set rows {}
    set picked ""
    for {set index 0} {$first + $index * $step <= $longest * 1.0001} {incr index} {
        set l [snap [expr {$first + $index * $step}] $::design::grid]
        set w [snap [expr {$centre * $::design::reference_current * $l / [square_current $type tt $l $vgs]}] $::design::grid]
        set ic [ekv::inversion $::design::reference_current [dict get [device_model $type tt $l] ispec_sq] $w $l]
        set spreads [mirror_spreads $type $w $l [dict get $spec diode] [dict get $spec source] [dict get $spec resistor]]
        set totals [dict map {name spread} $spreads {dict get $spread total}]
        set worst [most $totals]
        set spread [dict get $spreads $worst]
        set loads [unit_gate_load $type $w $l 1.0 $copies]
        set heaviest [worst_gate_load $loads]
        set slacks [source_headroom $type [dict get $spec cascode] $w $l $margin_ut]
        set tightest [worst_headroom $slacks]

        set reasons {}
        if {$w < $::design::min_width} {
            lappend reasons "W below minimum"
        }
        if {[dict get $spread total] > $target} {
            lappend reasons "spread at $worst"
        }
        if {[dict get $loads $heaviest] > $budget} {
            lappend reasons "gate load at $heaviest"
        }
        if {[dict get $slacks $tightest] < 0} {
            lappend reasons "headroom at $tightest"
        }
        set verdict [join $reasons ", "]
        if {$verdict eq "" && $picked eq ""} {
            set picked [list $w $l]
            set verdict picked
        } elseif {$verdict eq ""} {
            set verdict ok
        }
        lappend rows [list $l $w [format %.2f $ic] [format %.1f [expr {$w * $l}]] \
            {*}[lmap key {copy shared nmos resistor total} {format %.2f [expr {[dict get $spread $key] * 100}]}] \
            $worst [format %.2f [expr {[dict get $loads $heaviest] * 1e12}]] $heaviest \
            [format %+.1f [expr {[dict get $slacks $tightest] * 1e3}]] $tightest $verdict]
    }
    puts [format "\nMirror L scan (%s on the gate of %s at %.4f V, %d gates on pref, output spread %g %% at %s, gate budget %g pF)" \
        $role $feed_role $vgs $copies [dict get $limits sigma_pct] [join [dict get $limits corners] ", "] [expr {$budget * 1e12}]]
    print_table {L_um W_um IC area_um2 copy_pct shared_pct nmos_pct res_pct total_pct worst load_pF at slack_mV at verdict} $rows
    if {$picked eq ""} {
        fail "$role: no L from $first um meets the output spread, the gate budget and the headroom"
    }
    lassign $picked w l
    check_width $role $w
    record $role $type $w $l
}

# RULE cascode_bias
# The bias diode and the cascode share a gate, so the cascoded device's drain
# sits at VX = 2 UT [ln(exp(sqrt(IC_b)) - 1) - ln(exp(sqrt(IC_casc)) - 1)].
# IC_b is solved at tt for VX = VDsat(main) + margin_ut UT.
proc size::cascode_voltage {bias_ic cascode_ic ut} {
    return [expr {[ekv::pinch_off $bias_ic $ut] - [ekv::pinch_off $cascode_ic $ut]}]
}

proc size::bias_inversion {vx cascode_ic ut} {
    return [ekv::inversion_at [expr {$vx + [ekv::pinch_off $cascode_ic $ut]}] $ut]
}

proc size::size_cascode_bias {role spec} {
    variable corners
    variable cascode_rows
    set type [dict get $spec type]
    set main [dict get $spec main]
    set cascode [dict get $spec cascode]
    need_currents $role
    need_role $role $main
    need_role $role $cascode
    set l [dict get $spec l]

    set main_state [state $main tt]
    set ut [dict get $main_state ut]
    set vx [expr {[dict get $main_state vdsat] + [dict get $spec margin_ut] * $ut}]
    set bias_ic [bias_inversion $vx [dict get [state $cascode tt] ic] $ut]
    set model [device_model $type tt $l]
    set aspect [ekv::aspect $::design::reference_current $bias_ic [dict get $model ispec_sq]]
    set w [snap [expr {$aspect * $l}] $::design::grid]
    check_width $role $w
    record $role $type $w [snap $l $::design::grid]

    dict for {name corner} $corners {
        set bias [state $role $name]
        set main_state [state $main $name]
        set ut [dict get $bias ut]
        set vx [cascode_voltage [dict get $bias ic] [dict get [state $cascode $name] ic] $ut]
        set vdsat [dict get $main_state vdsat]
        lappend cascode_rows [list $role $name [format %.1f [expr {$vx * 1e3}]] \
            [format %.1f [expr {$vdsat * 1e3}]] [format %.1f [expr {($vx - $vdsat) * 1e3}]] \
            [format %.2f [expr {($vx - $vdsat) / $ut}]] [format %.2f [expr {$ut * 1e3}]]]
    }
}

# RULE pnp_ratio
# An offset beside dVBE (the OTA's, or a ratio error of the weak-inversion
# sources) moves iptat at 85 C by about Vos x 58 K / dVBE, so UT ln N at tt
# must reach dvbe_mv. N + 1 must also be a square, so Q1 can sit in the
# middle of the array.
proc size::pnp_count {ut dvbe} {
    set count [expr {max(2, int(ceil(exp($dvbe / $ut) - 1e-9)))}]
    while {1} {
        set side [expr {int(round(sqrt($count + 1)))}]
        if {$side * $side == $count + 1} {
            return $count
        }
        incr count
    }
}

proc size::keep {name value reason} {
    variable records
    lappend records [list $name $value $reason]
}

proc size::design_value {name} {
    if {![info exists ::design::$name]} {
        fail "sizing/devices.tcl sets no $name"
    }
    return [set ::design::$name]
}

proc size::need_record {role name key} {
    variable results
    need_role $role $name
    if {![dict exists $results $name $key]} {
        fail "$role names '$name', which has no $key"
    }
    return [dict get $results $name $key]
}

proc size::size_pnp_ratio {role spec} {
    variable results
    set ut [ekv::thermal_voltage [corner tt temp]]
    set dvbe [expr {[parameter $role $spec dvbe_mv] / 1e3}]
    set count [pnp_count $ut $dvbe]
    set side [expr {int(round(sqrt($count + 1)))}]
    dict set results $role [dict create kind record n $count]
    keep pnp_ratio $count [format "UT ln N %.1f mV at tt, at least %g mV, Q1 in the middle of %d by %d" \
        [expr {$ut * log($count) * 1e3}] [expr {$dvbe * 1e3}] $side $side]
}

# RULE ptat_resistor
# I_core R = UT ln N at tt, scaled by centre, then cut into equal segments.
proc size::ptat_resistance {ut count current centre} {
    return [expr {$ut * log($count) * $centre / $current}]
}

proc size::size_ptat_resistor {role spec} {
    variable results
    set device [dict get $spec type]
    set count [need_record $role [dict get $spec pnp] n]
    set segments [parameter $role $spec segments]
    if {![string is integer -strict $segments]} {
        fail "$role: segments '$segments' is not a whole number"
    }
    set core [design_value ptat_current]
    set ut [ekv::thermal_voltage [corner tt temp]]
    set r [ptat_resistance $ut $count $core [parameter $role $spec centre 1.0]]
    set line [resistor_line $device tt]
    set l [snap [extract::resistor_length $line [expr {$r / $segments}]] $::design::resistor_grid]
    if {$l <= 0} {
        fail "$role: [format %.0f [expr {$r / $segments}]] ohm a segment is below the end resistance"
    }
    dict set results $role [dict create kind res type $device w [dict get $line w] l $l segments $segments]
    puts [format "\n%s: UT ln %d = %.2f mV at tt, %.2f kohm at %g uA with centre %g, %d segments of L %s um" \
        $role $count [expr {$ut * log($count) * 1e3}] [expr {$r / 1e3}] [expr {$core * 1e6}] \
        [parameter $role $spec centre 1.0] $segments $l]
}

# RULE trim
# iptat = I_unit (B + code) for codes 0 to 2^bits - 1, and mid code gives the
# untrimmed current. The step is largest at code 0, 1/B of the output, so
# step_max sets B. Codes 0 and the top must pull the untrimmed spread back to
# the mid-code current with one step to spare.
proc size::trim_range {base bits spread_high spread_low} {
    set middle [expr {2 ** ($bits - 1)}]
    set top [expr {2 ** $bits - 1}]
    set step [expr {1.0 / ($base + $middle)}]
    set low [expr {double($base) / ($base + $middle)}]
    set high [expr {double($base + $top) / ($base + $middle)}]
    set low_need [expr {1.0 / (1.0 + $spread_high) - $step}]
    set high_need [expr {1.0 / (1.0 - $spread_low) + $step}]
    return [dict create step $step low $low high $high low_need $low_need high_need $high_need \
        ok [expr {$low <= $low_need && $high >= $high_need}]]
}

# Spread of a current set by a resistor of length l, from the hh and ll
# sections at the temperature of tt. A high current comes from ll.
proc size::resistor_spread {device l} {
    set temp [corner tt temp]
    foreach section {tt hh ll} {
        set line [section_line $device $section $temp]
        if {$line eq ""} {
            fail "no $device sweep for section $section at $temp C"
        }
        set r($section) [extract::resistance $line $l]
    }
    return [list [expr {$r(tt) / $r(ll) - 1.0}] [expr {1.0 - $r(tt) / $r(hh)}]]
}

proc size::size_trim {role spec} {
    variable results
    set resistor [dict get $spec resistor]
    need_record $role $resistor segments
    set bits [parameter $role $spec bits]
    if {![string is integer -strict $bits]} {
        fail "$role: bits '$bits' is not a whole number"
    }
    set step_max [parameter $role $spec step_max]
    set margin [parameter $role $spec margin]

    # 1/step_max is often a whole number, so a rounding error must not lift B by one
    set base [expr {int(ceil(1.0 / $step_max - 1e-9))}]
    lassign [resistor_spread [dict get $results $resistor type] [dict get $results $resistor l]] resistor_high resistor_low
    set spread_high [expr {$resistor_high + $margin}]
    set spread_low [expr {$resistor_low + $margin}]
    if {$spread_low >= 1} {
        fail "$role: a spread of -[format %.1f [expr {$spread_low * 100}]] % cannot be trimmed"
    }
    set range [trim_range $base $bits $spread_high $spread_low]
    set middle [expr {2 ** ($bits - 1)}]
    set top [expr {2 ** $bits - 1}]

    puts [format "\n%s: B %d for steps of at most %g %%, resistor spread at %g C +%.1f %% -%.1f %%, with margin +%.1f %% -%.1f %%" \
        $role $base [expr {$step_max * 100}] [corner tt temp] [expr {$resistor_high * 100}] \
        [expr {$resistor_low * 100}] [expr {$spread_high * 100}] [expr {$spread_low * 100}]]
    print_table {code output_of_mid needed check} [list \
        [list 0 [format %.4f [dict get $range low]] [format "<= %.4f" [dict get $range low_need]] \
            [expr {[dict get $range low] <= [dict get $range low_need] ? "ok" : "short"}]] \
        [list $top [format %.4f [dict get $range high]] [format ">= %.4f" [dict get $range high_need]] \
            [expr {[dict get $range high] >= [dict get $range high_need] ? "ok" : "short"}]]]
    if {![dict get $range ok]} {
        fail [format "%s: codes 0 to %d reach %.4f to %.4f of the mid-code current, %.4f to %.4f needed, so raise bits or step_max" \
            $role $top [dict get $range low] [dict get $range high] [dict get $range low_need] [dict get $range high_need]]
    }

    set units [expr {($base + $middle) * [design_value ptat_current] / $::design::reference_current}]
    if {abs($units - round($units)) > 1e-6} {
        fail [format "%s: a core source of %g uA is %.3f units, not a whole number" \
            $role [expr {[design_value ptat_current] * 1e6}] $units]
    }
    set units [expr {int(round($units))}]
    set count [expr {2 * $units + $base + $top}]
    dict set results $role [dict create kind record base $base units $units count $count \
        share [expr {1.0 / ($base + $middle)}]]
    keep trim_base $base [format "steps of at most %g %%, codes 0 and %d leave one step beyond +%.1f %% -%.1f %%" \
        [expr {$step_max * 100}] $top [expr {$spread_high * 100}] [expr {$spread_low * 100}]]
    keep core_units $units [format "units in each core source, %g uA at I_unit = I_ref / %d" \
        [expr {[design_value ptat_current] * 1e6}] [expr {$base + $middle}]]
    keep pptat_units $count "units on pptat, two core sources, base and every trim bit"
}

# RULE trim_unit
# Every device on pptat is the same unit at the minimum W, because another
# geometry would give a ratio that drifts with temperature. The longest L on
# the grid that keeps every unit's gate within budget at the wake corners is
# taken, because the highest IC gives the best-matched steps.
proc size::unit_gate_load {type w l share count} {
    variable current
    set loads [dict create]
    foreach name [dict get $::design::sink wake_corners] {
        set model [device_model $type $name $l]
        set ic [ekv::inversion [expr {$share * [dict get $current $name]}] [dict get $model ispec_sq] $w $l]
        dict set loads $name [expr {$count * [gate_density $type $name $l $ic] * $w * $l}]
    }
    return $loads
}

proc size::size_trim_unit {role spec} {
    variable current
    set type [dict get $spec type]
    set trim [dict get $spec trim]
    need_currents $role
    set share [need_record $role $trim share]
    set count [need_record $role $trim count]
    set budget [design_value pptat_gate_budget]
    set first [parameter $role $spec l_first]
    set step [parameter $role $spec l_step]
    set longest [lindex [lengths $type [corner tt mos] [corner tt temp]] end]
    set w $::design::min_width

    set rows {}
    set feasible [dict create]
    for {set index 0} {$first + $index * $step <= $longest * 1.0001} {incr index} {
        set l [snap [expr {$first + $index * $step}] $::design::grid]
        set model [device_model $type tt $l]
        set ic [ekv::inversion [expr {$share * [dict get $current tt]}] [dict get $model ispec_sq] $w $l]
        set unit [expr {[gate_density $type tt $l $ic] * $w * $l}]
        set loads [unit_gate_load $type $w $l $share $count]
        set heaviest [worst_gate_load $loads]
        set load [dict get $loads $heaviest]
        if {$load <= $budget} {
            dict set feasible $index $l
        }
        lappend rows [list $index $l [format %.3f $ic] \
            [format %.1f [ekv::gm_over_id $ic [dict get $model n] [dict get $model ut]]] \
            [format %.2f [expr {$unit * 1e15}]] [format %.3f [expr {$load * 1e12}]] $heaviest \
            [expr {$load <= $budget ? "ok" : "gate load at $heaviest"}]]
    }
    set picked [most $feasible]
    puts [format "\nUnit L scan (%s, one unit of W %s at %.2f nA at tt, %d units against a gate budget of %g pF)" \
        $role $w [expr {$share * [dict get $current tt] * 1e9}] $count [expr {$budget * 1e12}]]
    print_table {L_um IC gm/ID unit_fF load_pF at verdict} [lmap row $rows {
        if {[lindex $row 0] eq $picked} {
            lset row end picked
        }
        lrange $row 1 end
    }]
    if {$picked eq ""} {
        fail "$role: no L from $first um meets the pptat gate budget of [expr {$budget * 1e12}] pF"
    }
    record $role $type $w [dict get $feasible $picked] $share
}

# RULE matched_pair
# Area (A_VT / sigma)^2 per device for its VT mismatch, W/L from the IC at the
# device's share of the current. L and Ispec_sq(L) settle in a few passes.
# An L beyond the sweep is held at its end with the area kept, which moves
# the IC. More than 10 % of move is refused.
proc size::pair_area {a_vt sigma} {
    return [expr {($a_vt / $sigma) ** 2}]
}

proc size::size_matched_pair {role spec} {
    variable mismatch
    set type [dict get $spec type]
    set sigma [expr {[parameter $role $spec sigma_mv] / 1e3}]
    set ic [parameter $role $spec ic]
    set share [parameter $role $spec share 1.0]
    set id [expr {$share * $::design::reference_current}]
    set area [pair_area [dict get $mismatch $type a_vt] $sigma]
    set lengths [lengths $type [corner tt mos] [corner tt temp]]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]

    set l [expr {min(max(4.0, $shortest), $longest)}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set model [device_model $type tt $l]
        set wanted [expr {sqrt($area / [ekv::aspect $id $ic [dict get $model ispec_sq]])}]
        set l [expr {min(max($wanted, $shortest), $longest)}]
    }
    set w [snap [expr {$area / $l}] $::design::grid]
    set l [snap $l $::design::grid]
    check_width $role $w
    set held [ekv::inversion $id [dict get [device_model $type tt $l] ispec_sq] $w $l]

    set message [format "\n%s: %.1f um2 for %g mV, W %s L %s at IC %.3f" \
        $role $area [expr {$sigma * 1e3}] $w $l $held]
    if {abs($wanted - $l) > $::design::grid} {
        append message [format ", L %.3f um held at the swept %g to %g um" $wanted $shortest $longest]
    }
    puts $message
    if {abs($held / $ic - 1.0) > 0.1} {
        fail [format "%s: L %.3f um lies outside the swept lengths %g to %g um, and holding it there moves IC from %g to %.3f" \
            $role $wanted $shortest $longest $ic $held]
    }
    record $role $type $w $l $share
}

# PRINTING
proc size::print_table {columns rows} {
    set widths [lmap column $columns {string length $column}]
    foreach row $rows {
        set index 0
        foreach field $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $field])}]
            incr index
        }
    }
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    puts [string trimright [format $format {*}$columns]]
    foreach row $rows {
        puts [string trimright [format $format {*}$row]]
    }
}

proc size::print_fits {} {
    variable curves
    puts "EKV fit per device, length and corner (gm/ID over IC [set ekv::fit_ic_low] to [set ekv::fit_ic_high])"
    set rows {}
    foreach key [lsort -index 0 [lsort -index 1 [lsort -real -index 3 [dict keys $curves]]]] {
        set fit [dict get $curves $key]
        lassign $key type section temp l
        lappend rows [list $type $section [format %g $temp] [format %g $l] \
            [format %.3f [dict get $fit n]] [format %.4f [expr {[dict get $fit ispec_sq] * 1e6}]] \
            [format %.3f [dict get $fit rms]] [dict get $fit points]]
    }
    print_table {type section temp_C L_um n Ispec_sq_uA rms_ln points} $rows
}

proc size::print_extraction {} {
    variable lines
    variable mismatch
    variable corners
    puts "\nPoly resistors at the corners (R = Rsq L / W + 2 Rend)"
    set rows {}
    foreach device [lsort -unique [lmap key [dict keys $lines] {lindex $key 0}]] {
        dict for {name corner} $corners {
            set line [resistor_line $device $name]
            lappend rows [list $device $name [dict get $corner res] [dict get $corner temp] \
                [format %.1f [dict get $line rsq]] [format %.1f [dict get $line rend]]]
        }
    }
    print_table {device corner section temp_C Rsq_ohm Rend_ohm} $rows

    puts "\nPelgrom coefficients from tt_mm, per device (a pair differs by sqrt(2) times)"
    set rows {}
    dict for {type result} $mismatch {
        dict for {size sigma} [dict get $result sizes] {
            lassign $size w l
            lappend rows [list $type $w $l [dict get $sigma count] \
                [format %.3f [expr {[dict get $sigma vt] * 1e3}]] \
                [format %.4f [expr {[dict get $sigma beta] * 100}]] "" ""]
        }
        lappend rows [list $type fit "" "" "" "" \
            [format %.3f [expr {[dict get $result a_vt] * 1e3}]] \
            [format %.4f [expr {[dict get $result a_beta] * 100}]]]
    }
    print_table {type W_um L_um pairs sigma_VT_mV sigma_beta_pct A_VT_mV_um A_beta_pct_um} $rows
}

# DEVICE TABLE
proc size::device_rows {} {
    variable results
    variable order
    set rows {}
    foreach role $order {
        set device [dict get $results $role]
        if {[dict get $device kind] eq "record"} {
            continue
        }
        if {[dict get $device kind] eq "res"} {
            lappend rows [list $role [dict get $device type] [format %.3f [dict get $device w]] \
                [format %.2f [dict get $device l]] - - - \
                [format %.2f [expr {[dict get $device w] * [dict get $device l]}]] -]
            continue
        }
        set state [state $role tt]
        set w [dict get $device w]
        set l [dict get $device l]
        set cgg [expr {[gate_density [dict get $device type] tt $l [dict get $state ic]] * $w * $l}]
        lappend rows [list $role [dict get $device type] [format %.3f $w] [format %.3f $l] \
            [format %.4f [dict get $state ic]] [format %.2f [dict get $state gm_over_id]] \
            [format %.1f [expr {[dict get $state vdsat] * 1e3}]] [format %.2f [expr {$w * $l}]] \
            [format %.2f [expr {$cgg * 1e15}]]]
    }
    return $rows
}

proc size::write_devices {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join {role type W_um L_um IC gm_over_id vdsat_mV area_um2 cgg_fF} \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    close $channel
}

proc size::write_records {path records} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join {name value reason} \t]
    foreach record $records {
        puts $channel [join $record \t]
    }
    close $channel
}

# MAIN
proc size::run {tables out limits} {
    variable corners
    variable order
    variable results
    variable current
    variable cascode_rows
    variable records

    set corners [read_corners $limits]
    load $tables
    print_fits
    print_extraction

    namespace eval ::design [list source [file join $size::here devices.tcl]]
    foreach {role spec} $::design::roles {
        set rule [dict get $spec rule]
        if {[info commands ::size::size_$rule] eq ""} {
            fail "$role: no rule '$rule' in sizing/size.tcl"
        }
        size_$rule $role $spec
        lappend order $role
    }

    set rows [device_rows]
    puts "\nDevices at tt, [expr {$::design::reference_current * 1e6}] uA"
    print_table {role type W_um L_um IC gm_over_id vdsat_mV area_um2 cgg_fF} $rows
    write_devices [file join $out devices.tsv] $rows

    puts "\nReference current by corner"
    set rows {}
    set res_role ""
    foreach role $order {
        if {[dict exists $results $role corner]} {
            set res_role $role
        }
    }
    if {$res_role eq ""} {
        fail "no beta_multiplier role in sizing/devices.tcl"
    }
    dict for {name corner} $corners {
        lappend rows [list $name [dict get $corner mos] [dict get $corner res] [dict get $corner temp] \
            [dict get $corner vdd] [format %.1f [expr {[dict get $results $res_role corner $name r] / 1e3}]] \
            [format %.3f [expr {[dict get $current $name] * 1e6}]]]
    }
    print_table {corner mos res temp_C vdd_V R_kohm I_uA} $rows

    puts "\nCascode bias by corner"
    print_table {role corner VX_mV VDsat_main_mV margin_mV margin_UT UT_mV} $cascode_rows

    if {[llength $records]} {
        puts "\nPTAT records"
        print_table {name value reason} $records
        write_records [file join $out ptat.tsv] $records
        puts "\nsize: wrote [file join $out devices.tsv] and [file join $out ptat.tsv]"
    } else {
        puts "\nsize: wrote [file join $out devices.tsv]"
    }
}

# FIT ONLY
proc size::fit_only {path} {
    variable curves
    set curves [read_curves $path]
    print_fits
}

proc size::main {argv} {
    variable here
    set tables build/sizing/tables
    set out build/sizing
    set limits [file join [file dirname $here] signoff housekeeping_bias.limits.toml]
    set fit ""
    if {[llength $argv] % 2} {
        fail "usage: tclsh sizing/size.tcl ?-tables DIR? ?-out DIR? ?-limits FILE? | -fit TABLE"
    }
    foreach {option value} $argv {
        switch -- $option {
            -tables { set tables $value }
            -out    { set out $value }
            -limits { set limits $value }
            -fit    { set fit $value }
            default { fail "unknown option $option" }
        }
    }
    if {$fit ne ""} {
        fit_only $fit
    } else {
        run $tables $out $limits
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        size::main $argv
    } trap {SIZING} {message} {
        puts stderr "size: $message"
        exit 1
    }
}
