housekeeping bias: source current from 0 V up to avdd - 0.35 V output
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 pwl(0 0 10u {dvdd})

* CONTROLS
vlow low 0 0
xdpd low pd dvdd drive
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
* The PMOS pairs' common mode rises at about 1 V/ms, so each source output
* moves from below 0 V to above avdd - 0.35 V at a nearly static operating
* point. A sweep of 400 us read 0.02 % more change at slow, the current that
* charges the output's capacitance. The drains follow the gates 0.3 V lower,
* which keeps the pairs saturated with the outputs below 0 V.
vdrain0 drain0 0 1.8
vdrain1 drain1 0 1.8
vdrain2 drain2 0 1.8
vdrain3 drain3 0 1.8
visrc0 drainp0 0 pwl(0 -1.6 50u -1.6 2450u {vdd - 0.9})
visrc1 drainp1 0 pwl(0 -1.6 50u -1.6 2450u {vdd - 0.9})
viptat drainp2 0 pwl(0 -1.6 50u -1.6 2450u {vdd - 0.9})
vgaten gaten 0 0.95
vgatep gatep 0 pwl(0 -1.3 50u -1.3 2450u {vdd - 0.6})
vtester tester 0 0.6
rtester tester atest 1k

xbias avdd pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 drain0 drain1 drain2 drain3
+ drainp0 drainp1 drainp2 gaten gatep atest loaded_bias

.tran 250n 2450u 0 2.5u

.control
run
* A run that stops early has not swept the whole range, so stop here.
let run_end = time[length(time) - 1]
if run_end < 2450u - 1n
  echo "Error: the run ends at $&run_end s, before the sweep ends at 2450u"
  quit 1
end

* WORST CHANGE AGAINST 0 V
* Each source is named by its output pin, and its load's drain source by v
* and the pin. A crossing that is not found keeps the -1 set here, and an
* earlier source's time would otherwise pass for this one's.
foreach output isrc0 isrc1 iptat
  let current = i(v$output)
  let room = v(avdd) - v(xbias.$output)
  let t_zero = -1
  let t_top = -1
  meas tran t_zero when v(xbias.$output)=0 td=50u rise=1
  meas tran t_top when room=0.35 td=50u fall=1
  if t_zero < 0 | t_top <= t_zero
    echo "Error: $output does not sweep from 0 V up to avdd - 0.35 V"
    quit 1
  end
  meas tran i_zero find current at=t_zero
  meas tran i_top max current from=t_zero to=t_top
  meas tran i_bottom min current from=t_zero to=t_top
  let change = max(abs(i_top - i_zero), abs(i_zero - i_bottom)) / i_zero * 100
  echo "i_change_pct = $&change"
end
.endc
.end
