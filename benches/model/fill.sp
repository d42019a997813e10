housekeeping bias model: charge that the start-up node takes to turn the kick on
.option method=gear

* SUPPLY AND PINS
* The cell leaves power-down at 100 ns with nref still low. The pull-up
* stack fills before the node rises, so the charge that avdd delivers until
* the node reaches the kick's turn-on voltage is the node's large-signal
* charge, stack included.
vsupply avdd 0 {vdd}
vpdi pdi 0 pwl(0 {vdd} 100n {vdd} 110n 0)
vnref nref 0 0
vpref pref 0 {pref_v}
vpcas pcas 0 {pcas_v}
vpptat pptat 0 {pptat_v}
vpcas_t pcas_t 0 {pcas_t_v}
xstart avdd 0 pdi nref pref pcas pptat pcas_t startup
von on 0 {kick_on_v}

.tran 1n 3u

.control
run
let supply = -i(vsupply)
meas tran t_on when v(xstart.s) = v(on) rise = 1
meas tran charge integ supply from = 100n to = $&t_on
let on_us = (t_on - 100n) * 1e6
echo "fill_charge_c = $&charge"
echo "fill_time_us = $&on_us"
.endc
.end
