* power_down cell check: logic levels, supply current, clamp pull-in

.include corner.spice
.include power_down.spice

.param t_pd=5u t_both=15u t_tpd=25u t_off=35u edge=10n
.param feed_on=1u feed_pd=0

* SUPPLIES
* avdd is the cell's own pin, bench carries the line models
vavdd avdd 0 {vdd}
vbench bench 0 {vdd}

* INPUTS AT DVDD LEVELS THROUGH 1 KOHM
vpd pd_drive 0 pwl(0 0 {t_pd} 0 {t_pd+edge} {vdig} {t_tpd} {vdig} {t_tpd+edge} 0)
vtpd tpd_drive 0 pwl(0 0 {t_both} 0 {t_both+edge} {vdig} {t_off} {vdig} {t_off+edge} 0)
rpd pd_drive pd 1k
rtpd tpd_drive tpd 1k

xdut avdd 0 pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t power_down

* GATE-LINE MODELS
* Each line is 3 pF on a diode fed with 1 uA from the bench supply. The feed
* stops in power-down (feed_pd=0), as the whole generator does, so that the
* supply current is the cell's own; feed_pd=1u keeps it pushing against the clamp.

cnref nref 0 3p
cncas ncas 0 3p
cnbias nbias 0 3p
cpref pref bench 3p
cpcas pcas bench 3p
cpptat pptat bench 3p
cpcas_t pcas_t bench 3p

inref bench nref pwl(0 {feed_on} {t_pd} {feed_on} {t_pd+edge} {feed_pd} {t_off} {feed_pd} {t_off+edge} {feed_on})
incas bench ncas pwl(0 {feed_on} {t_pd} {feed_on} {t_pd+edge} {feed_pd} {t_off} {feed_pd} {t_off+edge} {feed_on})
inbias bench nbias pwl(0 {feed_on} {t_pd} {feed_on} {t_pd+edge} {feed_pd} {t_off} {feed_pd} {t_off+edge} {feed_on})
ipref pref 0 pwl(0 {feed_on} {t_pd} {feed_on} {t_pd+edge} {feed_pd} {t_off} {feed_pd} {t_off+edge} {feed_on})
ipcas pcas 0 pwl(0 {feed_on} {t_pd} {feed_on} {t_pd+edge} {feed_pd} {t_off} {feed_pd} {t_off+edge} {feed_on})
ipptat pptat 0 pwl(0 {feed_on} {t_pd} {feed_on} {t_pd+edge} {feed_pd} {t_off} {feed_pd} {t_off+edge} {feed_on})
ipcas_t pcas_t 0 pwl(0 {feed_on} {t_pd} {feed_on} {t_pd+edge} {feed_pd} {t_off} {feed_pd} {t_off+edge} {feed_on})

xdnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
rncas ncas ncasm 400k
xdncas ncasm ncasm 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdpref pref pref bench bench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rpcas pcasm pcas 400k
xdpcas pcasm pcasm bench bench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xdpptat pptat pptat bench bench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
rpcas_t pcas_tm pcas_t 400k
xdpcas_t pcas_tm pcas_tm bench bench sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
.save @m.xdut.xmclamp_nref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmclamp_ncas.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmclamp_nbias.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmclamp_pref.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmclamp_pcas.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmclamp_pptat.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmclamp_pcas_t.msky130_fd_pr__pfet_01v8[id]
.save v(avdd) v(pd) v(tpd) v(pdi) v(pdib) v(nref) v(ncas) v(nbias) v(pref) v(pcas) v(pptat) v(pcas_t)
+ i(vavdd)

.control
tran 2n 40u

* LOGIC LEVELS
let state_time = vector(5)
let state_time[0] = 4.9u
let state_time[1] = 14.9u
let state_time[2] = 24.9u
let state_time[3] = 34.9u
let state_time[4] = 39.9u
set state_names = ( pd0_tpd0 pd1_tpd0 pd1_tpd1 pd0_tpd1 pd0_tpd0_again )
let index = 0
foreach state $state_names
  let at_time = state_time[index]
  meas tran pdi_level find v(pdi) at=$&at_time
  meas tran pdib_level find v(pdib) at=$&at_time
  echo "pdi_v_$state = $&pdi_level"
  echo "pdib_v_$state = $&pdib_level"
  let index = index + 1
end

