housekeeping bias: every pair of the four sinks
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

.tran 20n 80u 0 200n
.control
run
* A window past the end of the run would average to zero, so stop here.
let run_end = time[length(time) - 1]
if run_end < 80u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 80u"
end
meas tran isnk0 avg i(vdrain0) from=60u to=80u
meas tran isnk1 avg i(vdrain1) from=60u to=80u
meas tran isnk2 avg i(vdrain2) from=60u to=80u
meas tran isnk3 avg i(vdrain3) from=60u to=80u

* EVERY PAIR
* Difference over the pair's mean, in %. The drawn array puts sinks 0 and 3
* at its ends and sinks 1 and 2 at its centre, so sink_pair_pct is taken
* across that gradient, between an end sink and a centre sink.
let a = 0
while a < 3
  let b = a + 1
  while b < 4
    let pair = (isnk{$&a} - isnk{$&b}) / ((isnk{$&a} + isnk{$&b}) / 2) * 100
    echo "pair_{$&a}{$&b}_pct = $&pair"
    let b = b + 1
  end
  let a = a + 1
end
let pair = (isnk0 - isnk1) / ((isnk0 + isnk1) / 2) * 100
echo "sink_pair_pct = $&pair"
.endc
.end
