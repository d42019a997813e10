housekeeping bias model: charge that ea takes to end the PTAT core's own kick
.include $ROOT/benches/include/harness.spice
.option method=gear

* SUPPLY, LINES AND CODE
* The core leaves power-down at 100 ns with pptat held at its operating
* voltage, so each branch carries its steady current from the start. ea
* charges from ground, and st rises through its stack and falls once ea is
* up. The branch current times the time to that fall is the charge that ea
* takes.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vnref nref 0 {nref_v}
vpref pref 0 {pref_v}
vncas ncas 0 {ncas_v}
vpdi pdi 0 pwl(0 {vdd} 100n {vdd} 110n 0)
vpptat pptat 0 {pptat_v}
vout ptat 0 {source_v}
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* The branch current from the operating point, read back in the control section.
vbranch branch 0 {core_branch_a}
rbranch branch 0 1meg

* PTAT CORE AND TRIM
xptat avdd 0 pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim

.tran 1n 5u

.control
run
let half = @vsupply[dc] / 2
meas tran t_up when v(xptat.st) = half rise = 1
meas tran t_down when v(xptat.st) = half fall = 1
let charge = @vbranch[dc] * (t_down - 100n)
echo "ea_charge_c = $&charge"
let up_us = (t_up - 100n) * 1e6
let down_us = (t_down - 100n) * 1e6
echo "st_up_us = $&up_us"
echo "st_down_us = $&down_us"
.endc
.end
