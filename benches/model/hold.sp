housekeeping bias model: PTAT core held on its replica
.include $ROOT/benches/include/harness.spice
.option method=gear

* SUPPLY, LINES AND CODE
* nref, pref and ncas are held where the reference sets them. The hold
* timer's node sd is forced to avdd through rsd, so hd is high and the buffer
* holds pptat on the replica, as it does on wake.
vsupply avdd 0 {vdd}
vdigital dvdd 0 {dvdd}
vnref nref 0 {nref_v}
vpref pref 0 {pref_v}
vncas ncas 0 {ncas_v}
vpdi pdi 0 0
vout ptat 0 {source_v}
vsd sd_held 0 {vdd}
rsd sd_held xptat.sd 1
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* PTAT CORE AND TRIM
* The OTA's output reaches pptat through rloop, as in the top level, and a
* source can hold pptat through rhold once the loop is opened.
rloop ota pptat 1
vhold held 0 0
rhold held pptat 1e15
xptat avdd 0 pdi nref ncas pref pptat pcas_t ota ptat_core
xtrim avdd 0 pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptat ptat_trim
.csparam ptat_a = {ptat_a}

* The replica's node can be forced through rr.
vr r_held 0 0 ac 0
rr r_held xptat.r 1e15

.control
op
if v(xptat.hd) < 0.9
  echo "Error: hd is low with sd forced high"
end
set pptat_0 = $&v(pptat)
let ratio = i(vout) / ptat_a
echo "hold_ratio = $&ratio"
echo "hold_pptat_v = $pptat_0"
set replica_0 = $&v(xptat.r)
echo "replica_v = $replica_0"

* REPLICA
* r is forced at its own voltage. One millivolt lower gives the seven units'
* conductance, and 10 MHz the node's capacitance, whose ratio is the
* replica's time constant.
alter vr dc = $replica_0
alter rr r = 1
op
set replica_i = $&i(vr)
let replica_low = $replica_0 - 1m
alter vr dc = $&replica_low
op
let replica_g = (i(vr) - $replica_i) / 1m
set replica_g = $&replica_g
alter vr dc = $replica_0
alter vr acmag = 1
ac lin 1 10meg 10meg
let replica_tau = -imag(i(vr)) / (2 * pi * 10meg) / $replica_g
echo "replica_tau_s = $&replica_tau"
alter vr acmag = 0
alter rr r = 1e15

* BUFFER
* With the OTA cut off, pptat is held 1 mV and then 100 mV either side of
* its held voltage. The first gives the buffer's conductance, the second its
* currents as it slews the line.
alter rloop r = 1e15
alter rhold r = 1
let pptat_off = $pptat_0 - 1m
alter vhold dc = $&pptat_off
op
set low = $&i(vhold)
let pptat_off = $pptat_0 + 1m
alter vhold dc = $&pptat_off
op
let buffer_g = ($low - i(vhold)) / 2m
echo "buffer_g_s = $&buffer_g"
let pptat_off = $pptat_0 - 100m
alter vhold dc = $&pptat_off
op
echo "buffer_up_a = $&i(vhold)"
let pptat_off = $pptat_0 + 100m
alter vhold dc = $&pptat_off
op
let down = -i(vhold)
echo "buffer_down_a = $&down"
.endc
.end
