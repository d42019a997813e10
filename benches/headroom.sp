housekeeping bias: sink current from 0.9 V down to 0.25 V output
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
* The load pair's common mode falls slowly, so each sink output moves from
* above 0.9 V to below 0.25 V at a nearly static operating point.
vdrain0 drain0 0 1.8
vdrain1 drain1 0 1.8
vdrain2 drain2 0 1.8
vdrain3 drain3 0 1.8
vdrainp0 drainp0 0 0
vdrainp1 drainp1 0 0
vdrainp2 drainp2 0 0
vgaten gaten 0 pwl(0 1.8 50u 1.8 450u 0.45)
vgatep gatep 0 0
vtester tester 0 0.6
rtester tester atest 1k

xbias avdd pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 drain0 drain1 drain2 drain3
+ drainp0 drainp1 drainp2 gaten gatep atest loaded_bias

.tran 50n 450u 0 500n

.control
run
* A window past the end of the run would average to zero, so stop here.
let run_end = time[length(time) - 1]
if run_end < 450u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 450u"
end
let k = 0
while k < 4
  let current = -i(vdrain{$&k})
  meas tran t_high when v(xbias.isnk{$&k})=0.9 td=50u fall=1
  meas tran t_low when v(xbias.isnk{$&k})=0.25 td=50u fall=1
  meas tran i_high find current at=t_high
  meas tran i_top max current from=t_high to=t_low
  meas tran i_bottom min current from=t_high to=t_low
  let change = max(abs(i_top - i_high), abs(i_high - i_bottom)) / i_high * 100
  echo "i_drop_pct = $&change"
  let k = k + 1
end
.endc
.end
