housekeeping bias model: charge that the start-up node takes to half its parked level
.option method=gear

* SUPPLY AND PINS
* The cell leaves power-down at 100 ns with nref still low. The pull-up
* stack fills before the node rises, so the charge that avdd delivers until
* the node reaches half its parked level is the node's large-signal charge,
* stack included. nbias and ncas are held at avdd, so their followers stay
* off, and the nref follower's current is taken out of the charge.
vsupply avdd 0 {vdd}
vpdi pdi 0 pwl(0 {vdd} 100n {vdd} 110n 0)
vnref nref 0 0
vncas ncas 0 {vdd}
vnbias nbias 0 {vdd}
vpref pref 0 {pref_v}
vpcas pcas 0 {pcas_v}
vpcas_t pcas_t 0 {pcas_t_v}
xstart avdd 0 pdi nref pref pcas pcas_t ncas nbias startup
vhalf half 0 {s_park_v / 2}

.tran 1n 3u

.control
run
let supply = -i(vsupply) - i(vnref)
meas tran t_half when v(xstart.s) = v(half) rise = 1
meas tran charge integ supply from = 100n to = $&t_half
let half_us = (t_half - 100n) * 1e6
echo "fill_charge_c = $&charge"
echo "fill_time_us = $&half_us"
.endc
.end
