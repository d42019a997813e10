# Housekeeping bias datasheet

Housekeeping bias is the bias generator of a SKY130 wearable biopotential chip. It delivers four cascoded 1 uA NMOS sinks and two cascoded 1 uA PMOS sources to the front-end OTAs, and wakes from power-down to settled currents within a few microseconds so that the front ends can be duty-cycled. A seventh output, `iptat`, is a PTAT current for the chip's temperature sensor, trimmed to 1.00 uA at 27 C by a 6-bit code. It runs from one analog supply of 1.62 V to 1.98 V, from -20 C to 85 C.

## Circuit

A constant-gm beta multiplier sets the current. M1 is a diode, M2 is eight units of M1 in parallel (K = 8) with res_high_po in its source, and a 1:1 PMOS mirror closes the loop. Both devices sit near weak inversion (IC 0.5 and 0.06), where the current follows n UT ln K over R and so tracks temperature over resistance rather than mobility. M2 and the PMOS mirror output are cascoded so that avdd does not move the current. The PMOS mirror and its copies in the source bank are large (W 13.75 L 7), because the diode's mismatch reaches every output, and their gates give pref the capacitance that keeps the loop's return ratio free of peaking.

A low-voltage cascode bias cell makes ncas and pcas from two 1 uA branches. Each bias diode runs at a higher inversion coefficient than the cascode it biases, which puts the cascoded mirror device's drain a fixed number of thermal voltages above its saturation voltage (1 UT for the sinks, 2 UT for the PMOS mirrors). Because both the margin and the saturation voltage scale with UT, the bias tracks across temperature, and the threshold voltage cancels across process.

The source bank holds three identical cascoded PMOS units on pref and pcas: the two sources and the feed of the sink bank. The sink bank is a low-voltage cascode mirror whose input stack ends on nbias, so that input and outputs see the same drain voltage. All six outputs therefore carry the same PMOS mirror error, and the resistor value centres them together.

The start-up circuit compares nref with a weak pull-up (about 0.27 uA at tt). While nref is near ground, its node s is high. Three source followers on s lift nref, nbias and ncas to about a threshold below s, and s settles where its sense device, a copy of M1, sinks the pull-up's current, so nref parks at 20 to 30 % of its current and no line is driven past its operating point. A long kick device pulls pref down through its dead band meanwhile, and short ones pull the cascode gates pcas and pcas_t low. Once pref reaches the copies' conduction, MP1 lifts nref past its parked level, s falls, and the followers and kicks let go; M2 and the loop take the lines the rest of the way. The circuit senses a level, so it starts from a supply ramp of any speed.

The PTAT core and its trim are described in their own section below. The core holds its own loop open on wake until the reference has been up for about half a microsecond, with its gate line `pptat` held at a replica of its operating voltage, and then closes it.

The test mux has, for each output, a transmission gate to its pin and one to atest, with inverters on avdd. In power-down (pd or tpd high) every gate line is clamped to its rail, the start-ups are disabled and no branch conducts.

## Ports

| Port | Direction | Description |
|---|---|---|
| `avdd`, `avss` | supply | 1.62 V to 1.98 V |
| `pd` | input | power-down, active high, CMOS levels from the chip's logic |
| `tpd` | input | power-down from the test sequencer |
| `tsel0` .. `tsel6` | input | one-hot test select, in order isnk0..3, isrc0..1, iptat, all low in normal operation |
| `ptrim0` .. `ptrim5` | input | trim code of `iptat` from the chip's registers, dvdd levels, reset to 32 |
| `isnk0` .. `isnk3` | output | 1 uA sinks, compliance 0.25 V to 0.9 V |
| `isrc0`, `isrc1` | output | 1 uA sources, compliance 0 V to avdd - 0.35 V |
| `iptat` | output | PTAT source, 1.00 uA at 27 C after trim, compliance 0 V to avdd - 0.35 V |
| `atest` | output | the selected output's current, at a voltage forced by the tester |

The test sequencer (`rtl/test_sequencer.sv`) sits in the chip's digital domain dvdd. It has inputs `strobe` and `test_en` and outputs `tsel[6:0]`, `tpd` and `done`.

## Operating conditions

