housekeeping bias model: supply current in power-down, and the clamped outputs at atest
.include $ROOT/benches/include/harness.spice
.option method=gear

* SUPPLY AND CONTROLS
* pd is high, so the power-down cell clamps every line. isnk0 is selected
* first and iptat second, as in the test sequence's two power-down steps,
* and atest is forced at 0.6 V.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vpd pd 0 {vdd}
vlow low 0 0
vsel0 sel0 0 {vdd}
vsel6 sel6 0 0
vtester tester 0 0.6
rtester tester atest 1k
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* CELLS
xref avdd 0 nref nref pref ncas pcas beta_ref
xstart avdd 0 pdi nref pref pcas pcas_t ncas nbias startup
xcas avdd 0 nref pref ncas pcas cascode_bias
xsrc avdd pref pcas src0 src1 nbias source_bank
xsnk 0 nbias ncas snk0 snk1 snk2 snk3 sink_bank
xptat avdd 0 pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim
xpd avdd 0 pd low pdi pdib nref pref ncas pcas nbias pptat pcas_t power_down
xmux avdd 0 sel0 low low low low low sel6 snk0 snk1 snk2 snk3 src0 src1 ptat
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest test_mux

* LOADS
* Each output is the tail of an OTA input pair, as in the benches, so the
* pins float where the loads take them in power-down.
vdrain drain 0 {vdd}
vdrainp drainp 0 0
vgaten gaten 0 0.95
vgatep gatep 0 0
xload0 isnk0 drain gaten nload
xload1 isnk1 drain gaten nload
xload2 isnk2 drain gaten nload
xload3 isnk3 drain gaten nload
xloadp0 isrc0 drainp gatep pload
xloadp1 isrc1 drainp gatep pload
xloadp2 iptat drainp gatep pload

.control
op
let supply = -i(vsupply)
let clamped = -i(vtester)
echo "powerdown_supply_a = $&supply"
echo "clamped_sink_a = $&clamped"

* CLAMPED PTAT SOURCE
* iptat leaves the pin for atest, so its clamped reading is taken in that sense.
let top = @vsupply[dc]
alter vsel0 dc = 0
alter vsel6 dc = $&top
op
echo "clamped_ptat_a = $&i(vtester)"
.endc
.end
