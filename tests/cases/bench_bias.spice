* OUTPUT SETTINGS
* Currents in amperes. A case changes any of these by a later .param line.
.param current0=1.01u current1=0.98u current2=1.03u current3=0.96u
.param current4=1.02u current5=0.97u current6=1.05u
.param active_current=2.5u powerdown_current=12.5n
.param vsd0=0.31 vsd1=0.42 vsd2=0.53

* Wake: time from the pd fall into the 2% band, current after wake against
* before, and a late drift (fraction, ramped in from 100 us to 115 us).
.param settle0=1.5u settle1=1.5u settle2=1.5u settle3=1.5u settle4=1.5u settle5=1.5u
.param settle6=1.5u
.param after0=1 after1=1 after2=1 after3=1 after4=1 after5=1 after6=1
.param drift0=0 drift1=0 drift2=0 drift3=0 drift4=0 drift5=0 drift6=0

* Wake peaks in uA, each 0.5 us flat between ramps of 0.5 us: on one output
* from 85 us or from 117.5 us, or on every output from 70 us, in power-down.
* The flat top lets the load pair's tail settle, so the drain reads the peak.
.param overshoot0=0 overshoot1=0 overshoot2=0 overshoot3=0 overshoot4=0 overshoot5=0
.param overshoot6=0
.param late0=0 late1=0 late2=0 late3=0 late4=0 late5=0 late6=0
.param asleep=0

* Wake charge: avdd charge in coulombs, drawn over 1 us around 89 us or 91 us
.param wake_charge=0 late_charge=0

* Sink headroom: change at 0.575 V and at 0.25 V against 0.9 V output
.param mid0=0 mid1=0 mid2=0 mid3=0
.param low0=0 low1=0 low2=0 low3=0

* Source headroom: change at 0.725 V and at 1.45 V against 0 V output
.param middle4=0 middle5=0 middle6=0 high4=0 high5=0 high6=0

* Change over 1.62 V to 1.98 V avdd, as a fraction of the value at 1.8 V
.param supply0=0 supply1=0 supply2=0 supply3=0 supply4=0 supply5=0 supply6=0

* Dip while dvdd comes up late (fraction, from 105 us to 110 us)
.param dip0=0 dip1=0 dip2=0 dip3=0 dip4=0 dip5=0 dip6=0

* Test pin: gain of the copy, what stays on the selected pin, how far the
* next output moves while this one is selected, the leak with tpd high and
* isnk0 or iptat selected
.param gain0=1 gain1=1 gain2=1 gain3=1 gain4=1 gain5=1 gain6=1
.param residual0=0 residual1=0 residual2=0 residual3=0 residual4=0 residual5=0 residual6=0
.param moved0=0 moved1=0 moved2=0 moved3=0 moved4=0 moved5=0 moved6=0
.param swapped_select=0 test_pd_current=0 test_pd_ptat_current=0

* iptat against its temperature law: drift per kelvin from 27 C, and a
* further drift per kelvin below 27 C only
.param ptat_drift=0 ptat_cold=0

* Trim steps: the step into uneven_code1 (or 2) is uneven_step1 (or 2) units
.param uneven_code1=64 uneven_step1=1 uneven_code2=64 uneven_step2=1

* Trim writes: iptat follows a new code with the time constant trim_tau, and
* trim_kick weighs a faster path (trim_kick_tau) against it, so that a kick
* above 1 overshoots the new value
.param trim_tau=1n trim_kick=0 trim_kick_tau=1u

* Probed levels of the reference and the PTAT core's error amplifier. ea
* falls to 0.1 V above dead_above (C) and at the trim code dead_code.
.param nref_level=0.6 ea_level=0.6 dead_above=1000 dead_code=-1

* Leaf cells on their own supplies in the power-down bench
.param leak_beta_ref=1.1n leak_startup=2.2n leak_cascode_bias=3.3n
.param leak_source_bank=4.4n leak_test_mux=5.5n leak_power_down=6.6n
.param leak_ptat_core=7.7n leak_ptat_trim=8.8n

* WAKE FILTER
* gate is 1 in power-down and decays with a time constant that puts it at
* 0.02 exactly settle after pd falls.
.subckt bench_wake pd avss gate params: settle=1.5u
bnorm norm avss v = min(max((v(pd, avss) / dvdd - 0.4) / 0.2, 0), 1)
rfilter norm gate 1k
cfilter gate avss {settle / ln(50) / 1k}
.ends bench_wake