| Condition | Min | Max | Unit | Note |
|---|---|---|---|---|
| avdd | 1.62 | 1.98 | V | ramps of 10 us to 1 ms start the reference |
| dvdd (sequencer) | 1.62 | 1.98 | V | may rise after avdd |
| Temperature | -20 | 85 | C | |
| Sink output voltage | 0.25 | 0.9 | V | current within 1 % of its value at 0.9 V |
| Load on each output | | | | the tail of an OTA input pair, with about 200 fF of pin and wiring |
| atest in test mode | | | | forced by the tester, 0.6 V in the benches |

## Test mode

While `test_en` is low every sequencer flip-flop is cleared asynchronously and every output is low. The tester raises `test_en` at least 20 ns before a strobe's rising edge and never within 5 ns after one. Each strobe then takes one step:

| Strobe | tsel | tpd | done | The tester reads at atest |
|---|---|---|---|---|
| 1 to 4 | isnk0 .. isnk3 | 0 | 0 | the sink's current, into atest |
| 5, 6 | isrc0, isrc1 | 0 | 0 | the source's current, out of atest |
| 7 | iptat | 0 | 0 | the PTAT current at the code set, out of atest |
| 8 | isnk0 | 1 | 0 | the clamped sink, about 1 nA 5 us after the strobe |
| 9 | iptat | 1 | 0 | the clamped PTAT output, a few pA |
| 10 and later | none | 0 | 1 | nothing |

`done` holds until `test_en` falls.

## Sizing

The sizes come from `make sizing`. It sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 in ngspice at the locked corners, fits the EKV specific current and slope factor of each length, takes the Pelgrom coefficient from a mismatch run of the kit's models (A_VT 3.89 mV um for nfet_01v8), and sizes every role of `sizing/devices.tcl`. The sink main device is picked by a scan of the inversion coefficient: the least area that gives a pair sigma of 0.71 % and still leaves the output 0.25 V of compliance at the slow, low-resistance corner, with the five bank mains under 4.5 pF of gate load. `make sizing-trace` holds every schematic device to the table.

| Role | Type | W (um) | L (um) | IC | gm/ID (1/V) |
|---|---|---|---|---|---|
| ref_m1 | nfet_01v8 | 9.005 | 4 | 0.50 | 19.3 |
| ref_m2 | nfet_01v8 | 8 x 9.005 | 4 | 0.063 | 24.9 |
| ref_res | res_high_po_0p69 | 0.69 | 4 x 34.67 | | |
| pmirror | pfet_01v8 | 13.75 | 7 | 1.78 | 12.3 |
| pfeed | pfet_01v8 | 7.03 | 4 | 2.0 | 11.9 |
| ncasc | nfet_01v8 | 5.945 | 0.5 | 0.10 | 24.0 |
| pcasc | pfet_01v8 | 20.555 | 0.5 | 0.10 | 23.1 |
| sink_main | nfet_01v8 | 2 x 6.955 | 11.695 | 0.95 | 16.5 |
| ncas_bias | nfet_01v8 | 1.84 | 8 | 4.9 | 9.5 |
| pcas_bias | pfet_01v8 | 2.99 | 8 | 9.4 | 6.6 |
| ptat_unit | pfet_01v8 | 0.42 | 4 | 0.30 | 19.2 |
| ptat_pair | nfet_01v8_lvt | 16.005 | 16 | 0.89 | 20.4 |
| ptat_load | pfet_01v8 | 12.41 | 14.2 | 2.0 | 11.8 |
| ptat_ncasc | nfet_01v8_lvt | 8 | 1 | 0.088 | 27.3 |
| ptat_pcasc | pfet_01v8 | 5 | 0.5 | 0.21 | 21.4 |
| ptat_res | res_high_po_0p69 | 0.69 | 4 x 43.19 | | |

The resistor length includes a centring ratio of 0.9894 from the operating bench at tt, because the script's model of the beta multiplier leaves out the cascodes and the mirror's drain voltages. It sets the outputs to 0.993 uA rather than 1 uA, which holds the active supply at the 12.40 uA it drew before the mirror grew. The PMOS mirror is picked by a scan of its length: the shortest that keeps each output's sigma over mean within 2.05 % at tt and slow, from the mirror, M1 against M2 and the resistor's body, with the five mirror gates under 2.35 pF on pref and the sources' compliance kept at the slow corners. At each length its width makes it carry 1 uA on the gate voltage where the cascode bias cell's feed (pfeed, W 7.03 L 4) carries 1 uA, which at L 7 puts it at IC 1.78.

