housekeeping bias: output change over the supply range
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
* avdd starts at 1.62 V and rises slowly to 1.98 V; dvdd stays at the corner's.
vsupply supply 0 pwl(0 0 10u 1.62 60u 1.62 260u 1.98)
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

.tran 50n 260u 0 500n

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
let k = 0
while k < 7
  meas tran top max out{$&k} from=60u to=260u
  meas tran bottom min out{$&k} from=60u to=260u
  meas tran mean avg out{$&k} from=60u to=260u
  let change = (top - bottom) / mean * 100
  echo "i_change_pct = $&change"
  let k = k + 1
end

* IPTAT FROM 1.62 V TO 1.98 V
meas tran ptat_low find out6 at=60u
meas tran ptat_high find out6 at=260u
let ptat_change = abs((ptat_high - ptat_low) / ptat_low) * 100
echo "ptat_change_pct = $&ptat_change"
.endc
.end
