housekeeping bias model: capacitance of each gate line against its voltage
.include $ROOT/benches/include/harness.spice
.option method=gear
* The top level's wire loads, written by the bench from its netlist.
.include wires.spice

* SUPPLY AND LINES
* Every line is held at the same fraction of its way from the clamp's rail
* to its operating voltage, and one at a time carries the AC test signal.
* The imaginary part of its current is the line's capacitance to every other
* node, all of which are at AC ground. pptat's compensation capacitor sits
* behind its series resistor and does not show at 10 MHz. It is a MOS
* capacitor whose value falls by a third in depletion, so it is read over the
* same swing from the divider it makes with comp_r at 300 kHz.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vpd pd 0 0
.param fraction=1
vnref nref 0 {fraction * nref_v} ac 0
vpref pref 0 {vdd - fraction * (vdd - pref_v)} ac 0
vncas ncas 0 {fraction * ncas_v} ac 0
vpcas pcas 0 {vdd - fraction * (vdd - pcas_v)} ac 0
vnbias nbias 0 {fraction * nbias_v} ac 0
vpptat pptat 0 {vdd - fraction * (vdd - pptat_v)} ac 0
vpcas_t pcas_t 0 {vdd - fraction * (vdd - pcas_t_v)} ac 0
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* CELLS ON THE LINES
* The PTAT core and trim load nref, pref and ncas, and the OTA's output is on
* pptat, as in the top level.
xref avdd 0 nref nref pref ncas pcas beta_ref
xstart avdd 0 pdi nref pref pcas pcas_t ncas nbias startup
xcas avdd 0 nref pref ncas pcas cascode_bias
xsrc avdd pref pcas src0 src1 nbias source_bank
xsnk 0 nbias ncas snk0 snk1 snk2 snk3 sink_bank
xptat avdd 0 pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim
xpd avdd 0 pd pd pdi pdib nref pref ncas pcas nbias pptat pcas_t power_down

* Far from its operating point pptat starves the core, st comes on and the
* wake hold would short zc to pptat. The hold timer's node is held low, so
* the compensation capacitor is read through its resistor at every point.
rsd xptat.sd 0 1
vsnk0 snk0 0 {sink_v}
vsnk1 snk1 0 {sink_v}
vsnk2 snk2 0 {sink_v}
vsnk3 snk3 0 {sink_v}
vsrc0 src0 0 {source_v}
vsrc1 src1 0 {source_v}
vout ptat 0 {source_v}

.ac lin 1 10meg 10meg
.csparam comp_r = {comp_r}

.control
let omega = 2 * pi * 10meg
foreach percent 0 50 75 90 100 120
  let fraction = $percent / 100
  alterparam fraction = $&fraction
  reset
  foreach line nref pref ncas pcas nbias pptat pcas_t
    alter v$line acmag = 1
    run
    let cap = -imag(i(v$line)) / omega
    echo "cap_{$line}_{$percent} = $&cap"
    alter v$line acmag = 0
  end

  alter vpptat acmag = 1
  ac lin 1 300k 300k
  let comp = imag(v(pptat) / v(xptat.zc)) / (2 * pi * 300k * comp_r)
  echo "cap_comp_{$percent} = $&comp"
  alter vpptat acmag = 0
end
.endc
.end