* PROPAGATION
meas tran vhigh find v(avdd) at=1u
let half = vhigh/2
meas tran t_assert when v(pdi)=$&half rise=1 from=5u
meas tran t_release when v(pdi)=$&half fall=1 from=35u
let assert_ns = (t_assert - 5u - 5n)*1e9
let release_ns = (t_release - 35u - 5n)*1e9
echo "pdi_assert_delay_ns = $&assert_ns"
echo "pdi_release_delay_ns = $&release_ns"

* SUPPLY CURRENT
meas tran idd_active avg i(vavdd) from=3u to=4.9u
meas tran idd_pd avg i(vavdd) from=12u to=14.9u
meas tran idd_both avg i(vavdd) from=22u to=24.9u
meas tran idd_tpd avg i(vavdd) from=32u to=34.9u
let active_na = -idd_active*1e9
let pd_na = -idd_pd*1e9
let both_na = -idd_both*1e9
let tpd_na = -idd_tpd*1e9
echo "idd_active_na = $&active_na"
echo "idd_pd_na = $&pd_na"
echo "idd_pd_tpd_na = $&both_na"
echo "idd_tpd_na = $&tpd_na"

* CLAMP LEAKAGE WHEN OFF
meas tran leak_nref avg @m.xdut.xmclamp_nref.msky130_fd_pr__nfet_01v8[id] from=3u to=4.9u
meas tran leak_ncas avg @m.xdut.xmclamp_ncas.msky130_fd_pr__nfet_01v8[id] from=3u to=4.9u
meas tran leak_nbias avg @m.xdut.xmclamp_nbias.msky130_fd_pr__nfet_01v8[id] from=3u to=4.9u
meas tran leak_pref avg @m.xdut.xmclamp_pref.msky130_fd_pr__pfet_01v8[id] from=3u to=4.9u
meas tran leak_pcas avg @m.xdut.xmclamp_pcas.msky130_fd_pr__pfet_01v8[id] from=3u to=4.9u
meas tran leak_pptat avg @m.xdut.xmclamp_pptat.msky130_fd_pr__pfet_01v8[id] from=3u to=4.9u
meas tran leak_pcas_t avg @m.xdut.xmclamp_pcas_t.msky130_fd_pr__pfet_01v8[id] from=3u to=4.9u
foreach line nref ncas nbias pref pcas pptat pcas_t
  let leak_pa = abs(leak_$line)*1e12
  echo "clamp_leak_pa_$line = $&leak_pa"
end

* CLAMP PULL-IN, LINE STILL FED
alterparam feed_pd=1u
reset
tran 1n 14u
let t_edge = 5u + 5n
meas tran vrail find v(avdd) at=1u
let vtop = vrail - 0.01
meas tran t_nref when v(nref)=0.01 fall=1 from=5u
meas tran t_ncas when v(ncas)=0.01 fall=1 from=5u
meas tran t_nbias when v(nbias)=0.01 fall=1 from=5u
meas tran t_pref when v(pref)=$&vtop rise=1 from=5u
meas tran t_pcas when v(pcas)=$&vtop rise=1 from=5u
meas tran t_pptat when v(pptat)=$&vtop rise=1 from=5u
meas tran t_pcas_t when v(pcas_t)=$&vtop rise=1 from=5u
meas tran v_nref find v(nref) at=13.9u
meas tran v_ncas find v(ncas) at=13.9u
meas tran v_nbias find v(nbias) at=13.9u
meas tran v_pref find v(pref) at=13.9u
meas tran v_pcas find v(pcas) at=13.9u
meas tran v_pptat find v(pptat) at=13.9u
meas tran v_pcas_t find v(pcas_t) at=13.9u
meas tran start_nref find v(nref) at=4.9u
meas tran start_ncas find v(ncas) at=4.9u
meas tran start_pref find v(pref) at=4.9u
meas tran start_pcas find v(pcas) at=4.9u
meas tran start_pptat find v(pptat) at=4.9u
meas tran start_pcas_t find v(pcas_t) at=4.9u
foreach line nref ncas nbias pref pcas pptat pcas_t
  let settle_ns = (t_$line - t_edge)*1e9
  echo "clamp_settle_ns_$line = $&settle_ns"
end
foreach line nref ncas nbias
  let offset_mv = v_$line*1e3
  echo "clamp_offset_mv_$line = $&offset_mv"
end
foreach line pref pcas pptat pcas_t
  let offset_mv = (vrail - v_$line)*1e3
  echo "clamp_offset_mv_$line = $&offset_mv"
end
foreach line nref ncas pref pcas pptat pcas_t
  let start_v = start_$line
  echo "line_start_v_$line = $&start_v"
end
.endc

.end