* PROBED DRAINS
* The operating bench reads d0, d1 and d2 inside xsrc.
.subckt bench_drains avdd
vd0 avdd d0 {vsd0}
vd1 avdd d1 {vsd1}
vd2 avdd d2 {vsd2}
.ends bench_drains

* PTAT CORE PROBE
.subckt bench_core avss code
bea ea avss v = (temper > {dead_above} || abs(v(code, avss) - 80 - {dead_code}) < 0.5) ? 0.1 : {ea_level}
.ends bench_core

.subckt housekeeping_bias avdd avss pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest

* SHARED CONTROLS
xgate0 pd avss gate0 bench_wake settle={settle0}
xgate1 pd avss gate1 bench_wake settle={settle1}
xgate2 pd avss gate2 bench_wake settle={settle2}
xgate3 pd avss gate3 bench_wake settle={settle3}
xgate4 pd avss gate4 bench_wake settle={settle4}
xgate5 pd avss gate5 bench_wake settle={settle5}
xgate6 pd avss gate6 bench_wake settle={settle6}
xgate_supply pd avss gate_supply bench_wake settle=1u
bpowered powered avss v = min(max((v(avdd, avss) - 1.0) / 0.6, 0), 1)
vdrift drift avss pwl(0 0 100u 0 115u 1)
vdip dip avss pwl(0 0 104u 0 105u 1 110u 1 111u 0)
vovershoot overshoot avss pwl(0 0 84.5u 0 85u 1 85.5u 1 86u 0)
vlate late avss pwl(0 0 117u 0 117.5u 1 118u 1 118.5u 0)
vasleep asleep avss pwl(0 0 69.5u 0 70u 1 70.5u 1 71u 0)
vcharge_in charge_in avss pwl(0 0 88.5u 0 89u 1 89.5u 0)
vcharge_out charge_out avss pwl(0 0 90.5u 0 91u 1 91.5u 0)

* hold rises to 1 during the first power-down and stays there
bhold avss hold i = 1u * v(gate_supply) * (1 - v(hold))
chold hold avss 1p
rhold hold avss 1e15

* SELECTS
* A select counts from 0.4 to 0.6 of dvdd, so slow glitches below that
* leave the outputs alone.
bselect0 select0 avss v = min(max((v(tsel0, avss) / dvdd - 0.4) / 0.2, 0), 1)
bselect1 select1 avss v = min(max((v(tsel1, avss) / dvdd - 0.4) / 0.2, 0), 1)
bselect2 select2 avss v = min(max((v(tsel2, avss) / dvdd - 0.4) / 0.2, 0), 1)
bselect3 select3 avss v = min(max((v(tsel3, avss) / dvdd - 0.4) / 0.2, 0), 1)
bselect4 select4 avss v = min(max((v(tsel4, avss) / dvdd - 0.4) / 0.2, 0), 1)
bselect5 select5 avss v = min(max((v(tsel5, avss) / dvdd - 0.4) / 0.2, 0), 1)
bselect6 select6 avss v = min(max((v(tsel6, avss) / dvdd - 0.4) / 0.2, 0), 1)
btest_pd test_pd avss v = min(max((v(tpd, avss) / dvdd - 0.4) / 0.2, 0), 1)
broute0 route0 avss v = v(select0)
broute1 route1 avss v = v(select1) * (1 - {swapped_select}) + v(select2) * {swapped_select}
broute2 route2 avss v = v(select2) * (1 - {swapped_select}) + v(select1) * {swapped_select}
broute3 route3 avss v = v(select3)
broute4 route4 avss v = v(select4)
broute5 route5 avss v = v(select5)
broute6 route6 avss v = v(select6)

* TRIM CODE
* iptat scales as (80 + code) / 112, as the trim cell's 80 base units and
* its binary units do, so the mid code gives current6. A bit counts from 0.1
* to 0.2 of dvdd, so a late dvdd has set the code before its dip window.
bcode code avss v = 80 + min(max((v(ptrim0, avss) / dvdd - 0.1) / 0.1, 0), 1)
+ + 2 * min(max((v(ptrim1, avss) / dvdd - 0.1) / 0.1, 0), 1)
+ + 4 * min(max((v(ptrim2, avss) / dvdd - 0.1) / 0.1, 0), 1)
+ + 8 * min(max((v(ptrim3, avss) / dvdd - 0.1) / 0.1, 0), 1)
+ + 16 * min(max((v(ptrim4, avss) / dvdd - 0.1) / 0.1, 0), 1)
+ + 32 * min(max((v(ptrim5, avss) / dvdd - 0.1) / 0.1, 0), 1)

