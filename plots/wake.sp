housekeeping bias: wake-up waveforms for the datasheet
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 pwl(0 0 10u {dvdd})

* CONTROLS
* Settle with pd low, power down at 60 us, wake at 80 us. The band is taken
* around the currents before power-down, so a wake to a wrong current fails.
vlow low 0 0
vpd pd_pattern 0 pwl(0 0 60u 0 60.002u {dvdd} 80u {dvdd} 80.002u 0)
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

.tran 5n 120u

.control
run
let out0 = -i(vdrain0) * 1e6
let out1 = -i(vdrain1) * 1e6
let out2 = -i(vdrain2) * 1e6
let out3 = -i(vdrain3) * 1e6
let out4 = i(vdrainp0) * 1e6
let out5 = i(vdrainp1) * 1e6
let since_wake = (time - 80u) * 1e6
wrdata $ROOT/build/plots/wake.dat since_wake out0 out1 out2 out3 out4 out5
let points = length(time)
echo "wake_plot_points = $&points"
.endc
.end
