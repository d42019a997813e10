housekeeping bias: test-pin current against each selected output
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/benches/include/sequencer.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 pwl(0 0 10u {dvdd})

* TESTER
* test_en rises at 50 us, and a strobe every 20 us from 60 us steps the
* sequencer: strobes 1 to 7 select isnk0..isnk3, isrc0, isrc1, iptat, strobes
* 8 and 9 are the power-down steps (tpd high, with isnk0 and then iptat
* selected), strobe 10 raises done.
vtest_en test_en_source 0 pwl(0 0 50u 0 50.005u {dvdd})
rtest_en test_en_source test_en 1k
vstrobe strobe_source 0 pulse(0 {dvdd} 60u 5n 5n 2u 20u 10)
rstrobe strobe_source strobe 1k
xsequencer dvdd 0 strobe test_en tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tpd done
+ sequencer_dut
vlow low 0 0
xdpd low pd dvdd drive
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* LOADS AND TEST PIN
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

.tran 20n 260u 0 200n

.control
run
* A window past the end of the run would average to zero, so stop here.
let run_end = time[length(time) - 1]
if run_end < 260u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 260u"
end
let out0 = -i(vdrain0)
let out1 = -i(vdrain1)
let out2 = -i(vdrain2)
let out3 = -i(vdrain3)
let out4 = i(vdrainp0)
let out5 = i(vdrainp1)
let out6 = i(vdrainp2)
let pin = abs(i(vtester))

* reference currents before test_en
let k = 0
while k < 7
  meas tran ref{$&k} avg out{$&k} from=40u to=50u
  let k = k + 1
end

* steps 1 to 7
* The error of a step is the worst of three: the test pin against the
* selected output's own current, that output's pin not falling to zero, and
* any other output moving. So a select wired to the wrong output fails.
let k = 0
while k < 7
  let from = 75u + 20u * k
  let to = 80u + 20u * k
  meas tran tested avg pin from=$&from to=$&to
  let selected = ref{$&k}
  let error = abs(tested / selected - 1)
  let j = 0
  while j < 7
    meas tran level avg out{$&j} from=$&from to=$&to
    if j = k
      let miss = abs(level / ref{$&j})
    else
      let miss = abs(level / ref{$&j} - 1)
    end
    if miss > error
      let error = miss
    end
    let j = j + 1
  end
  let error = error * 100
  echo "err_pct = $&error"
  let k = k + 1
end

* power-down steps
meas tran atest_pd avg pin from=215u to=220u
let atest_pd_na = atest_pd * 1e9
echo "atest_pd_na = $&atest_pd_na"
meas tran atest_pd_ptat avg pin from=235u to=240u
let atest_pd_ptat_na = atest_pd_ptat * 1e9
echo "atest_pd_ptat_na = $&atest_pd_ptat_na"
meas tran done_level avg v(done) from=255u to=260u
echo "done_v = $&done_level"
.endc
.end
