housekeeping bias: start-up with dvdd rising after avdd
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/build/rtl/test_sequencer_routed.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
* avdd is up at 10 us, the digital supply only from 100 us to 110 us.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 pwl(0 0 100u 0 110u {dvdd})

* CONTROLS
* test_en and strobe are held low where they enter the chip, and the routed
* sequencer drives tsel and tpd from dvdd. The trim code's buffers are on
* dvdd too, so iptat runs at code 0 until dvdd is up, and its dip is taken
* against that current.
vlow low 0 0
xdpd low pd dvdd drive
rtest_en low test_en 1k
rstrobe low strobe 1k
xsequencer done strobe test_en tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 0 dvdd
+ test_sequencer
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* LOADS
vdrain0 drain0 0 1.8
vdrain1 drain1 0 1.8
vdrain2 drain2 0 1.8
vdrain3 drain3 0 1.8
vdrainp0 drainp0 0 0
vdrainp1 drainp1 0 0
vdrainp2 drainp2 0 0
vgaten gaten 0 0.95
vgatep gatep 0 0
vtester tester 0 0.6
rtester tester atest 1k

xbias avdd pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 drain0 drain1 drain2 drain3
+ drainp0 drainp1 drainp2 gaten gatep atest loaded_bias

.tran 20n 200u

.control
run
* A window past the end of the run would average to zero, so stop here.
let run_end = time[length(time) - 1]
if run_end < 200u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 200u"
end
let out0 = -i(vdrain0)
let out1 = -i(vdrain1)
let out2 = -i(vdrain2)
let out3 = -i(vdrain3)
let out4 = i(vdrainp0)
let out5 = i(vdrainp1)
let out6 = i(vdrainp2)
let k = 0
while k < 7
  meas tran before avg out{$&k} from=80u to=100u
  meas tran lowest min out{$&k} from=100u to=200u
  meas tran after avg out{$&k} from=180u to=200u
  let dip = (before - lowest) / before * 100
  let final = after * 1e6
  echo "i_out_ua = $&final"
  echo "dip_pct = $&dip"
  let k = k + 1
end
meas tran tpd_high max v(tpd) from=0 to=200u
meas tran tsel_high max v(tsel0) from=0 to=200u
.endc
.end
