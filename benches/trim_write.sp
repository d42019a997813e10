housekeeping bias: iptat through trim writes 31 to 32 and back while the generator runs
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.param vdd=1.8 dvdd=1.8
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

* TRIM WRITES
* Code 31 from the supply ramp, 32 from 100 us and 31 again from 200 us.
* Every bit flips at each write, with 1 ns edges into the drive buffers.
vbit0 bit0 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0 200u 0 200.001u {dvdd})
vbit1 bit1 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0 200u 0 200.001u {dvdd})
vbit2 bit2 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0 200u 0 200.001u {dvdd})
vbit3 bit3 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0 200u 0 200.001u {dvdd})
vbit4 bit4 0 pwl(0 {dvdd} 100u {dvdd} 100.001u 0 200u 0 200.001u {dvdd})
vbit5 bit5 0 pwl(0 0 100u 0 100.001u {dvdd} 200u {dvdd} 200.001u 0)
xdrive0 bit0 ptrim0 dvdd drive
xdrive1 bit1 ptrim1 dvdd drive
xdrive2 bit2 ptrim2 dvdd drive
xdrive3 bit3 ptrim3 dvdd drive
xdrive4 bit4 ptrim4 dvdd drive
xdrive5 bit5 ptrim5 dvdd drive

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

.tran 10n 300u 0 100n

.control
save i(vdrainp2) v(ptrim0) v(dvdd)
run
* A window past the end of the run would average to zero, so stop here.
let run_end = time[length(time) - 1]
if run_end < 300u - 1n
  echo "Error: the run ends at $&run_end s, before the last window ends at 300u"
  quit 1
end

* WRITE TIMES
* Each write is taken where ptrim0 crosses half of dvdd, which it does at
* both writes. A failed measure keeps its old value, so each starts at -1.
let half = v(dvdd)[length(time) - 1] / 2
let t_up = -1
let t_down = -1
meas tran t_up when v(ptrim0)=half fall=1 td=50u
meas tran t_down when v(ptrim0)=half rise=1 td=150u
if t_up < 100u or t_up > 101u or t_down < 200u or t_down > 201u
  echo "Error: ptrim0 does not switch at the writes at 100u and 200u"
  quit 1
end

* SETTLED VALUES
* Each code's value is its mean over the last 10 us before the next write.
* iptat must hold within a fifth of the band over that window, and code 31
* must come back to its value before the first write, or the run did not
* settle and its times would be read against a wrong final value.
let current = i(vdrainp2)
meas tran before avg current from=90u to=100u
meas tran high avg current from=190u to=200u
meas tran after avg current from=290u to=300u
if before < 0.3u or high < 0.3u or after < 0.3u
  echo "Error: iptat carries no current"
  quit 1
end
let band = 1e-3
meas tran spread_before pp current from=90u to=100u
meas tran spread_high pp current from=190u to=200u
meas tran spread_after pp current from=290u to=300u
let still = spread_before / before lt band / 5 and spread_high / high lt band / 5 and spread_after / after lt band / 5
let back = abs(after / before - 1) lt band / 2
if still = 0 or back = 0
  echo "Error: iptat has not settled before the next write or the end of the run"
  quit 1
end

* SETTLING AND GLITCH OF EACH WRITE
* The deviation from the new code's value counts only from the write to the
* end of its window, so its last crossing of the band is where iptat stays in.
* The glitch is how far iptat goes outside both codes' values.
let window_up = time gt t_up and time lt 200u
let window_down = time gt t_down
let deviation_up = abs(current / high - 1) * window_up
let deviation_down = abs(current / after - 1) * window_down
let t_in_up = -1
let t_in_down = -1
meas tran t_in_up when deviation_up=band cross=last
meas tran t_in_down when deviation_down=band cross=last
if t_in_up < t_up or t_in_down < t_down
  echo "Error: iptat never leaves the band after a write"
  quit 1
end
let settle_up = (t_in_up - t_up) * 1e6
let settle_down = (t_in_down - t_down) * 1e6
let settle = max(settle_up, settle_down)
echo "settle_up_us = $&settle_up"
echo "settle_down_us = $&settle_down"
echo "settle_us = $&settle"

let top_up = max(before, high)
let bottom_up = min(before, high)
let top_down = max(high, after)
let bottom_down = min(high, after)
let beyond_up = ((current - top_up) * (current gt top_up) + (bottom_up - current) * (current lt bottom_up)) * window_up
let beyond_down = ((current - top_down) * (current gt top_down) + (bottom_down - current) * (current lt bottom_down)) * window_down
meas tran peak_up max beyond_up from=100u to=200u
meas tran peak_down max beyond_down from=200u to=300u
let glitch = max(peak_up / high, peak_down / after) * 100
echo "glitch_pct = $&glitch"
.endc
.end
