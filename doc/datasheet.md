# Housekeeping bias datasheet

Housekeeping bias is the bias generator of a SKY130 wearable biopotential chip. It delivers four cascoded 1 uA NMOS sinks and two cascoded 1 uA PMOS sources to the front-end OTAs, and wakes from power-down to settled currents within a few microseconds so that the front ends can be duty-cycled. It runs from one analog supply of 1.62 V to 1.98 V, from -20 C to 85 C, and has no trim.

## Circuit

A constant-gm beta multiplier sets the current. M1 is a diode, M2 is eight units of M1 in parallel (K = 8) with res_high_po in its source, and a 1:1 PMOS mirror closes the loop. Both devices sit near weak inversion (IC 0.5 and 0.06), where the current follows n UT ln K over R and so tracks temperature over resistance rather than mobility. M2 and the PMOS mirror output are cascoded so that avdd does not move the current, and a 1 pF MOS capacitor on pref keeps the loop's return ratio free of peaking.

A low-voltage cascode bias cell makes ncas and pcas from two 1 uA branches. Each bias diode runs at a higher inversion coefficient than the cascode it biases, which puts the cascoded mirror device's drain a fixed number of thermal voltages above its saturation voltage (1 UT for the sinks, 2 UT for the PMOS mirrors). Because both the margin and the saturation voltage scale with UT, the bias tracks across temperature, and the threshold voltage cancels across process.

The source bank holds three identical cascoded PMOS units on pref and pcas: the two sources and the feed of the sink bank. The sink bank is a low-voltage cascode mirror whose input stack ends on nbias, so that input and outputs see the same drain voltage. All six outputs therefore carry the same PMOS mirror error, and the resistor value centres them together.

The start-up circuit compares nref with a weak pull-up (about 0.27 uA at tt). While nref is near ground, its node s is high and two long kick devices pull pref and pcas low. Every PMOS copy then drives its own line (nref, ncas, nbias) with several times its steady current, which is also the wake slew. Once the reference runs, s falls and the kick devices are off. The circuit senses a level, so it starts from a supply ramp of any speed.

The test mux has, for each output, a transmission gate to its pin and one to atest, with inverters on avdd. In power-down (pd or tpd high) every gate line is clamped to its rail, the start-up is disabled and no branch conducts.

## Ports

| Port | Direction | Description |
|---|---|---|
| `avdd`, `avss` | supply | 1.62 V to 1.98 V |
| `pd` | input | power-down, active high, CMOS levels from the chip's logic |
| `tpd` | input | power-down from the test sequencer |
| `tsel0` .. `tsel5` | input | one-hot test select, in order isnk0..3, isrc0..1, all low in normal operation |
| `isnk0` .. `isnk3` | output | 1 uA sinks, compliance 0.25 V to 0.9 V |
| `isrc0`, `isrc1` | output | 1 uA sources, compliance 0 V to avdd - 0.35 V |
| `atest` | output | the selected output's current, at a voltage forced by the tester |

The test sequencer (`rtl/test_sequencer.sv`) sits in the chip's digital domain dvdd. It has inputs `strobe` and `test_en` and outputs `tsel[5:0]`, `tpd` and `done`.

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
| 7 | isnk0 | 1 | 0 | the clamped sink, about 1 nA 5 us after the strobe |
| 8 and later | none | 0 | 1 | nothing |

`done` holds until `test_en` falls.

## Sizing

The sizes come from `make sizing`. It sweeps nfet_01v8 and pfet_01v8 in ngspice at the locked corners, fits the EKV specific current and slope factor of each length, takes the Pelgrom coefficient from a mismatch run of the kit's models (A_VT 3.89 mV um for nfet_01v8), and sizes every role of `sizing/devices.tcl`. The sink main device is picked by a scan of the inversion coefficient: the least area that gives a pair sigma of 0.71 % and still leaves the output 0.25 V of compliance at the slow, low-resistance corner, with the five bank mains under 4.5 pF of gate load. `make sizing-trace` holds every schematic device to the table.

| Role | Type | W (um) | L (um) | IC | gm/ID (1/V) |
|---|---|---|---|---|---|
| ref_m1 | nfet_01v8 | 9.005 | 4 | 0.50 | 19.3 |
| ref_m2 | nfet_01v8 | 8 x 9.005 | 4 | 0.063 | 24.9 |
| ref_res | res_high_po_0p69 | 0.69 | 4 x 35.58 | | |
| pmirror | pfet_01v8 | 7.03 | 4 | 2.0 | 11.9 |
| ncasc | nfet_01v8 | 5.945 | 0.5 | 0.10 | 24.0 |
| pcasc | pfet_01v8 | 20.555 | 0.5 | 0.10 | 23.1 |
| sink_main | nfet_01v8 | 2 x 6.955 | 11.695 | 0.95 | 16.5 |
| ncas_bias | nfet_01v8 | 1.84 | 8 | 4.9 | 9.5 |
| pcas_bias | pfet_01v8 | 2.99 | 8 | 9.4 | 6.6 |

