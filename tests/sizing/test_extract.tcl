# RESISTOR LINE
# Rsq 325 ohm and Rend 260 ohm at W 0.69 um
set points {}
foreach l {5 10 20 40 80 160} {
    lappend points [list $l [expr {325.0 * $l / 0.69 + 520.0}]]
}
set line [extract::resistor_line [lreverse $points] 0.69]
near "sheet resistance" [dict get $line rsq] 325.0 1e-9
near "end resistance" [dict get $line rend] 260.0 1e-9
near "length for a resistance" [extract::resistor_length $line 66520.0] [expr {66000.0 * 0.69 / 325.0}] 1e-9
near "resistance of a length" [extract::resistance $line 100] [expr {325.0 * 100 / 0.69 + 520.0}] 1e-12
check "one length is refused" {[catch {extract::resistor_line {{5 1000}} 0.69}]}

# PELGROM
# Written by tests/cases/ekv_known.tcl with A_VT 4 mV um and A_beta 1 % um
lassign [size::read_pairs [file join $testing::cases ekv_known_pairs.tsv]] type result
equal "pair table type" $type nfet
near "A_VT from known pairs" [dict get $result a_vt] 4e-3 0.01
near "A_beta from known pairs" [dict get $result a_beta] 0.01 0.02
near "sigma VT at W 2 L 2" [dict get $result sizes {2 2} vt] 2e-3 0.01
near "sigma VT at W 8 L 8" [dict get $result sizes {8 8} vt] 0.5e-3 0.01

lassign [size::read_pairs [file join $testing::cases ekv_known_pairs_lvt.tsv]] type result
equal "low-VT pair table type" $type nfet_lvt
near "A_VT from known low-VT pairs" [dict get $result a_vt] 5.5e-3 0.01

# A pair with only a VT step moves VGS equally at both levels
set readings {
    {2e-8 0.301 0.300} {2.2e-8 0.3035 0.3025} {5e-6 0.801 0.800} {5.5e-6 0.821 0.820}
}
lassign [extract::pair_mismatch $readings] dvt dbeta
near "VT step of one pair" $dvt 1e-3 1e-6
near "no beta step in that pair" $dbeta 0 1e-9
lassign [extract::pair_mismatch [lreverse $readings]] dvt_reversed
near "pair readings in any order" $dvt_reversed 1e-3 1e-6
