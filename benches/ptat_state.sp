housekeeping bias: PTAT core started from a DC sweep's solution at 43 C, against a fresh operating point
* Included by ptat_state.sh after a model header and the cells; not a deck on its own.
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param code=32
.option method=gear

* SUPPLIES
* A 10 mV step on avdd from 100 us to 110 us nudges the core, so that a
* balance which is not stable cannot hold the state by itself.
vsupply supply 0 pwl(0 {vdd} 100u {vdd} 100.1u {vdd + 0.01} 110u {vdd + 0.01} 110.1u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 {dvdd}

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

* SWEPT STATE
* Every node of the sweep's solution at 43 C, written by ptat_state.sh. An
* .ic without uic holds the nodes through the transient's operating point.
.include state.ic

.control
save i(vdrainp2)
set temp = 43
tran 100n 200u 0 1u
let run_end = time[length(time) - 1]
if run_end < 200u - 1n
  echo "Error: the run ends at $&run_end s, before the window ends at 200u"
  quit 1
end
meas tran final avg i(vdrainp2) from=190u to=200u
.endc
