cascode_bias alone: a sink copy's compliance under ncas, and the knees
.param vdd=1.8 nref_v=0.574 pref_v=0.653 nbias_v=0.597
.option method=gear

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10

* REFERENCE GATES
* The reference's gate voltages at this corner, ramped in with the supply.
vnref nref_source 0 pwl(0 0 10u {nref_v})
rnref nref_source nref 100k
vpref pref_source 0 pwl(0 0 10u {pref_v})
rpref pref_source pref 100k

* KICK
* A kit nfet pulls pcas low until 15 us, as the start-up cell does, because
* the two branches of the cell also hold a zero-current state.
vkick kick_source 0 pwl(0 0 1u 1 15u 1 15.002u 0)
rkick kick_source kick 1k
xkick pcas kick 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdut avdd 0 nref pref ncas pcas cascode_bias

* SINK UNDER NCAS
* Kit copy of one sink output (two main fingers and the cascode) on the
* sink bank's gate voltage. Its output falls slowly from 0.9 V to 0.25 V.
vnbias nbias 0 {nbias_v}
xsink_a sink_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=6.955 l=11.695 ad=2.02 as=2.02 pd=14.49 ps=14.49
xsink_b sink_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=6.955 l=11.695 ad=2.02 as=2.02 pd=14.49 ps=14.49
xsink_cascode sink_out ncas sink_drain 0 sky130_fd_pr__nfet_01v8 w=5.945 l=0.5 ad=1.72 as=1.72 pd=12.47 ps=12.47
vsink_out sink_out 0 pwl(0 0.9 30u 0.9 60u 0.25 70u 0.25)

* KNEES
* Kit copies of the sink's main pair and of MPF on the same gate voltages.
* Their drain sweep finds the knee, where the current falls 2% below the
* straight line through its values at 0.4 V and 0.5 V, so the slope of the
* saturated region does not count as lost headroom.
vknee_n knee_n_drain 0 0.5
xknee_a knee_n_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=6.955 l=11.695 ad=2.02 as=2.02 pd=14.49 ps=14.49
xknee_b knee_n_drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=6.955 l=11.695 ad=2.02 as=2.02 pd=14.49 ps=14.49
vavdd_knee avdd_knee 0 {vdd}
vknee_p avdd_knee knee_p_drain 0.5
vpref_knee pref_knee 0 {pref_v}
xknee_p knee_p_drain pref_knee avdd_knee avdd_knee sky130_fd_pr__pfet_01v8 w=7.03 l=4 ad=2.04 as=2.04 pd=14.64 ps=14.64

.tran 20n 70u
.control
run
let run_end = time[length(time) - 1]
if run_end < 70u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 70u"
end

* COMPLIANCE
let sink = -i(vsink_out)
meas tran sink_high find sink at=30u
meas tran sink_top max sink from=30u to=60u
meas tran sink_bottom min sink from=30u to=60u
let change = max(abs(sink_top - sink_high), abs(sink_high - sink_bottom)) / sink_high * 100
echo "sink_change_pct = $&change"

* KNEE MARGINS
* Printed for the design review, at 0.25 V output and at the PMOS copy.
meas tran sink_vds find v(sink_drain) at=60u
meas tran copy_drain avg v(xdut.df) from=20u to=30u
meas tran supply_v avg v(avdd) from=20u to=30u
let copy_vsd = supply_v - copy_drain
* Scalars are kept as variables, because each dc run starts a new plot.
set sink_vds = "$&sink_vds"
set copy_vsd = "$&copy_vsd"

dc vknee_n 0 0.5 1m
let id_n = abs(i(vknee_n))
let drain = vector(501) * 1m
let line_n = id_n[500] + (drain - 0.5) * (id_n[500] - id_n[400]) / 0.1
let excess_n = id_n / line_n - 0.98
meas dc knee_n when excess_n=0 cross=1
let margin_n = ($sink_vds - knee_n) * 1000
echo "knee_margin_mv = $&margin_n"

dc vknee_p 0 0.5 1m
let id_p = abs(i(vknee_p))
let drain = vector(501) * 1m
let line_p = id_p[500] + (drain - 0.5) * (id_p[500] - id_p[400]) / 0.1
let excess_p = id_p / line_p - 0.98
meas dc knee_p when excess_p=0 cross=1
let margin_p = ($copy_vsd - knee_p) * 1000
echo "knee_margin_mv = $&margin_p"
.endc
.end