* An uneven step moves its own code and every code above it.
bunits units_set avss v = v(code) + ({uneven_step1} - 1) * u(v(code) - 79.5 - {uneven_code1})
+ + ({uneven_step2} - 1) * u(v(code) - 79.5 - {uneven_code2})

* TRIM RESPONSE
* Both paths are plain RC lags, so the operating point sees units_set.
rslow units_set units_slow 1k
cslow units_slow avss {trim_tau / 1k}
rfast units_set units_fast 1k
cfast units_fast avss {trim_kick_tau / 1k}
bresponse units avss v = v(units_slow) + {trim_kick} * (v(units_fast) - v(units_slow))

* PTAT LAW
* law is 1 at 27 C and follows T / R(T). R(T) is a kit resistor of the core's
* segment size on 1 uA, so that the bench's own typed resistor law is checked
* against the kit. Its drop at 27 C is 20.867146 mV.
isegment avss segment 1u
xsegment segment avss avss sky130_fd_pr__res_high_po_0p69 l=43.19
blaw law avss v = (temper + 273.15) / 300.15 * 20.867146e-3 / v(segment, avss)
+ * (1 + {ptat_drift} * (temper - 27) + {ptat_cold} * max(27 - temper, 0))

* PROBED NODES
vnref nref avss {nref_level}
xptat avss code bench_core

* OUTPUT LEVELS
* Each level node holds its output current in uA.
blevel0 level0 avss v = {current0 * 1e6} * (1 - v(gate0)) * (1 + ({after0} - 1) * v(hold))
+ * (1 + {drift0} * v(drift)) * (1 - {dip0} * v(dip)) * v(powered)
+ * (1 + {supply0} * (v(avdd, avss) - 1.8) / 0.36)
+ * (1 + pwl(min(max(v(isnk0, avss), 0.25), 0.9), 0.25, {low0}, 0.575, {mid0}, 0.9, 0))
+ + {overshoot0} * v(overshoot) + {late0} * v(late) + {asleep} * v(asleep)
blevel1 level1 avss v = {current1 * 1e6} * (1 - v(gate1)) * (1 + ({after1} - 1) * v(hold))
+ * (1 + {drift1} * v(drift)) * (1 - {dip1} * v(dip)) * v(powered)
+ * (1 + {supply1} * (v(avdd, avss) - 1.8) / 0.36)
+ * (1 + pwl(min(max(v(isnk1, avss), 0.25), 0.9), 0.25, {low1}, 0.575, {mid1}, 0.9, 0))
+ + {overshoot1} * v(overshoot) + {late1} * v(late) + {asleep} * v(asleep)
blevel2 level2 avss v = {current2 * 1e6} * (1 - v(gate2)) * (1 + ({after2} - 1) * v(hold))
+ * (1 + {drift2} * v(drift)) * (1 - {dip2} * v(dip)) * v(powered)
+ * (1 + {supply2} * (v(avdd, avss) - 1.8) / 0.36)
+ * (1 + pwl(min(max(v(isnk2, avss), 0.25), 0.9), 0.25, {low2}, 0.575, {mid2}, 0.9, 0))
+ + {overshoot2} * v(overshoot) + {late2} * v(late) + {asleep} * v(asleep)
blevel3 level3 avss v = {current3 * 1e6} * (1 - v(gate3)) * (1 + ({after3} - 1) * v(hold))
+ * (1 + {drift3} * v(drift)) * (1 - {dip3} * v(dip)) * v(powered)
+ * (1 + {supply3} * (v(avdd, avss) - 1.8) / 0.36)
+ * (1 + pwl(min(max(v(isnk3, avss), 0.25), 0.9), 0.25, {low3}, 0.575, {mid3}, 0.9, 0))
+ + {overshoot3} * v(overshoot) + {late3} * v(late) + {asleep} * v(asleep)
blevel4 level4 avss v = {current4 * 1e6} * (1 - v(gate4)) * (1 + ({after4} - 1) * v(hold))
+ * (1 + {drift4} * v(drift)) * (1 - {dip4} * v(dip)) * v(powered)
+ * (1 + {supply4} * (v(avdd, avss) - 1.8) / 0.36)
+ * (1 + pwl(min(max(v(isrc0, avss), 0), 1.45), 0, 0, 0.725, {middle4}, 1.45, {high4}))
+ + {overshoot4} * v(overshoot) + {late4} * v(late) + {asleep} * v(asleep)
blevel5 level5 avss v = {current5 * 1e6} * (1 - v(gate5)) * (1 + ({after5} - 1) * v(hold))
+ * (1 + {drift5} * v(drift)) * (1 - {dip5} * v(dip)) * v(powered)
+ * (1 + {supply5} * (v(avdd, avss) - 1.8) / 0.36)
+ * (1 + pwl(min(max(v(isrc1, avss), 0), 1.45), 0, 0, 0.725, {middle5}, 1.45, {high5}))
+ + {overshoot5} * v(overshoot) + {late5} * v(late) + {asleep} * v(asleep)
blevel6 level6 avss v = {current6 * 1e6} * (1 - v(gate6)) * (1 + ({after6} - 1) * v(hold))
+ * (1 + {drift6} * v(drift)) * (1 - {dip6} * v(dip)) * v(powered) * v(units) / 112 * v(law)
+ * (1 + {supply6} * (v(avdd, avss) - 1.8) / 0.36)
+ * (1 + pwl(min(max(v(iptat, avss), 0), 1.45), 0, 0, 0.725, {middle6}, 1.45, {high6}))
+ + {overshoot6} * v(overshoot) + {late6} * v(late) + {asleep} * v(asleep)

