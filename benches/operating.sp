housekeeping bias: operating point of every output into its load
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

.tran 20n 200u 0 200n

.control
run
* A window past the end of the run would average to zero, so stop here.
let run_end = time[length(time) - 1]
if run_end < 200u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 200u"
end
meas tran isnk0 avg i(vdrain0) from=150u to=200u
meas tran isnk1 avg i(vdrain1) from=150u to=200u
meas tran isnk2 avg i(vdrain2) from=150u to=200u
meas tran isnk3 avg i(vdrain3) from=150u to=200u
meas tran isrc0 avg i(vdrainp0) from=150u to=200u
meas tran isrc1 avg i(vdrainp1) from=150u to=200u
meas tran iptat avg i(vdrainp2) from=150u to=200u
meas tran isupply avg i(vsupply) from=150u to=200u
meas tran vavdd avg v(avdd) from=150u to=200u
meas tran vd0 avg v(xbias.xdut.xsrc.d0) from=150u to=200u
meas tran vd1 avg v(xbias.xdut.xsrc.d1) from=150u to=200u
meas tran vd2 avg v(xbias.xdut.xsrc.d2) from=150u to=200u
let snk0 = -1e6 * isnk0
let snk1 = -1e6 * isnk1
let snk2 = -1e6 * isnk2
let snk3 = -1e6 * isnk3
echo "i_out_ua = $&snk0"
echo "i_out_ua = $&snk1"
echo "i_out_ua = $&snk2"
echo "i_out_ua = $&snk3"
let src0 = 1e6 * isrc0
let src1 = 1e6 * isrc1
echo "i_out_ua = $&src0"
echo "i_out_ua = $&src1"
echo "i_isnk0_ua = $&snk0"
echo "i_isnk1_ua = $&snk1"
echo "i_isnk2_ua = $&snk2"
echo "i_isnk3_ua = $&snk3"
echo "i_isrc0_ua = $&src0"
echo "i_isrc1_ua = $&src1"
let ptat = 1e6 * iptat
echo "i_ptat_ua = $&ptat"
let supply = -1e6 * isupply
echo "i_supply_ua = $&supply"
let sd0 = vavdd - vd0
let sd1 = vavdd - vd1
let sd2 = vavdd - vd2
echo "vsd_src0_v = $&sd0"
echo "vsd_src1_v = $&sd1"
echo "vsd_feed_v = $&sd2"
.endc
.end
