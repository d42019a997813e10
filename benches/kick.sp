startup alone: release of the kick once the reference is up
.param vdd=1.8 nref_v=0.574 pref_v=0.653 pcas_v=0.51 ncas_v=0.73 nbias_v=0.597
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

* KICKED LINES
* Every line the kick drives is held by a source, so its current is read
* there. nref has no series resistance because MFN would otherwise lift it
* and hold the sense device on early.
vnref nref 0 pwl(0 0 32u 0 33u {nref_v})
vpref pref 0 pwl(0 0 10u {pref_v})
vpcas pcas 0 pwl(0 0 10u {pcas_v})
vnbias nbias 0 pwl(0 0 10u {nbias_v})
vncas ncas 0 pwl(0 0 10u {ncas_v})

* PTAT CASCODE LINE
* pcas_t is left to the kick, as in the top level. A diode to avdd returns it
* near avdd - |Vt| when the kick lets go, and a pfet gate of the top level's
* size loads it with about 0.3 pF.
xpcas_t pcas_t pcas_t avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload_pcas_t avdd pcas_t avdd avdd sky130_fd_pr__pfet_01v8 w=6 l=7 ad=1.74 as=1.74 pd=12.58 ps=12.58

xdut avdd 0 pdi nref pref pcas pcas_t ncas nbias startup

.tran 5n 60u
.control
run
let run_end = time[length(time) - 1]
if run_end < 60u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 60u"
end
* MK1 and MK2 sink from their lines, and the followers source into theirs.
let kick = i(vnref) + i(vnbias) + i(vncas) - i(vpref) - i(vpcas)
meas tran kick_on avg kick from=31u to=32u
let kick_off = kick - 0.01 * kick_on
meas tran t_release when kick_off=0 td=32u fall=last
let release = (t_release - 32u) * 1e6
let kick_ua = kick_on * 1e6
echo "kick_ua = $&kick_ua"
echo "release_us = $&release"
.endc
.end
