housekeeping bias model: lines parked by the start-up's followers
.include $ROOT/benches/include/harness.spice
.option method=gear
* The top level's wire loads, written by the bench from its netlist.
.include wires.spice

* SUPPLY AND LINES
* pref is held at avdd, in the PMOS diode's dead band, so no copy conducts.
* pd falls at 100 ns, the start-up node settles where its copy of M1 sinks
* the stack's current, and its followers hold nref, nbias and ncas a
* threshold below it. pref's source then carries what MK1 and M2 draw. The
* parked state is read at the end of a transient,
* because the operating point finds no start at some corners.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vpd pd 0 pwl(0 {dvdd} 100n {dvdd} 110n 0)
vpref pref 0 {vdd}
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* CELLS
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

.tran 2n 6u

.control
run
* nbias creeps up by a few mV per us at slow, and the model takes only the
* node's, nref's and ncas's parked levels, so nbias is not checked.
foreach node xstart.s nref ncas
  meas tran early find v($node) at = 5u
  meas tran late find v($node) at = 6u
  if abs(late - early) > 1m
    echo "Error: $node still moves at the end of the run"
  end
end
meas tran s_park find v(xstart.s) at = 6u
if s_park < 0.5
  echo "Error: the start-up node did not rise with pref in its dead band"
end
meas tran nref_park find v(nref) at = 6u
meas tran nbias_park find v(nbias) at = 6u
meas tran ncas_park find v(ncas) at = 6u
meas tran pref_pull find i(vpref) at = 6u
echo "s_park_v = $&s_park"
echo "nref_park_v = $&nref_park"
echo "nbias_park_v = $&nbias_park"
echo "ncas_park_v = $&ncas_park"
let pref_pull = -pref_pull
echo "pref_pull_a = $&pref_pull"
.endc
.end
