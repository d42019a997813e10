housekeeping bias: return ratio of the reference loop, broken at M2's gates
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
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* REFERENCE WITH THE LOOP BROKEN
* The cells are wired as in the top level, except that M2's gates (ngate) are
* fed from nref through a large inductor: closed at DC, open in AC. The test
* signal reaches ngate through a large capacitor, and nref keeps M2's gate
* capacitance through a dummy copy of the eight units.
lbreak nref ngate 1e6
cinject inject ngate 1
vinject inject 0 dc 0 ac 1
xref avdd 0 nref ngate pref ncas pcas beta_ref
xdummy avdd 0 dummy_n nref dummy_p ncas pcas beta_ref
xstart avdd 0 pdi nref pref pcas pcas_t ncas nbias startup
xcas avdd 0 nref pref ncas pcas cascode_bias
xsrc avdd pref pcas isrc0 isrc1 nbias source_bank
xsnk 0 nbias ncas isnk0 isnk1 isnk2 isnk3 sink_bank
xptat avdd 0 pdi nref ncas pref pptat pcas_t pptat ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 iptat ptat_trim
xpd avdd 0 pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t power_down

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

.ac dec 20 1 1g

.control
run
let ratio = vdb(nref) - vdb(ngate)
meas ac gain_peak_db max ratio from=1 to=1g
let low = ratio[0]
echo "gain_dc_db = $&low"
.endc
.end
