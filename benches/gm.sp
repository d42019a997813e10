housekeeping bias: transconductance of a load OTA's input pair
* Included by gm.sh after a model header and the cells; not a deck on its own.
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param code=32
.option method=gear

vsupply supply 0 {vdd}
rsupply supply avdd 10
vdigital dvdd 0 {dvdd}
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
xdut avdd 0 pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest housekeeping_bias

* PAIR ON ISNK0
* One gate carries the test signal, so the drain current of that side is gm/2.
vdrain_a drain_a 0 1.8
vdrain_b drain_b 0 1.8
vgate_a gate_a 0 dc 0.95 ac 1
vgate_b gate_b 0 0.95
xa drain_a gate_a isnk0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb drain_b gate_b isnk0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OTHER OUTPUTS
vdrain drain 0 1.8
vdrainp drainp 0 0
vgaten gaten 0 0.95
vgatep gatep 0 0
xload1 isnk1 drain gaten nload
xload2 isnk2 drain gaten nload
xload3 isnk3 drain gaten nload
xloadp0 isrc0 drainp gatep pload
xloadp1 isrc1 drainp gatep pload
xloadp2 iptat drainp gatep pload
vtester tester 0 0.6
rtester tester atest 1k

.control
op
let tail = -(i(vdrain_a) + i(vdrain_b))
echo "tail_ua = $&tail"
ac lin 1 1 1
let gm = 2 * abs(i(vdrain_a))
echo "gm_us = $&gm"
.endc
.end
