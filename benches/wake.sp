housekeeping bias: wake-up from power-down to every output in its 2% band
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=32
.param down=20u
.option method=gear

* SUPPLIES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 pwl(0 0 10u {dvdd})

* CONTROLS
* Settle with pd low, power down at 60 us for {down}, then wake. The band is
* taken around the currents before power-down, so a wake to a wrong current
* fails.
vlow low 0 0
vpd pd_pattern 0 pwl(0 0 60u 0 60.002u {dvdd} {60u + down} {dvdd} {60.002u + down} 0)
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

.tran 5n {down + 100u} 0 50n

.control
run
let half = dvdd / 2
let t_pd = -1
meas tran t_pd when v(pd)=half fall=last
if t_pd < 60u
  echo "Error: pd does not fall after the power-down at 60 us"
  quit 1
end

* The settled windows are the last 5 us of the run, which must end at least
* 35 us after the wake, or a window could average part of the wake.
let run_end = time[length(time) - 1]
let t_settled = run_end - 5u
if t_settled < t_pd + 30u
  echo "Error: the run ends at $&run_end s, less than 35 us after pd falls at $&t_pd s"
  quit 1
end

* EACH OUTPUT
* Sinks first, then sources and iptat, each as the current that it delivers
foreach output -i(vdrain0) -i(vdrain1) -i(vdrain2) -i(vdrain3) i(vdrainp0) i(vdrainp1) i(vdrainp2)
  let current = $output
  let before = 0
  meas tran before avg current from=50u to=60u
  let band = abs(current / before - 1)
  meas tran band_end max band from=t_settled to=run_end
  meas tran t_in when band=0.02 cross=last
  if band_end < 0.02
    let t_wake = (t_in - t_pd) * 1e6
  else
    let t_wake = 1000
  end
  echo "t_wake_us = $&t_wake"
  meas tran peak max current from=t_pd to=run_end
  let peak_ua = peak * 1e6
  echo "peak_ua = $&peak_ua"
  let peak_ratio = peak / before
  echo "peak_ratio = $&peak_ratio"

  * Time to 1%, as for 2%
  meas tran t_in_fine when band=0.01 cross=last
  if band_end < 0.01
    let t_wake_fine = (t_in_fine - t_pd) * 1e6
  else
    let t_wake_fine = 1000
  end
  echo "t_wake_1pct_us = $&t_wake_fine"

  * Ringing: once the output has entered its 2% band for good, its largest
  * swing past the settled value on the far side from where it entered.
  let ring = 100
  if band_end < 0.02
    meas tran settled avg current from=t_settled to=run_end
    meas tran entry find current at=t_in
    meas tran low min current from=t_in to=run_end
    meas tran high max current from=t_in to=run_end
    if entry > settled
      let ring = (settled - low) / settled * 100
    else
      let ring = (high - settled) / settled * 100
    end
    if ring < 0
      let ring = 0
    end
  end
  echo "ring_pct = $&ring"
end

* WAKE CHARGE
* The avdd charge of one wake is the integral of the supply current over the
* 10 us after pd falls, less the active current before power-down times 10 us.
let supply = -i(vsupply)
let t_end = t_pd + 10u
meas tran active avg supply from=50u to=60u
meas tran charge integ supply from=t_pd to=t_end
let q_wake = (charge - active * 10u) * 1e12
echo "q_wake_pc = $&q_wake"
.endc
.end
