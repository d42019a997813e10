* test_mux check: leakage of the off gates into atest

.include corner.spice
.include test_mux.spice

.param select_sink=1 select_ptat=0 v_sinks=0.25 v_sources=0 v_pin=0.25 v_atest=0.6
.param select_source={1 - select_sink - select_ptat}

vavdd avdd 0 {vdd}

* SELECT
* sink 0, source 0 or iptat is selected, all other tsel stay low
vtsel0 tsel0_drive 0 pwl(0 0 100n 0 110n {vdig*select_sink})
vtsel4 tsel4_drive 0 pwl(0 0 100n 0 110n {vdig*select_source})
vtsel6 tsel6_drive 0 pwl(0 0 100n 0 110n {vdig*select_ptat})
vtsel1 tsel1_drive 0 0
vtsel2 tsel2_drive 0 0
vtsel3 tsel3_drive 0 0
vtsel5 tsel5_drive 0 0
rtsel0 tsel0_drive tsel0 1k
rtsel1 tsel1_drive tsel1 1k
rtsel2 tsel2_drive tsel2 1k
rtsel3 tsel3_drive tsel3 1k
rtsel4 tsel4_drive tsel4 1k
rtsel5 tsel5_drive tsel5 1k
rtsel6 tsel6_drive tsel6 1k

* OUTPUT NODES AND PINS
* The selected node sits at the atest voltage, so its on gate carries no
* current and atest reads only the six off gates and the junctions.
vnode0 snk0 0 {select_sink*v_atest + (1-select_sink)*v_sinks}
vnode1 snk1 0 {v_sinks}
vnode2 snk2 0 {v_sinks}
vnode3 snk3 0 {v_sinks}
vnode4 src0 0 {select_source*v_atest + (1-select_source)*v_sources}
vnode5 src1 0 {v_sources}
vnode6 ptat 0 {select_ptat*v_atest + (1-select_ptat)*v_sources}
vpin0 isnk0 0 {select_sink*v_pin + (1-select_sink)*v_sinks}
vpin1 isnk1 0 {v_sinks}
vpin2 isnk2 0 {v_sinks}
vpin3 isnk3 0 {v_sinks}
vpin4 isrc0 0 {select_source*v_pin + (1-select_source)*v_sources}
vpin5 isrc1 0 {v_sources}
vpin6 iptat 0 {select_ptat*v_pin + (1-select_ptat)*v_sources}
vatest atest 0 {v_atest}

xdut avdd 0 tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 snk0 snk1 snk2 snk3 src0 src1 ptat
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest test_mux

.option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear
.save i(vatest) i(vpin0) i(vpin4) i(vpin6) i(vavdd)

.control
* CASES
* sink 0, source 0 or iptat selected, every other output at the low or the
* high end of its range
set case_names = ( sink0_low sink0_high source0_low source0_high ptat_low ptat_high )
let case_select = 0*vector(6)
let case_select[0] = 1
let case_select[1] = 1
let case_ptat = 0*vector(6)
let case_ptat[4] = 1
let case_ptat[5] = 1
let case_sinks = 0*vector(6)
let case_sources = 0*vector(6)
let case_pin = 0*vector(6)
let case_sinks[0] = 0.25
let case_sinks[1] = 0.9
let case_sinks[2] = 0.25
let case_sinks[3] = 0.9
let case_sinks[4] = 0.25
let case_sinks[5] = 0.9
let case_sources[1] = 1.63
let case_sources[3] = 1.63
let case_sources[5] = 1.63
let case_pin[0] = 0.25
let case_pin[1] = 0.9
let case_pin[3] = 1.63
let case_pin[5] = 1.63
let index = 0
foreach name $case_names
  let select_now = case_select[index]
  let ptat_now = case_ptat[index]
  let sinks_now = case_sinks[index]
  let sources_now = case_sources[index]
  let pin_now = case_pin[index]
  alterparam select_sink = $&select_now
  alterparam select_ptat = $&ptat_now
  alterparam v_sinks = $&sinks_now
  alterparam v_sources = $&sources_now
  alterparam v_pin = $&pin_now
  reset
  tran 2n 5u
  meas tran atest_avg avg i(vatest) from=4u to=5u
  meas tran pin_sink_avg avg i(vpin0) from=4u to=5u
  meas tran pin_source_avg avg i(vpin4) from=4u to=5u
  meas tran pin_ptat_avg avg i(vpin6) from=4u to=5u
  meas tran avdd_avg avg i(vavdd) from=4u to=5u
  let atest_na = -atest_avg*1e9
  let source_now = 1 - select_now - ptat_now
  let pin_na = -(select_now*pin_sink_avg + source_now*pin_source_avg + ptat_now*pin_ptat_avg)*1e9
  let avdd_na = -avdd_avg*1e9
  echo "atest_leak_na_$name = $&atest_na"
  echo "selected_pin_leak_na_$name = $&pin_na"
  echo "avdd_current_na_$name = $&avdd_na"
  let index = index + 1
end
.endc

.end