The PTAT roles follow short rules in the same script. The unit source is the longest L at the minimum width whose 367 gates on `pptat` stay within 2.5 pF at the wake corners. The pair and the load take their area from a mismatch target (0.31 mV and 0.47 mV a device) and their W/L from their inversion coefficient at half the reference current. N = 24 is the smallest ratio with UT ln N of at least 80 mV that fills a square array around Q1. The trim base B = 80 keeps every step at or below 1.25 %, and the script checks that codes 0 and 63 reach past the resistor's spread at 27 C (+17.3 % and -12.1 %, with 5 % more for process) by a step. The resistor is UT ln 24 over 1 uA, with a centring ratio of 1.0154 from the `ptat` bench, in four equal segments. These records are written to `build/sizing/ptat.tsv`.

## Electrical characteristics

The reference, the start-up, the cascode bias cell and the sink bank are figures of their extracted layouts (capacitance only). The source bank, the test mux, the power-down cell and the PTAT core and trim are still schematics with junction areas, and the nets between cells carry the top level's estimated wire loads. Both columns come from `.ci/run` on a clean clone of commit b11b6f4 (`signoff run`, the locked corners). Each figure is the worst over its corners and outputs. The model column is the `model` bench of the same run: the real-number model with its parameters from block simulations of the same cells at tt, slow and fast. `iptat` runs at the mid code except in the trim search.

| Figure | Limit | Transistors (b11b6f4) | Model (b11b6f4), tt / slow / fast |
|---|---|---|---|
| Output current at tt (uA) | 0.97 to 1.03 | 0.99365 to 0.99463 | 0.99402 to 0.99443 |
| Output current over corners (uA) | 0.6 to 1.6 | 0.7358 at slow to 1.3703 at fast | 0.7365 at slow to 1.3698 at fast |
| Output spread from mismatch, sigma over mean of 30 samples (%) | 3 (project row) | 1.51 to 1.65 / 1.91 to 2.04 / 1.23 to 1.35 | not modelled, the model takes the block's nominal currents |
| Supply current, active, at tt (uA) | 15 | 12.39 | 12.39 |
| Supply current, power-down, at fast (nA) | 50 | 11.23, of which 10.16 is the sequencer on dvdd | 0.74 on avdd; the sequencer is not in the model |
| Wake-up to 2 %, after 20 us of power-down (us) | 5 | 2.78 / 3.59 / 2.98 | 2.96 / 3.38 / 2.70 |
| Wake-up to 2 %, after 2 ms of power-down (us) | 5 | 2.79 / 3.66 / 2.98 | 2.96 / 3.38 / 2.70 |
| Peak of an output during wake over its current before power-down | 1.5 (project row) | 1.07 / 1.45 / 1.14, and 1.08 at slow_res_low | 1.23 / 1.44 / 1.25 |
| Model wake-up against the transistors, after 20 us and after 2 ms of power-down (%) | 15 | | 6.5 / 6.0 / 9.3, and 6.1 / 7.5 / 9.5 |
| Start-up, 10 us and 1 ms ramps, 20 samples (uA) | 0.6 to 1.6 | 0.704 least (slow) to 1.408 most (fast) | not modelled, the model wakes from power-down only |
| Reference loop gain, peak (dB) | -3 | -8.52 to -8.46 | not modelled |
| Sink change, 0.9 V to 0.25 V, at slow (%) | 1 | 0.47 (0.40 with low-resistance poly) | not modelled, the outputs do not depend on their voltage |
| Source change, 0 V to avdd - 0.35 V, at slow (%) | 1 | 0.26 (0.23 with low-resistance poly), iptat included | not modelled |
| Sink pair mismatch, sigma of 30 samples (%) | 1 | 0.71 (sinks 0 and 1, the worst pair) | not modelled, the model takes the block's nominal currents |
| Test-pin error (%) | 2 | 0.19 at most, iptat included | 0 by construction |
| Power-down steps at atest, isnk0 and iptat (nA) | 5 | 0.17 to 0.21, and 0.017 to 0.019 | -0.005 / -0.003 / 0.020, and 0.015 / 0.011 / 0.009 |
| PTAT output at the mid code (uA) | 0.97 to 1.03 at tt, 0.6 to 1.6 | 0.998 at tt, 0.768 at slow to 1.332 at fast | 0.998 / 0.768 / 1.331 |
| PTAT output after the trim search at 27 C, error (%) | 1 | 0.19 / 0.28 / 0.20 / 0.25 at tt, slow, slow_res_low, fast | not modelled |
| PTAT output against its law, -20 C to 85 C (C) | 1 | 0.26 / 0.18 / 0.28 / 0.40 | not modelled |
| PTAT law at 85 C, sigma of 30 trimmed samples (C) | 1 (0.7 project row, missed) | 0.80 | not modelled |
| PTAT loop phase margin (degrees) | 45 | 56.6 / 58.9 / 54.0 | not modelled |
| PTAT trim steps against the nominal step, 27 C | 0.5 to 1.5 | 0.958 to 1.005 | 1 by construction |
| PTAT output after a sweep's solution at 43 C, over a fresh operating point, slow_res_low | 0.995 to 1.005 (project row) | 1.000 | not modelled |
| PTAT settling after a trim write 31, 32, 31, to 0.1 % (us) | 10 (project row) | 1.10 / 1.31 / 0.97 | not modelled |
| PTAT output change over 1.62 V to 1.98 V, read at the end of a 200 us ramp of avdd (%) | 0.5 | 0.018 / 0.020 / 0.043, while the loop still follows the ramp, so the settled change is larger | not modelled |
| Output change over 1.62 V to 1.98 V (%) | 2 (stretch) | 0.42 / 0.82 / 0.21 | not modelled |
| Load pair gm against tt, -20 C and 85 C (%) | 15 (stretch, missed) | 16.8 at fast, 85 C | not modelled |

