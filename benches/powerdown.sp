housekeeping bias: supply current in power-down
.include $ROOT/spice/housekeeping_bias.spice
.include $ROOT/benches/include/harness.spice
.include $ROOT/build/rtl/test_sequencer_routed.spice
.param vdd=1.8 dvdd=1.8 code=32
.option method=gear

* SUPPLIES
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply avdd 10
vdigital dvdd 0 pwl(0 0 10u {dvdd})

* CONTROLS
vlow low 0 0
vhigh high 0 pwl(0 0 10u {dvdd})
xdpd high pd dvdd drive
xcode ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd trim_code

* SEQUENCER
* The routed sequencer in kit cells, on its own dvdd source so that its
* leakage is read apart. The tester holds test_en and strobe low.
vsequencer sequencer_dvdd 0 pwl(0 0 10u {dvdd})
rtest_en low test_en 1k
rstrobe low strobe 1k
xsequencer done strobe test_en tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 0
+ sequencer_dvdd test_sequencer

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

* BRANCH BUDGET
* One more copy of each cell with avdd on its own source, every gate line
* held where the clamps hold it, so that each cell's share can be read apart.
* The trim copy reads the bench's code from the same buffers as the top level.
vbref bref 0 {vdd}
vbstart bstart 0 {vdd}
vbcas bcas 0 {vdd}
vbsrc bsrc 0 {vdd}
vbptat bptat 0 {vdd}
vbtrim btrim 0 {vdd}
vbmux bmux 0 {vdd}
vbpd bpd 0 {vdd}
vline_high line_high 0 {vdd}
xbref bref 0 0 0 bref 0 bref beta_ref
xbstart bstart 0 bstart 0 bstart bstart bstart 0 0 startup
xbcas bcas 0 0 bcas 0 bcas cascode_bias
xbsrc bsrc bsrc bsrc bsrc_out0 bsrc_out1 0 source_bank
rbsrc0 bsrc_out0 0 1meg
rbsrc1 bsrc_out1 0 1meg
xbptat bptat 0 bptat 0 0 bptat bptat bptat bptat ptat_core
xbtrim btrim 0 btrim btrim ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 btrim_out ptat_trim
rbtrim btrim_out 0 1meg
xbmux bmux 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mux_pin0 mux_pin1 mux_pin2 mux_pin3 mux_pin4 mux_pin5
+ mux_pin6 mux_test test_mux
rbmux0 mux_pin0 0 1meg
rbmux1 mux_pin1 0 1meg
rbmux2 mux_pin2 0 1meg
rbmux3 mux_pin3 0 1meg
rbmux4 mux_pin4 0 1meg
rbmux5 mux_pin5 0 1meg
rbmux6 mux_pin6 0 1meg
rbmuxt mux_test 0 1meg
xbpd bpd 0 line_high 0 bpd_pdi bpd_pdib 0 line_high 0 line_high 0 line_high line_high power_down

* Every line is static once the supplies are up, so the step may grow to
* 200 ns. This keeps a run with the PTAT cells' unit arrays well inside its
* three minutes, which a 20 ns step does not at fast.
.tran 20n 100u 0 200n

.control
run
* A window past the end of the run would average to zero, so stop here.
let run_end = time[length(time) - 1]
if run_end < 100u - 1n
  echo "Error: the run ends at $&run_end s, before the measure windows end at 100u"
end
meas tran isupply avg i(vsupply) from=80u to=100u
meas tran isequencer avg i(vsequencer) from=80u to=100u
meas tran iref avg i(vbref) from=80u to=100u
meas tran istart avg i(vbstart) from=80u to=100u
meas tran icas avg i(vbcas) from=80u to=100u
meas tran isrc avg i(vbsrc) from=80u to=100u
meas tran iptat_core avg i(vbptat) from=80u to=100u
meas tran iptat_trim avg i(vbtrim) from=80u to=100u
meas tran imux avg i(vbmux) from=80u to=100u
meas tran ipd avg i(vbpd) from=80u to=100u
let analog = -1e9 * isupply
let sequencer = -1e9 * isequencer
let supply = analog + sequencer
let ref = -1e9 * iref
let start = -1e9 * istart
let cas = -1e9 * icas
let src = -1e9 * isrc
let ptat_core = -1e9 * iptat_core
let ptat_trim = -1e9 * iptat_trim
let mux = -1e9 * imux
let pd = -1e9 * ipd
echo "i_supply_na = $&supply"
echo "i_analog_na = $&analog"
echo "i_sequencer_na = $&sequencer"
echo "i_beta_ref_na = $&ref"
echo "i_startup_na = $&start"
echo "i_cascode_bias_na = $&cas"
echo "i_source_bank_na = $&src"
echo "i_ptat_core_na = $&ptat_core"
echo "i_ptat_trim_na = $&ptat_trim"
echo "i_test_mux_na = $&mux"
echo "i_power_down_na = $&pd"
.endc
.end
