housekeeping bias model: PTAT core and trim on the reference's lines
.include $ROOT/benches/include/harness.spice
.option method=gear

* SUPPLY, LINES AND CODE
* nref, pref and ncas are held where the reference sets them, and the code
* reaches ptrim through the harness's kit buffers on dvdd. The trim's output
* is held about where its load's tail sits.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vnref nref 0 {nref_v}
vpref pref 0 {pref_v}
vncas ncas 0 {ncas_v}
vpdi pdi 0 0
vout ptat 0 {source_v}
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* PTAT CORE AND TRIM
* The OTA's output reaches pptat through rloop, and a held copy of pptat
* through rhold, so that the loop can be opened at its operating point. The
* opened output can then be held through rota, and the OTA's mirror node
* through rxa.
rloop ota pptat 1
vhold held 0 0
rhold held pptat 1e15
vota ota_held 0 0
rota ota_held ota 1e15
vxa xa_held 0 0
rxa xa_held xptat.xa 1e15
xptat avdd 0 pdi nref ncas pref pptat pcas_t ota ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim

.control
op
if v(xptat.ea) < 0.3
  echo "Error: the PTAT core stayed in its zero-current state"
end
set pptat_0 = $&v(pptat)
set ptat_0 = $&i(vout)
echo "pptat_v = $pptat_0"
echo "pcas_t_v = $&v(pcas_t)"
echo "ptat_a = $ptat_0"
let ptat_supply = -i(vsupply)
echo "ptat_supply_a = $&ptat_supply"

* LOOP OPENED
* pptat is held at its own voltage, so iptat must not move.
alter vhold dc = $pptat_0
alter rhold r = 1
alter rloop r = 1e15
op
let open_shift = (i(vout) - $ptat_0) / $ptat_0
echo "open_shift = $&open_shift"

* SLOPE OF THE UNITS
* One millivolt lower on pptat gives the relative slope of every unit source.
let pptat_low = $pptat_0 - 1m
set pptat_low = $&pptat_low
alter vhold dc = $pptat_low
op
let slope = (i(vout) - $ptat_0) / $ptat_0 / 1m
echo "ptat_slope_per_v = $&slope"

* OTA OUTPUT
* The output is held at its operating voltage, and pptat is swept 60 mV
* either way from its own. The output current at 5, 10, 20, 40 and 60 mV
* off is the OTA's transfer, which is steeper raising pptat than lowering it.
* Each side is swept from the operating point, because a jump there lands
* on another solution at fast. Further up, ea falls far enough for st and
* the hold to come back on, which shorts the OTA's inputs.
alter vota dc = $pptat_0
alter rota r = 1
alter vhold dc = $pptat_0
let below = $pptat_0 - 60m
let above = $pptat_0 + 60m
set below = $&below
set above = $&above
dc vhold $pptat_0 $below -5m
let current = i(vota)[1]
echo "ota_up_5_a = $&current"
let current = i(vota)[2]
echo "ota_up_10_a = $&current"
let current = i(vota)[4]
echo "ota_up_20_a = $&current"
let current = i(vota)[8]
echo "ota_up_40_a = $&current"
let current = i(vota)[12]
echo "ota_up_60_a = $&current"
dc vhold $pptat_0 $above 5m
let current = -i(vota)[1]
echo "ota_down_5_a = $&current"
let current = -i(vota)[2]
echo "ota_down_10_a = $&current"
let current = -i(vota)[4]
echo "ota_down_20_a = $&current"
let current = -i(vota)[8]
echo "ota_down_40_a = $&current"
let current = -i(vota)[12]
echo "ota_down_60_a = $&current"
alter vhold dc = $pptat_0

* PPTAT AND ITS COMPENSATION
* At 10 MHz the series resistor hides the compensation capacitor, so pptat
* shows its gates alone. At 300 kHz the admittance less the gates' is the
* series branch, whose real part gives the resistor. The capacitor changes
* over pptat's swing, so the lines block reads it.
alter vhold acmag = 1
ac lin 1 10meg 10meg
let gates = -imag(i(vhold)) / (2 * pi * 10meg)
set gates = $&gates
ac lin 1 300k 300k
let omega = 2 * pi * 300k
let branch = 1 / (-i(vhold) - j(omega * $gates))
let comp_r = real(branch)
echo "comp_r_ohm = $&comp_r"
alter vhold acmag = 0

* OTA MIRROR
* With the output still held, xa, the gate of the OTA's PMOS mirror, is
* forced at its own voltage through rxa. One millivolt lower gives the
* mirror's conductance, and 10 MHz its capacitance. With xa held, the
* output's lag at 300 kHz is the lag from pptat to the pair's currents, taken
* as one pole, and the mirror adds its own through xa.
op
set xa_0 = $&v(xptat.xa)
echo "xa_v = $xa_0"
alter vxa dc = $xa_0
alter rxa r = 1
op
set mirror_0 = $&i(vxa)
let xa_low = $xa_0 - 1m
alter vxa dc = $&xa_low
op
let mirror_g = (i(vxa) - $mirror_0) / 1m
echo "mirror_g_s = $&mirror_g"
alter vxa dc = $xa_0
alter vxa acmag = 1
ac lin 1 10meg 10meg
let cap = -imag(i(vxa)) / (2 * pi * 10meg)
echo "cap_xa = $&cap"
alter vxa acmag = 0
alter vhold acmag = 1
ac lin 1 300k 300k
let lag = pi - cph(i(vota))
let input_tau = tan(lag) / (2 * pi * 300k)
echo "input_tau_s = $&input_tau"
.endc
.end
