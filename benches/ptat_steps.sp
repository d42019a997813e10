housekeeping bias: the 63 steps of the PTAT trim at 27 C
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=0
.option method=gear

* SUPPLIES
vsupply supply 0 {vdd}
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

.control
save i(vdrainp2) v(xbias.xdut.xptat.ea) v(xbias.xdut.nref)

* EVERY CODE
* The deck sets no temperature of its own, so every row on it must run at
* 27 C, where production trims.
set readings = ( )
let code = 0
while code le 63
  set code = "$&code"
  alterparam code = $code
  reset
  op
  let alive = v(xbias.xdut.nref) gt 0.3 and v(xbias.xdut.xptat.ea) gt 0.3
  if alive = 0
    echo "Error: the operating point at code $code has no current in the reference or the PTAT core"
    quit 1
  end
  let reading = i(vdrainp2)
  set readings = ( $readings "$&reading" )
  let code = $code + 1
end
compose current values $readings

* STEPS
* Each step against the nominal step, the mean over the whole code range.
let steps = current[1,63] - current[0,62]
let nominal = (current[63] - current[0]) / 63
let ratio = steps / nominal
let index = 0
while index lt 63
  let value = ratio[index]
  echo "step_ratio = $&value"
  let index = index + 1
end
let worst_low = minimum(ratio)
let worst_high = maximum(ratio)
echo "step_low = $&worst_low"
echo "step_high = $&worst_high"
.endc
.end
