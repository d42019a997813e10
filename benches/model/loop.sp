housekeeping bias model: time constant of the reference loop
.include $ROOT/benches/include/harness.spice
.option method=gear
* The top level's wire loads, written by the bench from its netlist.
.include wires.spice

* SUPPLY AND STEP
* A step of one percent of the branch current into nref moves the loop to a
* nearby operating point. pref settles there with the loop's time constant.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vpd pd 0 0
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code
istep 0 nref pwl(0 0 1u 0 1.002u {0.01 * branch_a})

* REFERENCE WITH ITS LINES LOADED
* The PTAT core and trim load nref, pref and ncas as in the top level.
xref avdd 0 nref nref pref ncas pcas beta_ref
xstart avdd 0 pdi nref pref pcas pcas_t ncas nbias startup
xcas avdd 0 nref pref ncas pcas cascode_bias
xsrc avdd pref pcas src0 src1 nbias source_bank
xsnk 0 nbias ncas snk0 snk1 snk2 snk3 sink_bank
xptat avdd 0 pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim
xpd avdd 0 pd pd pdi pdib nref pref ncas pcas nbias pptat pcas_t power_down
vsnk0 snk0 0 {sink_v}
vsnk1 snk1 0 {sink_v}
vsnk2 snk2 0 {sink_v}
vsnk3 snk3 0 {sink_v}
vsrc0 src0 0 {source_v}
vsrc1 src1 0 {source_v}
vout ptat 0 {source_v}

.tran 2n 8u

.control
run
meas tran pref_before find v(pref) at = 0.99u
meas tran pref_after find v(pref) at = 8u
let first = pref_before + 0.632 * (pref_after - pref_before)
let second = pref_before + 0.865 * (pref_after - pref_before)
meas tran t_first when v(pref) = $&first cross = last
meas tran t_second when v(pref) = $&second cross = last
let tau = t_second - t_first
echo "loop_tau_s = $&tau"
.endc
.end
