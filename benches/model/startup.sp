housekeeping bias model: start-up node and kick currents
.option method=gear

* SUPPLY AND PINS
* pdi is low, so the start-up cell is enabled. pref, pcas, pptat and pcas_t
* are held at their operating voltages, where the kick pulls them, and the
* start-up node is forced through rforce.
vsupply avdd 0 {vdd}
vpdi pdi 0 0
vnref nref 0 0
vpref pref 0 {pref_v}
vpcas pcas 0 {pcas_v}
vpptat pptat 0 {pptat_v}
vpcas_t pcas_t 0 {pcas_t_v}
vnode node 0 0 ac 0
rforce node xstart.s 1
vtop top 0 0
rtop top xstart.pu1 1e15
xstart avdd 0 pdi nref pref pcas pptat pcas_t startup

* The reference's steady current, read back in the control section.
vbranch branch 0 {branch_a}
rbranch branch 0 1meg

.control
let top = @vsupply[dc]
let branch = @vbranch[dc]
set top = $&top
set branch = $&branch

* KICK AGAINST THE NODE VOLTAGE
* With nref low, the kick turns on as the node rises. It counts as on once
* it draws the reference's own current from pref.
dc vnode 0 $top 1m
let kick = -i(vpref)
meas dc node_on_v when kick = $branch rise = 1
set node_on = $&node_on_v
echo "kick_on_v = $node_on"
let last = length(kick) - 1
let kick_pref = kick[last]
let kick_pcas = -i(vpcas)[last]
let kick_pptat = -i(vpptat)[last]
echo "kick_pref_a = $&kick_pref"
echo "kick_pcas_a = $&kick_pcas"
echo "kick_pptat_a = $&kick_pptat"

* PULL-UP CURRENT AND NODE CAPACITANCE
* Both at half the turn-on voltage, in the middle of the node's rise.
let half = $node_on / 2
set half = $&half
alter vnode dc = $half
op
let pullup = i(vnode)
echo "pullup_a = $&pullup"
alter vnode acmag = 1
ac lin 1 10meg 10meg
let cap = -imag(i(vnode)) / (2 * pi * 10meg)
echo "cap_start = $&cap"
alter vnode acmag = 0

* FILL CURRENT
* On wake the stack's top device fills the stack's channels first. Its
* current is read with its drain at half the turn-on voltage.
alter vtop dc = $half
alter rtop r = 1
op
echo "fill_current_a = $&i(vtop)"
.endc
.end