The resistor length includes a centring ratio of 1.015, the operating bench's output current at tt over the EKV estimate, because the script's model of the beta multiplier leaves out the cascodes and the mirror's drain voltages.

## Electrical characteristics

The reference, the start-up, the cascode bias cell and the sink bank are figures of their extracted layouts (capacitance only). The source bank, the test mux and the power-down cell are still schematics with junction areas, and the nets between cells carry the top level's estimated wire loads. Both columns come from `.ci/run` on a clean clone of commit 6a445f3 (`signoff run`, the locked corners). Each extracted figure is the worst over its corners and outputs. The model column is the `model` bench of the same run: the real-number model with its parameters from block simulations of the same extracted cells at tt, slow and fast. The extracted figures are those of commit 8c40bb4 to every printed digit, as no circuit has changed since.

| Figure | Limit | Extracted (6a445f3) | Model (6a445f3), tt / slow / fast |
|---|---|---|---|
| Output current at tt (uA) | 0.97 to 1.03 | 0.99741 to 0.99843 | 0.99777 to 0.99828 |
| Output current over corners (uA) | 0.6 to 1.6 | 0.7546 at slow to 1.356 at fast | 0.7552 at slow to 1.3556 at fast |
| Supply current, active, at tt (uA) | 15 | 7.2229 | 7.2226 |
| Supply current, power-down, at fast (nA) | 50 | 9.2985, of which 9.05 is the sequencer on dvdd | 0.243 on avdd; the sequencer is not in the model |
| Wake-up to 2 % (us) | 5 | 1.63 / 2.49 / 1.23 | 1.69 / 2.33 / 1.17 |
| Model wake-up against the transistors (%) | 15 | | 3.4 / 6.6 / 5.0 |
| Start-up, 10 us and 1 ms ramps, 20 samples (uA) | 0.6 to 1.6 | 0.685 least (slow) to 1.447 most (fast) | not modelled, the model wakes from power-down only |
| Reference loop gain, peak (dB) | -3 | -8.53 / -7.92 / -8.55 | not modelled |
| Sink change, 0.9 V to 0.25 V, at slow (%) | 1 | 0.45 (0.37 with low-resistance poly) | not modelled, the outputs do not depend on their voltage |
| Sink pair mismatch, sigma of 30 samples (%) | 1 | 0.62 (sinks 0 and 1), 0.71 (worst pair, sinks 0 and 2) | not modelled, the model takes the block's nominal currents |
| Test-pin error (%) | 2 | 0.11 / 0.18 / 0.06 | 0 by construction |
| Power-down step at atest (nA) | 5 | 0.17 to 0.21 | -0.004 / -0.003 / 0.019 |
| Output change over 1.62 V to 1.98 V (%) | 2 (stretch) | 0.41 / 0.72 / 0.22 | not modelled |
| Load pair gm against tt, -20 C and 85 C (%) | 15 (stretch, missed) | 1.4 / 12.9 / 16.9 at -20 C | not modelled |

The power-down current at fast is almost all the routed sequencer's leakage on dvdd (9.05 nA). The analog cells draw 0.25 nA, of which the test mux takes 0.12 nA, the source bank 0.05 nA and the reference 0.04 nA. The transistors' power-down step is averaged 15 to 20 us after the step in the `testpin` transient, while the model takes the DC leakage of the blocks. Both are far inside the 5 nA window.

## Duty-cycled operation

A front end that wakes the bias generator, works for 20 us and powers it down again draws the average supply current below from avdd. The figures are computed by the model from the extracted block parameters (the `model` bench of `.ci/run` on 6a445f3, `benches/model/tb_wake.sv`): the charge of the first 20 us after each wake, wake-up included, plus the power-down current for the rest of the period.

| Duty cycle (20 us active per period) | tt (uA) | slow (uA) | fast (uA) |
|---|---|---|---|
| 1 % (period 2 ms) | 0.0742 | 0.0554 | 0.1012 |
| 10 % (period 200 us) | 0.741 | 0.554 | 1.010 |
| 100 % | 7.22 | 5.40 | 9.88 |

The wake-up costs about 3 % more charge than 20 us of steady current at tt. The sequencer's leakage on dvdd (9.05 nA at fast) comes on top, in the chip's digital domain.

## Wake-up and compliance

The wake-up plot shows the extracted transistors and the model at the slow corner (`make plots` on commit fbcdadc). Nothing moves for the first 0.35 us while the start-up's pull-up stack fills and its node rises. The kick then pulls pref about 150 mV below its operating voltage, every PMOS copy drives its line with several microamperes, and the sources overshoot. The sinks' gate line nbias has the largest capacitance and settles last, from below. Each sink conducts only once its own main device has pulled back its internal node, which ncas bootstraps on the way up, so the transistors' sinks start about 0.3 us after the model's. Every output is in its 2 % band 2.49 us after pd falls (2.33 us in the model).

