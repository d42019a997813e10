housekeeping bias model: hold of the PTAT core after its start-up signal falls
.include $ROOT/benches/include/harness.spice
.option method=gear

* SUPPLY, LINES AND CODE
* The core leaves power-down at 100 ns with nref at its parked level, so st
* stays high and the hold timer's node is charged. nref steps to its
* operating voltage at 1.5 us, st falls, and the timer holds hd high for
* its own time after that.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vnref nref 0 pwl(0 {nref_park_v} 1.5u {nref_park_v} 1.51u {nref_v})
vpref pref 0 {pref_v}
vncas ncas 0 {ncas_v}
vpdi pdi 0 pwl(0 {vdd} 100n {vdd} 110n 0)
vout ptat 0 {source_v}
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* PTAT CORE AND TRIM
xptat avdd 0 pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim

.tran 1n 5u

.control
run
let half = @vsupply[dc] / 2
meas tran sd_top max v(xptat.sd) from = 1u to = 1.5u
if sd_top < 0.9 * @vsupply[dc]
  echo "Error: the hold timer was not charged before st fell"
end
meas tran t_st when v(xptat.st) = half fall = 1
meas tran t_hd when v(xptat.hd) = half fall = 1
let hold = t_hd - t_st
echo "hold_time_s = $&hold"
.endc
.end