* OUTPUT PINS
* A selected output leaves its pin for the test pin, and may move the next one.
bsink0 isnk0 avss i = 1e-6 * v(level0) * (1 - v(route0) * (1 - {residual0})) * (1 + {moved6} * v(route6))
bsink1 isnk1 avss i = 1e-6 * v(level1) * (1 - v(route1) * (1 - {residual1})) * (1 + {moved0} * v(route0))
bsink2 isnk2 avss i = 1e-6 * v(level2) * (1 - v(route2) * (1 - {residual2})) * (1 + {moved1} * v(route1))
bsink3 isnk3 avss i = 1e-6 * v(level3) * (1 - v(route3) * (1 - {residual3})) * (1 + {moved2} * v(route2))
bsource0 avdd isrc0 i = 1e-6 * v(level4) * (1 - v(route4) * (1 - {residual4})) * (1 + {moved3} * v(route3))
bsource1 avdd isrc1 i = 1e-6 * v(level5) * (1 - v(route5) * (1 - {residual5})) * (1 + {moved4} * v(route4))
bptat avdd iptat i = 1e-6 * v(level6) * (1 - v(route6) * (1 - {residual6})) * (1 + {moved5} * v(route5))

* TEST PIN
* Sinks pull from atest, sources push into it.
btest atest avss i = 1e-6 * (1 - v(test_pd)) * ({gain0} * v(level0) * v(route0)
+ + {gain1} * v(level1) * v(route1) + {gain2} * v(level2) * v(route2)
+ + {gain3} * v(level3) * v(route3) - {gain4} * v(level4) * v(route4)
+ - {gain5} * v(level5) * v(route5) - {gain6} * v(level6) * v(route6))
+ + v(test_pd) * ({test_pd_current} * v(select0) + {test_pd_ptat_current} * v(select6))

* SUPPLY
bsupply avdd avss i = {active_current} * (1 - v(gate_supply)) + {powerdown_current} * v(gate_supply)
bcharge avdd avss i = ({wake_charge} * v(charge_in) + {late_charge} * v(charge_out)) / 0.5u
xsrc avdd bench_drains
.ends housekeeping_bias

* LEAF CELLS
* The power-down bench also places each cell alone on its own supply.
.subckt beta_ref avdd avss nref ngate pref ncas pcas
bleak avdd avss i = {leak_beta_ref}
.ends beta_ref

.subckt startup avdd avss pdi nref pref pcas pcas_t ncas nbias
bleak avdd avss i = {leak_startup}
.ends startup

.subckt cascode_bias avdd avss nref pref ncas pcas
bleak avdd avss i = {leak_cascode_bias}
.ends cascode_bias

.subckt source_bank avdd pref pcas isrc0 isrc1 nbias
bleak0 avdd isrc0 i = {leak_source_bank / 2}
bleak1 avdd isrc1 i = {leak_source_bank / 2}
.ends source_bank

.subckt test_mux avdd avss tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ snk0 snk1 snk2 snk3 src0 src1 ptat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest
bleak avdd avss i = {leak_test_mux}
.ends test_mux

.subckt power_down avdd avss pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t
bleak avdd avss i = {leak_power_down}
.ends power_down

.subckt ptat_core avdd avss pdi nref ncas pref pptat pcas_t ota
bleak avdd avss i = {leak_ptat_core}
.ends ptat_core

.subckt ptat_trim avdd avss pptat pcas_t ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 iptat
bleak0 avdd iptat i = {leak_ptat_trim / 2}
bleak1 avdd avss i = {leak_ptat_trim / 2}
.ends ptat_trim