![Wake-up at the slow corner, transistors and model](wake.png)

The sinks keep their current to well below 0.25 V at the slow corner (`make plots` on commit fbcdadc):

![Sink compliance](headroom.png)

## Real-number model

`model/housekeeping_bias_model.sv` has the top level's control ports and its outputs as `real` currents, and steps its equations every 2 ns. Each corner's parameters are written by the `model` bench (`benches/model.sh`) from block simulations of the extracted cells at that corner. None is taken from a run of the whole circuit.

| Port | Direction | Description |
|---|---|---|
| `pd`, `tpd` | input | power-down, either clamps every line and sets every current to zero |
| `tsel0` .. `tsel5` | input | test select, as on the top level |
| `isnk0` .. `isnk3`, `isrc0`, `isrc1` | output, real | output currents (A), zero on a selected pin |
| `atest` | output, real | the selected output's current, or a clamped sink's leakage in power-down |
| `iavdd` | output, real | avdd current, the power-down value when clamped |

| Block run | Parameters |
|---|---|
| `core`: reference, start-up and cascode bias cell | line voltages, slopes of M1 and M2, supply current |
| `bank`: source and sink banks on those lines | nbias, the six output currents, the feed into nbias, the slopes of the sinks and PMOS copies |
| `lines`: every cell on the lines, with the top level's wire loads | the capacitance of each line at 0 to 120 % of its swing |
| `startup` and `fill`: the start-up cell alone | kick currents and turn-on voltage, pull-up and fill currents, node capacitance, the stack's channel charge |
| `loop`: the reference with its lines loaded | the loop's time constant (0.24 us at tt), for the cascode lines |
| `powerdown`: every cell clamped | power-down current, a clamped sink at atest |

On wake the pull-up stack fills its channels, then the start-up node rises through the stack and turns the kick on. pref is the node where the PMOS diode meets the kick and M2, and nref, nbias and ncas are each charged by a PMOS copy of pref against their own diode. Every copy follows an exponential law in its gate voltage, limited by the kick. The sinks follow nbias and the sources follow pref. The same bench simulates the transistors' wake-up and prints the model's error, held to 15 % by `model_wake_agreement`.

## Production test

`make testmode` writes the tester's procedure (`testmode/write_procedure.tcl`) from the extracted run's results in `testmode/extracted_results.csv` (collected from `.ci/run` on 6a445f3), and plays it on the sequencer RTL and the model at tt, slow and fast. Each read passes within 0.7419 to 1.3787 uA for an output and within 5 nA of zero in the power-down step, 5 us after its strobe. The power-down step's current decays after its strobe (15 nA at 0.5 us, 1.0 nA at 5 us and 0.19 nA at 19 us on the transistors at tt and fast), so it must not be read sooner. `testmode/README.md` gives the window formula.

## Layout

The four analog cells that set the matching are drawn by Magic Tcl scripts in `layout/`, with the kit's device generators. All pass DRC with the kit's KLayout deck and Magic's rules, and LVS against their schematics.

| Cell | Area (um2) | Matching |
|---|---|---|
| `beta_ref` | 1901.5 | M1 at the centre of one row of the eight M2 units (D 2 2 2 2 1 2 2 2 2 D), MP1 and MP2 between dummies, four res_high_po segments between two dummy segments |
| `startup` | 190.1 | the sense device drawn as a copy of M1 in M1's orientation |
| `cascode_bias` | 254.0 | its copies of M1 and MP2 in their orientation |
| `sink_bank` | 2227.0 | two rows, D 0 1 I 2 3 D over D 3 2 I 1 0 D, each output's two fingers symmetric about the centre, and the five cascodes in a row of their own between dummies |

![The four drawn cells](layout.png)

## Crossings

`make crossings` ran the shortest benches once at the crossings of the specification's ranges, outside continuous integration, on commit 0395de2, on the schematics before the cells were drawn. Every row that applies was met.

| Corner | Output current (uA) | Wake-up (us) | Loop gain (dB) | Sink change (%) |
|---|---|---|---|---|
| ff, 85 C, 1.62 V, low resistance | 1.353 to 1.354 | 1.72 | -8.56 | 0.37 |
| ff, 85 C, 1.98 V, high resistance | 0.981 to 0.982 | 1.39 | -8.87 | 0.37 |
| tt, 27 C, 1.8 V, low resistance | 1.197 to 1.198 | 1.48 | -8.45 | 0.33 |
| tt, 27 C, 1.8 V, high resistance | 0.861 to 0.862 | 1.66 | -8.54 | 0.38 |
| ss, -20 C, 1.62 V, low resistance | 1.057 to 1.059 | 2.06 | -8.18 | 0.37 |

With dvdd rising 90 us after avdd, and the routed sequencer in transistors holding `test_en` and `strobe` low, no output dipped by more than 0.05 % at tt, slow or fast, and `tpd` and `tsel0` rose no higher than 0.37 V while dvdd ramped.
