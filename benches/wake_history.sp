housekeeping bias: wake-up after a supply ramp in power-down, and after an aborted wake
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 pwl(0 0 10u {dvdd})

* CONTROLS
* pd is held high through the supply ramp and falls at 30 us, the first wake
* of the part. It rises again at 50 us, falls at 60 us, rises 1 us into that
* wake and falls for good at 62 us.
vlow low 0 0
vpd pd_pattern 0 pwl(0 0 10u {dvdd} 30u {dvdd} 30.002u 0 50u 0 50.002u {dvdd} 60u {dvdd} 60.002u 0
+ 61u 0 61.002u {dvdd} 62u {dvdd} 62.002u 0)
xdpd pd_pattern pd dvdd drive
xdtpd low tpd dvdd drive
xdsel0 low tsel0 dvdd drive
xdsel1 low tsel1 dvdd drive
xdsel2 low tsel2 dvdd drive
xdsel3 low tsel3 dvdd drive
xdsel4 low tsel4 dvdd drive
xdsel5 low tsel5 dvdd drive
xdsel6 low tsel6 dvdd drive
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

.tran 5n 85u 0 50n

.control
run
let run_end = time[length(time) - 1]
if run_end < 85u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 85u"
  quit 1
end
let half = dvdd[length(dvdd) - 1] / 2
let t_first = -1
let t_last = -1
meas tran t_first when v(pd)=half fall=1
meas tran t_last when v(pd)=half fall=last
if t_first < 29u
  echo "Error: pd does not stay high through the supply ramp"
  quit 1
end
if t_last < 61.5u
  echo "Error: pd does not fall after the aborted wake"
  quit 1
end

* EACH OUTPUT
* The first wake is held to the current at its end, 45 to 50 us. The wake
* after the abort is held to that same current, as the wake bench holds its
* wake to the current before power-down.
foreach output -i(vdrain0) -i(vdrain1) -i(vdrain2) -i(vdrain3) i(vdrainp0) i(vdrainp1) i(vdrainp2)
  let current = $output
  let settled = 0
  meas tran settled avg current from=45u to=50u
  let band = abs(current / settled - 1)

  meas tran band_ramp max band from=45u to=50u
  meas tran t_ramp_in when band=0.02 cross=last from=$&t_first to=50u
  if band_ramp < 0.02
    let t_ramp = (t_ramp_in - t_first) * 1e6
  else
    let t_ramp = 1000
  end
  echo "t_ramp_us = $&t_ramp"
  meas tran peak_ramp max current from=$&t_first to=50u
  let ramp_ratio = peak_ramp / settled
  echo "peak_ramp_ratio = $&ramp_ratio"

  meas tran band_abort max band from=80u to=85u
  meas tran t_abort_in when band=0.02 cross=last
  if band_abort < 0.02
    let t_abort = (t_abort_in - t_last) * 1e6
  else
    let t_abort = 1000
  end
  echo "t_abort_us = $&t_abort"
  meas tran peak_abort max current from=60u to=run_end
  let abort_ratio = peak_abort / settled
  echo "peak_abort_ratio = $&abort_ratio"
end
.endc
.end