The power-down current at fast is almost all the routed sequencer's leakage on dvdd (10.16 nA). The analog cells draw 1.07 nA, of which the PTAT core takes 0.34 nA, the test mux 0.14 nA and the PTAT trim 0.12 nA. The clamp on the input pair's drain `yb` adds about 0.19 nA of it, which flows from `pptat` through the OTA's output cascode (the model's `powerdown` block at fast, run with and without that clamp). The transistors' power-down step is averaged 15 to 20 us after the step in the `testpin` transient, while the model takes the DC leakage of the blocks. Both are far inside the 5 nA window.

## Duty-cycled operation

A front end that wakes the bias generator, works for 20 us and powers it down again draws the average supply current below from avdd. The figures are computed by the model from the block parameters (the `model` bench of `.ci/run` on b11b6f4, `benches/model/tb_wake.sv`): the charge of the first 20 us after each wake, wake-up included, plus the power-down current for the rest of the period.

| Duty cycle (20 us active per period) | tt (uA) | slow (uA) | fast (uA) |
|---|---|---|---|
| 1 % (period 2 ms) | 0.117 | 0.085 | 0.162 |
| 10 % (period 200 us) | 1.168 | 0.850 | 1.617 |
| 100 % | 12.39 | 9.13 | 17.07 |

The sequencer's leakage on dvdd (10.16 nA at fast) comes on top, in the chip's digital domain.

If dvdd is lost while avdd stays, the inputs driven from the chip's logic fall: pd and tpd go low and the generator wakes, every tsel goes low so the outputs go to their own pins, and ptrim goes to code 0, so `iptat` settles at 80 of its 112 units, 0.71 of its mid-code current. The trim's input inverters run on avdd and read the fallen ptrim as code 0.

## Wake-up and compliance

Nothing moves for the first 0.3 us after pd falls (slow), while the start-up's pull-up stack fills and its node s rises. The followers on s then lift nref, nbias and ncas by about 0.8 us, nref parks below its operating point, and MK1 pulls pref through its dead band. When pref reaches the copies' conduction, MP1 lifts nref, s falls and the loop finishes. The sources rise with pref and overshoot by at most 45 % (slow), the sinks follow nbias from below without overshoot, and the feed finishes nbias last among the reference's outputs. `iptat` is held near its operating value by the PTAT core's hold buffer from about 0.4 us after the reference is up, and settles after the core's loop closes, 0.32, 0.73 and 0.46 us after st falls at fast, slow and tt (the model's `hold_time` block). The loop closes from the replica's error, about 5 % low at slow and 11 % high at fast, so `iptat` is the last output at slow, slow_res_low and fast, while the sinks are last at tt. Its swing past the settled value once in its band is at most 0.77 %. The `wake` bench of `.ci/run` on b11b6f4 gives (drawn cells extracted, the other cells schematic), and its `model_long` bench the same wake after 2 ms of power-down:

