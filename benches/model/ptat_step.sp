housekeeping bias model: time constant of the PTAT loop
.include $ROOT/benches/include/harness.spice
.option method=gear
* The top level's wire loads, written by the bench from its netlist.
.include wires.spice

* SUPPLY, LINES AND STEP
* Every line of the reference is held where the reference sets it, pcas and
* nbias only for their wire loads. A step of five percent of the core's
* branch current into ea moves the loop to a nearby operating point.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vnref nref 0 {nref_v}
vpref pref 0 {pref_v}
vncas ncas 0 {ncas_v}
vpcas pcas 0 {pcas_v}
vnbias nbias 0 {nbias_v}
vpdi pdi 0 0
vout ptat 0 {source_v}
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code
istep 0 xptat.ea pwl(0 0 1u 0 1.002u {0.05 * core_branch_a})

* PTAT CORE AND TRIM, LOOP CLOSED
xptat avdd 0 pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim

.tran 2n 8u

.control
run
meas tran pptat_before find v(pptat) at = 0.99u
meas tran pptat_after find v(pptat) at = 8u
let first = pptat_before + 0.632 * (pptat_after - pptat_before)
let second = pptat_before + 0.865 * (pptat_after - pptat_before)
meas tran t_first when v(pptat) = $&first cross = last
meas tran t_second when v(pptat) = $&second cross = last
let tau = t_second - t_first
echo "ptat_tau_s = $&tau"
.endc
.end
