startup alone: release of the kick once the reference is up
.param vdd=1.8 nref_v=0.574 pref_v=0.653 pcas_v=0.51
.option method=gear

* SUPPLIES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10

* POWER-DOWN
* pdi at avdd levels, as the power-down cell drives it, falls at 30 us. The
* reference is held at zero current for 2 us more, then its nref rises to
* the operating value in 1 us.
vpdi pdi_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.002u 0)
rpdi pdi_source pdi 1k

vnref nref_source 0 pwl(0 0 32u 0 33u {nref_v})
rnref nref_source nref 100k

* KICKED LINES
* pref and pcas held at their operating values, so the kick's current is read
* in their sources.
vpref pref 0 pwl(0 0 10u {pref_v})
vpcas pcas 0 pwl(0 0 10u {pcas_v})

* PTAT LINES
* pptat and pcas_t are left to the kick, as in the top level. Each has a
* diode to avdd, so it returns near avdd - |Vt| when the kick lets go, and a
* pfet gate load of the top level's size (about 2.5 pF on pptat and 0.3 pF
* on pcas_t).
xpptat pptat pptat avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpcas_t pcas_t pcas_t avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_pptat avdd pptat avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=17 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_pcas_t avdd pcas_t avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58

xdut avdd 0 pdi nref pref pcas pptat pcas_t startup

.tran 5n 60u
.control
run
let run_end = time[length(time) - 1]
if run_end < 60u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 60u"
end
let kick = -(i(vpref) + i(vpcas))
meas tran kick_on avg kick from=31u to=32u
let kick_off = kick - 0.01 * kick_on
meas tran t_release when kick_off=0 td=32u fall=last
let release = (t_release - 32u) * 1e6
let kick_ua = kick_on * 1e6
echo "kick_ua = $&kick_ua"
echo "release_us = $&release"
.endc
.end
