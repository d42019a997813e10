housekeeping bias: PTAT output, trim search at 27 C and its temperature law
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* LAW OF THE TRIMMED OUTPUT
* I(T) = I(27 C) (T / 300.15 K) / r(T), r the core resistor's own temperature
* factor. Each segment is L 43.19 um of res_high_po at W 0.69 um, whose body
* has tc1 0.514e-3 and tc2 1.22e-6 about 30 C (kit model, rsh 325 ohm/sq,
* width 0.689 um, length L + 0.247 um) and whose head, 345.83 ohm um over
* W + 0.156 um, has none.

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

* UNTRIMMED AT 27 C
* The search runs at 27 C whatever the corner's temperature, as production
* trims there, and reset puts the corner's temperature back, so it is set
* again after every reset. An operating point that lands in a zero-current state would pass unnoticed
* as a small current, so every one is checked for a live reference and core.
set temp = 27
op
let alive = v(xbias.xdut.nref) gt 0.3 and v(xbias.xdut.xptat.ea) gt 0.3
if alive = 0
  echo "Error: the operating point at the mid code has no current in the reference or the PTAT core"
  quit 1
end
let untrimmed = i(vdrainp2) * 1e6
echo "untrimmed_ua = $&untrimmed"

* TRIM SEARCH
* One step is 1/112 of the mid-code output, so the code nearest 1.00 uA is
* found from the mid-code reading, then confirmed against the neighbour on
* the side that the reading at that code points to.
let guess = 32 + floor((1 / untrimmed - 1) * 112 + 0.5)
let guess = guess * (guess gt 0)
let guess = guess - (guess - 63) * (guess gt 63)
set guess = "$&guess"
set best_error = 1e9
set best_code = -1
set side = 0
foreach pass 1 2
  if $pass = 1
    set candidate = $guess
  else
    let candidate = $guess + $side
    set candidate = "$&candidate"
  end
  let inside = $candidate ge 0 and $candidate le 63
  if inside
    alterparam code = $candidate
    reset
    set temp = 27
    op
    let alive = v(xbias.xdut.nref) gt 0.3 and v(xbias.xdut.xptat.ea) gt 0.3
    if alive = 0
      echo "Error: the operating point at code $candidate has no current in the reference or the PTAT core"
      quit 1
    end
    let reading = i(vdrainp2)
    let miss = abs(reading * 1e6 - 1) * 100
    let better = miss lt $best_error
    if better
      set best_error = "$&miss"
      set best_code = $candidate
      set best_current = "$&reading"
    end
    let toward = 1 - 2 * (reading * 1e6 gt 1)
    set side = "$&toward"
  end
end
if $best_code lt 0
  echo "Error: the trim search tried no code"
  quit 1
end
echo "code = $best_code"
echo "trim_error_pct = $best_error"

* TEMPERATURE POINTS AT THAT CODE
* Six points reach both ends of the range in steps of 21 C. Each temperature
* gets an operating point of its own. A DC sweep of
* temperature carries the previous point's solution along, and with the
* kit's PNP it settled 9 % low at slow_res_low, so it is not used.
alterparam code = $best_code
reset
set readings = ( )
foreach celsius -20 1 22 43 64 85
  set temp = $celsius
  op
  let alive = v(xbias.xdut.nref) gt 0.3 and v(xbias.xdut.xptat.ea) gt 0.3
  if alive = 0
    echo "Error: the operating point at $celsius C has no current in the reference or the PTAT core"
    quit 1
  end
  let reading = i(vdrainp2)
  set readings = ( $readings "$&reading" )
end
compose current values $readings
let body_ohm = 325 * (43.19 + 0.247) / 0.689
let head_ohm = 345.8312 / (0.689 + 0.1558)
let celsius = vector(6) * 21 - 20
let kelvin = celsius + 273.15
let from_tnom = celsius - 30
let resistor = head_ohm + body_ohm * (1 + 0.514e-3 * from_tnom + 1.22e-6 * from_tnom * from_tnom)
let ratio = resistor / (head_ohm + body_ohm * (1 + 0.514e-3 * (-3) + 1.22e-6 * 9))
let slope_ratio = (body_ohm * (0.514e-3 + 2 * 1.22e-6 * from_tnom)) / resistor
let law = $best_current * (kelvin / 300.15) / ratio
let law_slope = law * (1 / kelvin - slope_ratio)
let error_c = (current - law) / law_slope
let worst = maximum(abs(error_c))
let hot = error_c[5]
echo "temp_error_c = $&worst"
echo "temp_error_85_c = $&hot"

* CURVE FOR THE DATASHEET
* Temperature, trimmed current and law, in C and uA, in the run's folder.
echo "# celsius iptat_ua law_ua" > ptat_temperature.dat
let index = 0
while index lt 6
  let point_c = celsius[index]
  let point_ua = current[index] * 1e6
  let point_law = law[index] * 1e6
  echo "$&point_c $&point_ua $&point_law" >> ptat_temperature.dat
  let index = index + 1
end
.endc
.end