| | tt | slow | slow_res_low | fast |
|---|---|---|---|---|
| Wake-up to 2 %, every output (us) | 2.78 | 3.59 | 3.63 | 2.98 |
| Wake-up to 2 % after 2 ms of power-down, every output (us) | 2.79 | 3.66 | not run | 2.98 |
| Wake-up to 1 %, every output (us) | 3.46 | 3.76 | 3.89 | 3.22 |
| Sinks to 2 % and 1 % (us) | 2.78, 3.04 | 2.96, 3.22 | 3.10, 3.34 | 2.67, 2.91 |
| Sources to 2 % and 1 % (us) | 2.32, 2.60 | 2.16, 2.29 | 2.70, 2.95 | 2.33, 2.57 |
| iptat to 2 % and 1 % (us) | 2.09, 3.46 | 3.59, 3.76 | 3.63, 3.89 | 2.98, 3.22 |
| Peak over the current before power-down, sinks / sources / iptat | 1.00 / 1.03 / 1.07 | 1.00 / 1.45 / 1.01 | 1.00 / 1.08 / 1.03 | 1.00 / 1.00 / 1.14 |
| Model's peak over the settled current, worst output | 1.23 | 1.44 | not run | 1.25 |
| Swing past the settled value once in the 2 % band, worst (%) | 0.77 | 0.57 | 0.13 | 0.15 |
| avdd charge of one wake, over the steady current, first 10 us (pC) | 10.68 | 5.35 | -1.69 | 16.35 |

A source is the tail of a load OTA's PMOS input pair, so the pair's current and slew rate rise by at most 45 % at slow during the wake, against five to seven times before. The wake's charge is smaller than before because no line is driven far past its value. Where the charge is negative the outputs draw less than their steady current during the wake.

Power-down clamps every gate line and, in the PTAT core, the emitter nodes, the OTA's mirror node and its input pair's nodes, so those start every wake from one state. While the PTAT core's start-up signal is high, a second tail holds the pair's common source low, so the pair's channel forms from avss and not from its floating drains. After 2 ms of power-down, the period of the 1 % duty cycle above, every output is in its 2 % band by 2.79, 3.66 and 2.98 us at tt, slow and fast, against 2.78, 3.59 and 2.98 us after 20 us. The start-up's pull-up stack keeps whatever charge power-down leaves on its inner nodes, and after a supply ramp they start empty. The `wake_history` bench at slow runs the first wake after a supply ramp with pd held high and a wake aborted 1 us in and started again 1 us later:

| At slow | Sinks | Sources | iptat |
|---|---|---|---|
| First wake after a supply ramp in power-down, to 2 % (us) | 2.95 | 2.28 | 3.77 |
| Peak over the settled current | 1.00 | 1.45 | 1.01 |
| Wake after an aborted wake, to 2 % (us) | 3.01 | 2.08 | 3.53 |
| Peak over the current before power-down | 1.00 | 1.38 | 1.01 |

The swing past the settled value is inside 1 % at slow, but the goal of 3.5 us at slow is not met (project row `wake_margin`, on `signoff/pending`).

The wake-up plot shows the transistors and the model at slow from an older design (`make plots` on commit 6ef3894, drawn cells extracted, the other cells schematic), before the PMOS mirror grew and before the kick was changed, so it does not show the figures above. It clips the sources' overshoot at 2 uA and leaves out `iptat`. The sinks keep their current to well below 0.25 V at the slow corner (`make plots` on the same commit):

![Wake-up at the slow corner, transistors and model](wake.png)

![Sink compliance](headroom.png)

The sources, `iptat` among them, keep their current within 0.26 % from 0 V up to avdd - 0.35 V at slow (0.23 % with low-resistance poly), the `source_headroom` bench.

## PTAT output

Two vertical PNPs (sky130_fd_pr__pnp_05v5_W3p40L3p40, collectors and bases on avss) carry equal emitter currents. Q1 is one unit and Q2 is 24 units around it, so their base-emitter voltages differ by UT ln 24, 82.2 mV at 27 C. The resistor sits in Q2's emitter, and an OTA holds Q1's emitter and the resistor's top at one voltage, so each branch carries UT ln 24 / R, 1 uA at tt. The OTA drives `pptat`, the gate line of every PMOS unit source. Each core branch is 112 units in parallel, and the trim adds units on the same line:

| Quantity | Value |
|---|---|
| Output | iptat = I_core (80 + code) / 112, code on ptrim5..ptrim0 |
| Mid code | 32, where iptat equals the core current |
| Step | 1 / (80 + code) of the output, 1.25 % at most |
| Range | 0.714 to 1.277 of the mid-code output, codes 0 and 63 |
| Untrimmed spread at 27 C | 0.891 uA (ss, high resistance) to 1.189 uA (ss, low resistance) |
| Resistor | four segments of res_high_po, W 0.69 um, L 43.19 um, about 83.5 kOhm |
| Core supply current | 2 uA in the branches, 1 uA in the OTA, 1 uA for `pcas_t`, 0.1 uA of start-up residue |

The OTA is telescopic: an nfet_01v8_lvt pair whose cascodes sit one lvt diode above the tail, and a pfet_01v8 mirror load cascoded from `pcas_t`. The cascodes keep the drains of both sides equal, so the OTA has no systematic offset at any corner. A 95 kOhm resistor in series with a MOS capacitor on `pptat` places a zero near the pole of Q2's emitter node. The core's own start-up node st stays high until nref and Q1's emitter are both up. Meanwhile a follower lifts Q1's emitter, the emitters are shorted, `zc` follows `pptat`, and a small buffer holds `pptat` at a replica voltage, the gate voltage at which seven units carry a scaled copy of the reference current. A timer keeps this hold for a few tenths of a microsecond after st falls, so the OTA's inputs, its mirror and the compensation network settle before the loop closes. Power-down holds both emitters and the OTA's mirror node low, so every wake starts from the same state, and the hold draws no current once it has ended.

Every device on `pptat` is the same unit, W 0.42 um L 4 um, repeated as a separate instance. A geometry of its own would give the output a ratio to the core current that drifts with temperature. The units carry 8.9 nA each and sit in weak inversion, because the 367 gates must stay within about 2.5 pF.

The trimmed output follows

I(T) = I(27 C) (T / 300.15 K) / r(T),   r(T) = (R_head + R_body b(T)) / (R_head + R_body b(27 C)),   b(T) = 1 + 0.514e-3 (T - 30 C) + 1.22e-6 (T - 30 C)^2

