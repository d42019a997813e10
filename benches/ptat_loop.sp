housekeeping bias: return ratio of the PTAT core's OTA loop, broken at the OTA output
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply avdd 10
vdigital dvdd 0 {dvdd}

* CONTROLS
vlow low 0 0
xdpd low pd dvdd drive
xdtpd low tpd dvdd drive
xdsel0 low tsel0 dvdd drive
xdsel1 low tsel1 dvdd drive
xdsel2 low tsel2 dvdd drive
xdsel3 low tsel3 dvdd drive
xdsel4 low tsel4 dvdd drive
xdsel5 low tsel5 dvdd drive
xdsel6 low tsel6 dvdd drive
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* PTAT CORE WITH THE LOOP BROKEN
* The cells, the test mux and the estimated wire loads are as in the top
* level (spice/housekeeping_bias.spice), except that the OTA output (ota)
* reaches pptat through a large inductor: closed at DC, open in AC. The OTA's
* output resistance is far above the impedance of pptat's gates and
* compensation, so the loop is broken in current: a test current drives
* pptat and the OTA's output current into an AC short is the return.
lbreak ota pptat 1e6
vsense ota short 0
cshort short 0 1
iinject 0 pptat dc 0 ac 1
xref avdd 0 nref nref pref ncas pcas beta_ref
xstart avdd 0 pdi nref pref pcas pcas_t ncas nbias startup
xcas avdd 0 nref pref ncas pcas cascode_bias
xsrc avdd pref pcas src0 src1 nbias source_bank
xsnk 0 nbias ncas snk0 snk1 snk2 snk3 sink_bank
xptat avdd 0 pdi nref ncas pref pptat pcas_t ota ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim
xmux avdd 0 tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 snk0 snk1 snk2 snk3 src0 src1 ptat
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest test_mux
xpd avdd 0 pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t power_down
cwnref nref 0 15f
cwpref pref 0 30f
cwncas ncas 0 30f
cwpcas pcas 0 30f
cwnbias nbias 0 20f
cwpdi pdi 0 20f
cwatest atest 0 40f
cwpptat pptat 0 30f
cwpcas_t pcas_t 0 20f
cwptat ptat 0 20f

* LOADS
vdrain drain 0 1.8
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
vtester tester 0 0.6
rtester tester atest 1k

.control
op
let alive = v(nref) gt 0.3 and v(xptat.ea) gt 0.3
if alive = 0
  echo "Error: the operating point has no current in the reference or the PTAT core"
  quit 1
end

* OUTPUT RANGE
* The OTA output can fall to about its NMOS cascodes' sources and rise to
* about its PMOS cascodes' sources. Each margin is what pptat leaves to that end.
let low_margin = v(ota) - v(xptat.yb)
let high_margin = v(xptat.zb) - v(ota)
echo "ota_low_margin_v = $&low_margin"
echo "ota_high_margin_v = $&high_margin"

* Below about 1 kHz the inductor and pptat's capacitance resonate, so the
* sweep starts well above that.
ac dec 40 10k 100meg

* RETURN RATIO
* The loop inverts once, so its return ratio is -i(vsense) per ampere
* injected. Its phase starts near -90 degrees from pptat's capacitance.
let ratio = -i(vsense)
let gain_db = db(ratio)
let phase_deg = 180 / pi * cph(ratio)
let start_db = gain_db[0]
if start_db lt 0
  echo "Error: the return ratio is below 0 dB at the start of the sweep"
  quit 1
end
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find phase_deg when gain_db=0 fall=1
let margin = 180 + crossover_phase
let crossover_khz = crossover_hz / 1e3
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&margin"
.endc
.end
