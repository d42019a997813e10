namespace eval extract {}

# SHEET AND END RESISTANCE
# R = Rsq L / W + 2 Rend, a straight line in L fitted by least squares.
# points are {L R} at one width w in um.
proc extract::resistor_line {points w} {
    set count [llength $points]
    if {$count < 2} {
        error "$count lengths, at least 2 needed"
    }
    set sl 0.0
    set sr 0.0
    set sll 0.0
    set slr 0.0
    foreach point $points {
        lassign $point l r
        set sl [expr {$sl + $l}]
        set sr [expr {$sr + $r}]
        set sll [expr {$sll + $l * $l}]
        set slr [expr {$slr + $l * $r}]
    }
    set spread [expr {$count * $sll - $sl * $sl}]
    if {$spread <= 0} {
        error "all lengths are equal"
    }
    set slope [expr {($count * $slr - $sl * $sr) / $spread}]
    set intercept [expr {($sr - $slope * $sl) / $count}]
    return [dict create rsq [expr {$slope * $w}] rend [expr {$intercept / 2.0}] w $w]
}

proc extract::resistance {line l} {
    dict with line {
        return [expr {$rsq * $l / $w + 2.0 * $rend}]
    }
}

# L = (R - 2 Rend) W / Rsq
proc extract::resistor_length {line r} {
    dict with line {
        return [expr {($r - 2.0 * $rend) * $w / $rsq}]
    }
}

# PELGROM COEFFICIENTS
# Every pair is read at two currents close together at a low level and two at
# a high level. At each level dVGS = dVT - (ID/gm) dbeta/beta, with ID/gm from
# the step in VGS over the step in ln ID and dVGS averaged over the two
# currents, so both belong to the same point between them. Two levels give
# dVT and dbeta/beta of the pair. Coefficients are per device,
# sigma(VT) = A_VT / sqrt(WL), so a pair difference has sqrt(2) times that.
proc extract::pair_mismatch {readings} {
    set readings [lsort -real -index 0 $readings]
    if {[llength $readings] != 4} {
        error "[llength $readings] currents, expected 4 (two low, two high)"
    }
    set levels {}
    foreach {low high} $readings {
        lassign $low i1 a1 b1
        lassign $high i2 a2 b2
        if {$i2 <= $i1} {
            error "two readings at the same current $i1"
        }
        set slope [expr {(($a2 + $b2) - ($a1 + $b1)) / 2.0 / log($i2 / $i1)}]
        lappend levels [list [expr {(($a1 - $b1) + ($a2 - $b2)) / 2.0}] $slope]
    }
    lassign $levels weak strong
    lassign $weak delta_weak over_weak
    lassign $strong delta_strong over_strong
    set dbeta [expr {($delta_weak - $delta_strong) / ($over_strong - $over_weak)}]
    set dvt [expr {$delta_weak + $over_weak * $dbeta}]
    return [list $dvt $dbeta]
}

proc extract::sigma {values} {
    set count [llength $values]
    if {$count < 3} {
        error "$count samples, at least 3 needed"
    }
    set mean 0.0
    foreach value $values {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# sigma = A / sqrt(WL), least squares through the origin in 1/sqrt(WL)
proc extract::pelgrom {sizes} {
    set result [dict create sizes {}]
    foreach name {vt beta} {
        set sxy 0.0
        set sxx 0.0
        foreach {size sigma} $sizes {
            lassign $size w l
            set x [expr {1.0 / sqrt($w * $l)}]
            set y [dict get $sigma $name]
            set sxy [expr {$sxy + $x * $y}]
            set sxx [expr {$sxx + $x * $x}]
        }
        dict set result a_$name [expr {$sxy / $sxx}]
    }
    return $result
}

# pairs: dict {W L} -> dict pair -> list of {id vgs_a vgs_b}
proc extract::mismatch {pairs} {
    set sizes {}
    dict for {size by_pair} $pairs {
        set dvt {}
        set dbeta {}
        dict for {pair readings} $by_pair {
            lassign [pair_mismatch $readings] vt beta
            lappend dvt $vt
            lappend dbeta $beta
        }
        dict set sizes $size [dict create \
            vt [expr {[sigma $dvt] / sqrt(2.0)}] \
            beta [expr {[sigma $dbeta] / sqrt(2.0)}] \
            count [llength $dvt]]
    }
    if {[dict size $sizes] < 2} {
        error "[dict size $sizes] device sizes, at least 2 needed"
    }
    set result [pelgrom $sizes]
    dict set result sizes $sizes
    return $result
}
