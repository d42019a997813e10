housekeeping bias: sink current against output voltage for the datasheet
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

.tran 50n 450u

.control
run
let sink0 = -i(vdrain0) * 1e6
let sink3 = -i(vdrain3) * 1e6
let pin0 = v(xbias.isnk0)
let pin3 = v(xbias.isnk3)
wrdata $ROOT/build/plots/headroom.dat pin0 sink0 pin3 sink3
let points = length(time)
echo "headroom_plot_points = $&points"
.endc
.end
