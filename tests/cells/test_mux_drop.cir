* test_mux check: drop across the on gates at 1 uA

.include corner.spice
.include test_mux.spice

.param v_sink=0.25 v_source=0
.param window=2u edge=10n

vavdd avdd 0 {vdd}

* SELECT SEQUENCE
* All tsel low for the first window, then each output in turn, one window each.
vtsel0 tsel0_drive 0 pwl(0 0 {1*window} 0 {1*window+edge} {vdig} {2*window} {vdig} {2*window+edge} 0)
vtsel1 tsel1_drive 0 pwl(0 0 {2*window} 0 {2*window+edge} {vdig} {3*window} {vdig} {3*window+edge} 0)
vtsel2 tsel2_drive 0 pwl(0 0 {3*window} 0 {3*window+edge} {vdig} {4*window} {vdig} {4*window+edge} 0)
vtsel3 tsel3_drive 0 pwl(0 0 {4*window} 0 {4*window+edge} {vdig} {5*window} {vdig} {5*window+edge} 0)
vtsel4 tsel4_drive 0 pwl(0 0 {5*window} 0 {5*window+edge} {vdig} {6*window} {vdig} {6*window+edge} 0)
vtsel5 tsel5_drive 0 pwl(0 0 {6*window} 0 {6*window+edge} {vdig} {7*window} {vdig} {7*window+edge} 0)
vtsel6 tsel6_drive 0 pwl(0 0 {7*window} 0 {7*window+edge} {vdig} {8*window} {vdig} {8*window+edge} 0)
rtsel0 tsel0_drive tsel0 1k
rtsel1 tsel1_drive tsel1 1k
rtsel2 tsel2_drive tsel2 1k
rtsel3 tsel3_drive tsel3 1k
rtsel4 tsel4_drive tsel4 1k
rtsel5 tsel5_drive tsel5 1k
rtsel6 tsel6_drive tsel6 1k

* OUTPUTS
* Each internal node carries an ideal 1 uA, and its pin and atest are held
* at the same voltage, so whichever gate is on carries the whole current.
isnk0 snk0 0 1u
isnk1 snk1 0 1u
isnk2 snk2 0 1u
isnk3 snk3 0 1u
isrc0 avdd src0 1u
isrc1 avdd src1 1u
iptat avdd ptat 1u
cnode0 snk0 0 100f
cnode1 snk1 0 100f
cnode2 snk2 0 100f
cnode3 snk3 0 100f
cnode4 src0 0 100f
cnode5 src1 0 100f
cnode6 ptat 0 100f

vpin0 isnk0 0 {v_sink}
vpin1 isnk1 0 {v_sink}
vpin2 isnk2 0 {v_sink}
vpin3 isnk3 0 {v_sink}
vpin4 isrc0 0 {v_source}
vpin5 isrc1 0 {v_source}
vpin6 iptat 0 {v_source}
vatest atest 0 pwl(0 {v_sink} {5*window+edge} {v_sink} {5*window+2*edge} {v_source})

xdut avdd 0 tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 snk0 snk1 snk2 snk3 src0 src1 ptat
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest test_mux

.option reltol=1e-4 method=gear
.save v(snk0) v(snk1) v(snk2) v(snk3) v(src0) v(src1) v(ptat) v(atest)
+ v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isrc0) v(isrc1) v(iptat) i(vatest)

.control
set sink_levels = ( 0.25 0.4 0.6 0.75 0.9 )
set source_levels = ( 0 0.4 0.8 1.1 1.27 )
let worst_pin = 0
let worst_test = 0
let step = 0
foreach v_sink $sink_levels
  let step = step + 1
  set v_source = $source_levels[$&step]
  alterparam v_sink = $v_sink
  alterparam v_source = $v_source
  reset
  tran 2n 16u

  * pin gates, all tsel low
  meas tran pin0 find v(isnk0) at=1.9u
  meas tran node0 find v(snk0) at=1.9u
  meas tran pin1 find v(isnk1) at=1.9u
  meas tran node1 find v(snk1) at=1.9u
  meas tran pin2 find v(isnk2) at=1.9u
  meas tran node2 find v(snk2) at=1.9u
  meas tran pin3 find v(isnk3) at=1.9u
  meas tran node3 find v(snk3) at=1.9u
  meas tran pin4 find v(isrc0) at=1.9u
  meas tran node4 find v(src0) at=1.9u
  meas tran pin5 find v(isrc1) at=1.9u
  meas tran node5 find v(src1) at=1.9u
  meas tran pin6 find v(iptat) at=1.9u
  meas tran node6 find v(ptat) at=1.9u

  * atest gates, one output selected per window
  meas tran atest0 find v(atest) at=3.9u
  meas tran selected0 find v(snk0) at=3.9u
  meas tran atest1 find v(atest) at=5.9u
  meas tran selected1 find v(snk1) at=5.9u
  meas tran atest2 find v(atest) at=7.9u
  meas tran selected2 find v(snk2) at=7.9u
  meas tran atest3 find v(atest) at=9.9u
  meas tran selected3 find v(snk3) at=9.9u
  meas tran atest4 find v(atest) at=11.9u
  meas tran selected4 find v(src0) at=11.9u
  meas tran atest5 find v(atest) at=13.9u
  meas tran selected5 find v(src1) at=13.9u
  meas tran atest6 find v(atest) at=15.9u
  meas tran selected6 find v(ptat) at=15.9u

  * selected output must reach atest, not its pin
  meas tran atest_sink0 find i(vatest) at=3.9u
  meas tran atest_source0 find i(vatest) at=11.9u
  meas tran atest_ptat find i(vatest) at=15.9u

  * current flows from pin or atest into a sink node, and out of a source node
  let sink_pin_mv = 1e3*max(max(pin0 - node0, pin1 - node1), max(pin2 - node2, pin3 - node3))
  let sink_test_mv = 1e3*max(max(atest0 - selected0, atest1 - selected1), max(atest2 - selected2, atest3 - selected3))
  let source_pin_mv = 1e3*max(max(node4 - pin4, node5 - pin5), node6 - pin6)
  let source_test_mv = 1e3*max(max(selected4 - atest4, selected5 - atest5), selected6 - atest6)
  let atest_ua_sink0 = -atest_sink0*1e6
  let atest_ua_source0 = atest_source0*1e6
  let atest_ua_ptat = atest_ptat*1e6
  echo "sink_pin_drop_mv_at_$v_sink = $&sink_pin_mv"
  echo "sink_test_drop_mv_at_$v_sink = $&sink_test_mv"
  echo "source_pin_drop_mv_at_$v_source = $&source_pin_mv"
  echo "source_test_drop_mv_at_$v_source = $&source_test_mv"
  echo "atest_current_ua_sink0_at_$v_sink = $&atest_ua_sink0"
  echo "atest_current_ua_source0_at_$v_source = $&atest_ua_source0"
  echo "atest_current_ua_ptat_at_$v_source = $&atest_ua_ptat"
  let worst_pin = max(worst_pin, max(sink_pin_mv, source_pin_mv))
  let worst_test = max(worst_test, max(sink_test_mv, source_test_mv))
end
echo "worst_pin_drop_mv = $&worst_pin"
echo "worst_test_drop_mv = $&worst_test"
.endc

.end
