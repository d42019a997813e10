housekeeping bias model: start-up node, kick and follower currents
.option method=gear

* SUPPLY AND PINS
* pdi is low, so the start-up cell is enabled. pref, pcas and pcas_t are
* held at their operating voltages, where the kick devices pull them, nref,
* nbias and ncas are held low, and the start-up node is forced through
* rforce.
vsupply avdd 0 {vdd}
vpdi pdi 0 0
vnref nref 0 0
vncas ncas 0 0
vnbias nbias 0 0
vpref pref 0 {pref_v}
vpcas pcas 0 {pcas_v}
vpcas_t pcas_t 0 {pcas_t_v}
vnode node 0 {s_park_v} ac 0
rforce node xstart.s 1
vtop top 0 0
rtop top xstart.pu1 1e15
xstart avdd 0 pdi nref pref pcas pcas_t ncas nbias startup
.csparam s_park = {s_park_v}
.csparam nref_park = {nref_park_v}

.control
* AT THE PARKED LEVEL
* The stack's current and the node's capacitance, the kicks on pref and
* pcas, and the follower on nref with its line at ground and at its parked
* level.
op
let stack = i(vnode)
echo "stack_a = $&stack"
let kick = -i(vpref)
let kick_pcas = -i(vpcas)
echo "kick_park_a = $&kick"
echo "kick_pcas_a = $&kick_pcas"
echo "follow_a = $&i(vnref)"
alter vnref dc = $&nref_park
op
echo "follow_park_a = $&i(vnref)"
alter vnref dc = 0
alter vnode acmag = 1
ac lin 1 10meg 10meg
let cap = -imag(i(vnode)) / (2 * pi * 10meg)
echo "cap_start = $&cap"
alter vnode acmag = 0

* KICK BELOW THE PARKED LEVEL
* A second point, 0.2 V down, for the kick's threshold as the node falls.
let low = s_park - 0.2
echo "kick_low_v = $&low"
alter vnode dc = $&low
op
let kick = -i(vpref)
echo "kick_low_a = $&kick"
alter vnode dc = $&s_park

* FILL CURRENT
* On wake the stack's top device fills the stack's channels first. Its
* current is read with its drain at half the parked level.
let half = s_park / 2
alter vtop dc = $&half
alter rtop r = 1
op
echo "fill_current_a = $&i(vtop)"
.endc
.end
