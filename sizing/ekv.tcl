namespace eval ekv {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable fit_ic_low 0.01
    variable fit_ic_high 30.0
    variable plateau_ic 0.001
}

# UT = k T / q
proc ekv::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

# IC = q^2 + q
proc ekv::inversion_from_charge {q} {
    return [expr {$q * $q + $q}]
}

# q = (sqrt(1 + 4 IC) - 1) / 2
proc ekv::charge {ic} {
    return [expr {(sqrt(1.0 + 4.0 * $ic) - 1.0) / 2.0}]
}

# gm/ID = 1 / (n UT (q + 1)) = 2 / (n UT (1 + sqrt(1 + 4 IC)))
proc ekv::gm_over_id {ic n ut} {
    return [expr {2.0 / ($n * $ut * (1.0 + sqrt(1.0 + 4.0 * $ic)))}]
}

# VDsat = 2 UT sqrt(IC + 0.25) + 3 UT
proc ekv::vdsat {ic ut} {
    return [expr {2.0 * $ut * sqrt($ic + 0.25) + 3.0 * $ut}]
}

# VP - VS = 2 UT ln(exp(sqrt(IC)) - 1)
proc ekv::pinch_off {ic ut} {
    return [expr {2.0 * $ut * log(exp(sqrt($ic)) - 1.0)}]
}

# IC = ln(1 + exp((VP - VS) / 2 UT))^2, the inverse of pinch_off
proc ekv::inversion_at {v ut} {
    set x [expr {$v / (2.0 * $ut)}]
    # log(1 + exp(x)) overflows for large x, where it equals x
    set root [expr {$x > 30.0 ? $x + log(1.0 + exp(-$x)) : log(1.0 + exp($x))}]
    return [expr {$root * $root}]
}

# IC = ID / (Ispec_sq W / L)
proc ekv::inversion {id ispec_sq w l} {
    return [expr {$id / ($ispec_sq * $w / $l)}]
}

# W / L = ID / (IC Ispec_sq)
proc ekv::aspect {id ic ispec_sq} {
    return [expr {$id / ($ic * $ispec_sq)}]
}

# SLOPE FACTOR
# gm/ID = 1 / (n UT (q + 1)), solved for n at the peak of gm/ID. Once Ispec is
# known the peak is taken at IC >= plateau_ic only, because the pfet model
# keeps rising far below that, in a tail no bias here ever reaches.
proc ekv::fit_slope {points ut {ispec 0}} {
    variable plateau_ic
    set peak 0.0
    set peak_id 0.0
    foreach point $points {
        lassign $point id gm
        if {$id <= 0 || ($ispec > 0 && $id < $plateau_ic * $ispec)} {
            continue
        }
        if {$gm / $id > $peak} {
            set peak [expr {$gm / $id}]
            set peak_id $id
        }
    }
    if {$peak <= 0} {
        error "no point with positive gm and ID"
    }
    set q [expr {$ispec > 0 ? [charge [expr {$peak_id / $ispec}]] : 0.0}]
    return [expr {1.0 / ($ut * $peak * ($q + 1.0))}]
}

# SPECIFIC CURRENT
# Least squares of ln(gm/ID) measured against the EKV curve at IC = ID / Ispec,
# over the points with IC in [fit_ic_low, fit_ic_high]. The window moves with
# Ispec, so it is held fixed during each golden-section search and the search
# is repeated from the new estimate.
proc ekv::fit_specific {points n ut} {
    variable fit_ic_low
    variable fit_ic_high
    # Below the gm/ID peak, junction leakage and gmin hold up the drain
    # current, so the search starts at the peak and walks up in current.
    set rising {}
    set peak 0.0
    foreach point [lsort -real -index 0 $points] {
        lassign $point id gm
        if {$id <= 0} {
            continue
        }
        if {$gm / $id >= $peak} {
            set peak [expr {$gm / $id}]
            set rising {}
        }
        lappend rising $point
    }
    set half [expr {0.5 / ($n * $ut)}]
    set estimate ""
    foreach point $rising {
        lassign $point id gm
        if {$gm / $id <= $half} {
            # gm/ID is half its weak-inversion value at q = 1, IC = 2
            set estimate [expr {$id / 2.0}]
            break
        }
    }
    if {$estimate eq ""} {
        error "gm/ID never falls to half its peak, so the sweep does not reach strong inversion"
    }

    for {set pass 0} {$pass < 4} {incr pass} {
        set window {}
        foreach point $rising {
            lassign $point id gm
            set ic [expr {$id / $estimate}]
            if {$ic >= $fit_ic_low && $ic <= $fit_ic_high && $gm > 0} {
                lappend window [list $id [expr {log($gm / $id)}]]
            }
        }
        if {[llength $window] < 8} {
            error "[llength $window] points between IC $fit_ic_low and $fit_ic_high, at least 8 needed"
        }
        set estimate [golden_search [list ekv::misfit $window $n $ut] \
            [expr {log($estimate / 4.0)}] [expr {log($estimate * 4.0)}] 60]
        set estimate [expr {exp($estimate)}]
    }
    set residual [misfit $window $n $ut [expr {log($estimate)}]]
    return [list $estimate [expr {sqrt($residual / [llength $window])}] [llength $window]]
}

proc ekv::misfit {window n ut log_ispec} {
    set ispec [expr {exp($log_ispec)}]
    set sum 0.0
    foreach point $window {
        lassign $point id measured
        set deviation [expr {$measured - log([gm_over_id [expr {$id / $ispec}] $n $ut])}]
        set sum [expr {$sum + $deviation * $deviation}]
    }
    return $sum
}

# Minimum of a unimodal function of one variable on [low, high].
proc ekv::golden_search {function low high steps} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# FIT OF ONE CURVE
# points are {ID gm} of a device of width w and length l in um.
proc ekv::fit {points temp_c w l} {
    set ut [thermal_voltage $temp_c]
    set n [fit_slope $points $ut]
    lassign [fit_specific $points $n $ut] ispec rms count
    for {set pass 0} {$pass < 4} {incr pass} {
        set n [fit_slope $points $ut $ispec]
        lassign [fit_specific $points $n $ut] ispec rms count
    }
    return [dict create n $n ispec $ispec ispec_sq [expr {$ispec * $l / $w}] \
        ut $ut rms $rms points $count]
}