where R_head = 409 ohm and R_body = 20.2 kOhm for each segment (the kit's model: the head has no temperature coefficient, the body has tc1 and tc2 about 30 C). The heads are 2 % of the resistor. The law is the same at every process corner, so the sensor's back end can use one fixed curve. The sensor must read the current against its own absolute reference. Converting it in a resistor matched to ours would put back the 1/R spread that the trim removes.

Production trims at 27 C: read `iptat` at the mid code, set code = 32 + round((1 uA / I_mid - 1) 112), and read it again. The output moves about 0.28 % per kelvin, so the die temperature must be known to about 1 K. The `ptat` bench does the same search at each corner's process, supply and resistor, then holds the code at six temperatures from -20 C to 85 C:

![Trimmed iptat against temperature at tt, slow and fast](ptat.png)

The plot is made by `make plots` on commit 6ef3894 (schematic of the PTAT cells, drawn cells extracted). In `.ci/run` on b11b6f4 the trimmed output leaves its law by at most 0.40 C at the four corners, and by 0.80 C sigma at 85 C over the specification's 30 samples (0.75 C on 030e41a and 0.94 C before the wake hold, whose devices each changed the draw), and by 0.89 C on 100 samples of another seed. The spread comes mostly from the units' mismatch, whose ratio errors change with temperature in weak inversion, and from the OTA's offset. A larger ΔVBE did not narrow it on more than one draw of samples (`doc/design_notes.md`).

The core has one operating state. A DC sweep of temperature once settled 9 % low at slow_res_low, but a transient started from a sweep's solution at 43 C stays on the fresh operating point, and a state pushed 7 % low returns within 10 us (`ptat_single_state`). The trim code can be written while the loop runs. After a write from 31 to 32 or back, `iptat` is within 0.1 % of its new value 1.1, 1.3 and 1.0 us later at tt, slow and fast (`trim_write_settle`). Each write kicks `iptat` for a few nanoseconds, about 14 fC at tt, which a reading averaged over 100 us does not see.

## Real-number model

`model/housekeeping_bias_model.sv` has the top level's control ports and its outputs as `real` currents, and steps its equations every 2 ns. Each corner's parameters are written by the `model` bench (`benches/model.sh`) from block simulations of the extracted cells at that corner. None is taken from a run of the whole circuit.

| Port | Direction | Description |
|---|---|---|
| `pd`, `tpd` | input | power-down, either clamps every line and sets every current to zero |
| `tsel0` .. `tsel6` | input | test select, as on the top level |
| `ptrim[5:0]` | input | trim code of `iptat`, 32 when left open |
| `isnk0` .. `isnk3`, `isrc0`, `isrc1`, `iptat` | output, real | output currents (A), zero on a selected pin |
| `atest` | output, real | the selected output's current, or a clamped output's leakage in power-down |
| `iavdd` | output, real | avdd current, the power-down value when clamped |

| Block run | Parameters |
|---|---|
| `core`: reference, start-up and cascode bias cell | line voltages, slopes of M1 and M2, supply current |
| `bank`: source and sink banks on those lines | nbias, the six output currents, the feed into nbias, the slopes of the sinks and PMOS copies |
| `lines`: every cell on the lines, with the top level's wire loads | the capacitance of each line, `pptat` and its MOS compensation capacitor included, at 0 to 120 % of its swing, with the PTAT core's wake hold kept off |
| `park`: every cell, pref held at avdd | the start-up node's, nref's and ncas's parked levels, and M2's current with nref parked |
| `startup` and `fill`: the start-up cell alone, its node forced | the stack's current and the node's capacitance at the parked level, MK1's current at two node voltages, MK2's current, a follower's current with its line at ground and parked, the fill current and the stack's channel charge |
| `loop`: the reference with its lines loaded | the loop's time constant, for the cascode lines |
| `powerdown`: every cell clamped | power-down current, a clamped sink and a clamped `iptat` at atest |
| `ptat`: the PTAT core and trim on the held reference lines, the loop opened at its operating point | `pptat`, the unit current, the OTA's output with `pptat` 5 to 60 mV either side, the compensation network's resistance, the lag from `pptat` to the pair's currents, the mirror node's voltage, capacitance and conductance, the supply current |
| `hold`: the same, with the wake hold forced on | `iptat` on the replica over its operating value, the replica's time constant, the hold buffer's conductance and slew currents |
| `hold_time`: the PTAT core waking, nref stepped from its parked level | the hold after st falls |

On wake the pull-up stack fills its channels, then the start-up node rises through the stack against MSN, a copy of M1 on nref. Its three followers lift nref, nbias and ncas by a square law through their measured points, so the node settles where MSN sinks the stack's current and the lines park below their operating points. MK1 pulls pref down by a square law in the node's voltage, and MK2 pulls pcas. pref is the node where the PMOS diode meets MK1 and M2, and nref, nbias and ncas are each charged by a PMOS copy of pref against their own diode. Every copy follows an exponential law in its gate voltage. M2's exponent bends down below the operating point so that it passes through its parked current. Once the copies lift nref past its parked level, MSN pulls the node down and the kick and the followers let go. The sinks follow nbias and the sources follow pref.

The PTAT core's st is taken as the start-up node, because it has the same stack against another copy of M1 on nref. While the wake hold is on, the buffer holds `pptat` on the replica, whose node is a diode of seven units against a copy of M1 on nref, so `iptat` follows nref at its measured ratio to its operating value. The hold ends the measured hold time after st falls, scaled by MTD's current, a copy of M1 on nref. The OTA's pair then follows the error of `pptat` through its swept transfer and one pole. One side of the pair drives the mirror's gate xa, which starts from ground after power-down, as the core clamps it there, and whose capacitance and conductance give it its own lag. The output is the mirror against the other side. `pptat` carries the line's capacitance and the compensation network, whose MOS capacitor is taken over its swing like the lines. `iptat` is the unit current times (80 + code), following `pptat` by the units' exponential law. The same bench simulates the transistors' wake-up and prints the model's error, held to 15 % by `model_wake_agreement`, and each output's peak over its settled current for the model and the worst of the transistors. The `model_long` bench does the same after 2 ms of power-down, held by `model_wake_agreement_long`. The model clamps every state in power-down, so its own wake is the same after any power-down. The PTAT core's second tail while st is high is not modelled, so the model's `iptat` rises to 1.23 times its current at tt, where the transistors' reaches 1.07 times.

## Production test

`make testmode` writes the tester's procedure (`testmode/write_procedure.tcl`) from the run's results in `testmode/extracted_results.csv` (collected with `make testmode-table` from the main configuration's run in `.ci/run` on b11b6f4), and plays it on the sequencer RTL and the model at tt, slow and fast. Each read passes within 0.7234 to 1.3935 uA for a sink or source, within 0.7550 to 1.3542 uA for `iptat` at the mid code, and within 5 nA of zero in both power-down steps, 8 us after its strobe. The wait is twice the worst wake-up, rounded up, because `iptat` settles after the other outputs. The first power-down step's current decays after its strobe (15 nA at 0.5 us and 1.0 nA at 5 us on the transistors at tt and fast, before the mirror change), so it must not be read sooner. `testmode/README.md` gives the window formula. After a trim write the procedure must wait at least the 1.3 us that `iptat` takes to settle at slow. The trim step of the procedure (read at the mid code, compute, set and read again) comes with the drawn macro.

## Layout

The four analog cells that set the reference's matching are drawn by Magic Tcl scripts in `layout/`, with the kit's device generators. All pass DRC with the kit's KLayout deck and Magic's rules, and LVS against their schematics.

| Cell | Area (um2) | Matching |
|---|---|---|
| `beta_ref` | 2521.5 | M1 at the centre of one row of the eight M2 units (D 2 2 2 2 1 2 2 2 2 D), MP1 and MP2 (W 13.75 L 7) between dummies, four res_high_po segments between two dummy segments |
| `startup` | 207.2 | the sense device drawn as a copy of M1 in M1's orientation, the long kick MK1 across the cell, the three followers and the two short kicks in one row that shares node s |
| `cascode_bias` | 254.0 | its copies of M1 and MP2 in their orientation |
| `sink_bank` | 2227.0 | two rows, D 0 1 I 2 3 D over D 3 2 I 1 0 D, each output's two fingers symmetric about the centre, and the five cascodes in a row of their own between dummies |

![The four drawn cells](layout.png)

## Crossings

`make crossings` ran the shortest benches once at the crossings of the specification's ranges, outside continuous integration, on commit 60cf1bf, with the four drawn cells extracted and the other cells as schematics. After the PTAT core's clamps and second tail, the wake bench was run again at each crossing (`signoff sim benches/sim.toml wake` on b11b6f4, and `.ci/run` on b11b6f4 for ss, -20 C, 1.62 V), and its two columns below are from those runs. The change moved the other figures at the locked corners in the fourth digit at most, because its devices are off once the core is awake. It prints the figures without judging them. Every row that applies was met, and the PTAT core started and held its law at each crossing.

| Corner | Output current (uA) | iptat, mid code (uA) | Wake-up (us) | Worst wake peak | Loop gain (dB) | Sink change (%) | PTAT law (C) | PTAT phase margin (degrees) |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.62 V, low resistance | 1.367 to 1.368 | 1.332 | 3.79 | 1.12 | -8.46 | 0.36 | 0.35 | 53.8 |
| ff, 85 C, 1.98 V, high resistance | 0.989 | 0.998 | 2.84 | 1.25 | -8.75 | 0.34 | 0.16 | 53.6 |
| tt, 27 C, 1.8 V, low resistance | 1.195 to 1.196 | 1.170 | 3.12 | 1.04 | -8.34 | 0.33 | 0.37 | 56.6 |
| tt, 27 C, 1.8 V, high resistance | 0.856 to 0.857 | 0.877 | 2.70 | 1.15 | -8.64 | 0.37 | 0.15 | 56.7 |
| ss, -20 C, 1.62 V, low resistance | 1.038 to 1.040 | 1.024 | 3.63 | 1.08 | -8.21 | 0.40 | 0.28 | 58.2 |
| ss, -20 C, 1.98 V, high resistance | 0.742 to 0.743 | 0.768 | 3.46 | 1.69 | -8.50 | 0.47 | 0.12 | 59.5 |

The sources peak highest at ss, -20 C, 1.98 V, 1.69 times their current (1.26 uA), against 9.3 uA there before the kick was changed. The slowest crossing is ff, 85 C, 1.62 V (3.79 us, `iptat` last, the sinks at 3.44 us). Its cause was not traced.

With dvdd rising 90 us after avdd, and the routed sequencer in transistors holding `test_en` and `strobe` low, no output dipped by more than 0.24 % at tt, slow or fast, and `tpd` and `tsel0` rose no higher than 0.37 V while dvdd ramped. `iptat` starts at code 0 until the trim's buffers on dvdd come up, so its dip is taken against that current.
