# Housekeeping bias

Housekeeping bias is the SKY130 bias generator of a wearable biopotential chip. A constant-gm beta-multiplier reference with res_high_po sets 1 uA, a low-voltage cascode bias cell biases the cascodes of both polarities, and a distribution bank delivers four cascoded 1 uA NMOS sinks and two cascoded 1 uA PMOS sources to the front-end OTAs. A trimmed PTAT output, `iptat`, feeds the chip's temperature sensor: a PNP ΔVBE core with its OTA loop sets a current of UT ln 24 over R, and a 6-bit trim scales it to 1.00 uA at 27 C. A level-sensing start-up circuit also parks the NMOS gate lines just below their operating points on wake and pulls the PMOS line through its dead band, and the PTAT core holds its loop open until the reference is up, so that the outputs settle within a few microseconds of power-down ending without driving the front ends far past their currents. A transmission-gate mux steers any output to one analog test pin, power-down switches clamp every gate line to its rail, and a SystemVerilog sequencer steps the mux on each tester strobe. The devices are sized by gm/ID on the EKV inversion coefficient, by the Tcl script in `sizing/`. The circuit and its figures are described in `doc/datasheet.md`.

```
  pd  --+
  tpd --+--[ power_down ]-- pdi --> clamps on every gate line; start-ups off

  +----------+  pref   +--------------+  ncas   +-------------+  4  +----------+
  | beta_ref |-------->| cascode_bias |-------->|  sink_bank  |---->|          |--> isnk0..3
  |          |  nref   |              |  pcas   +-------------+     |          |--> isrc0..1
  +----------+-------->|              |-------->| source_bank |---->|          |--> iptat
     ^    |            +--------------+         +-------------+  2  | test_mux |--> atest
     |    | nref, ncas, pref                                        |          |
     |    v                                                         |          |
     |  +-----------+  pptat, pcas_t  +-----------+   1             |          |
     |  | ptat_core |---------------->| ptat_trim |---------------->|          |
     |  +-----------+                 +-----------+                 +----------+
     |        ^                             ^ ptrim0..5                  ^ tsel0..6
  +----------+ kick on pcas_t                                             |
  | startup  |<-- pdi                     strobe, test_en --> [ test_sequencer ] --> tpd, done
  +----------+  kick on pref, pcas,                           (dvdd domain)
                followers on nref, nbias, ncas
```

## Results

The reference, the start-up, the cascode bias cell and the sink bank are drawn in Magic (`layout/`), and every row below runs on their extracted netlists (capacitance only) with the schematics of the source bank, the test mux, the power-down cell and the PTAT core and trim, which stay schematic with junction areas and the top level's estimated wire loads. signoff names such a mixed run "on the schematic", because not every cell in it is extracted. The figures were made by `.ci/run` (`make check`, then `make sim CORNER=ss TEMP=-20 VDD=1.62`) on a clean clone of commit b11b6f4 with an empty HOME. Its main configuration ended `SIGNOFF OPEN`, with two project rows open (`ptat_spread_margin` and `wake_margin`, below) and five of its six planted faults caught; the sixth, `weak_sink_feed`, is open on `signoff/pending` (below). The model column is the real-number model in the same run, its parameters from block simulations of the same cells (the `model` bench). The sequencer rows come from Icarus and the routed block, and the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Model, tt / slow / fast |
|---|---|---|---|---|---|---|---|---|
| Output current of each sink and source into its load, typical | at least 0.97, at most 1.03 | 0.99365 | uA | tt | 0.99365 | 0.99463 | met | 0.99402 to 0.99443 |
| Output current of each sink and source into its load | at least 0.6, at most 1.6 | 0.73583 | uA | slow | 0.73583 | 1.3703 | met | 0.7365 to 1.3698 |
| Active supply current, both sources included, sink currents excluded | at most 15 | 12.39 | uA | tt | 12.39 | 12.39 | met | 12.39 |
| Power-down supply current | at most 50 | 11.233 | nA | fast | 11.233 | 11.233 | met | 0.74, avdd alone |
| Wake-up from power-down to all outputs within 2% of final | at most 5 | 3.5939 | us | slow | 2.0912 | 3.5939 | met | 2.96 / 3.38 / 2.70 |
| Every output after supply ramps of 10 us and 1 ms, 20 mismatch samples | at least 0.6, at most 1.6 | 0.70409 | uA | slow ramp=1e-05 sample 2 | 0.70409 | 1.4076 | met | not modelled |
| Peak loop gain of the self-biased reference loop | at most -3 | -8.4605 | dB | fast | -8.5248 | -8.4605 | met | not modelled |
| Sink current change from 0.9 V down to 0.25 V output | at most 1 | 0.47034 | % | slow | 0.39868 | 0.47034 | met | not modelled |
| Sink-to-sink mismatch, sigma of the difference of two sinks over their mean (sinks 0 and 1) | at most 1 | 0.70729 | % | tt, sigma of 30 samples | 0.70729 | 0.70729 | met | not modelled |
| Test-pin current against the selected output | at most 2 | 0.18962 | % | slow | 0.05066 | 0.18962 | met | 0 by construction |
| Wake-up time of the real-number model against the transistors | at most 15 | 9.266 | % | fast | 5.952 | 9.266 | met |  |
| Failures of the self-checking sequencer bench and its reset test | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| Setup slack of the routed sequencer, slow and fast corners with 5% derate | at least 0 | 19.75 | ns | tt | 19.75 | 19.75 | met |  |
| Hold slack of the routed sequencer, slow and fast corners with 5% derate | at least 0 | 0.2 | ns | tt | 0.2 | 0.2 | met |  |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| PTAT output at the mid trim code, typical | at least 0.97, at most 1.03 | 0.99808 | uA | tt | 0.99808 | 0.99808 | met | 0.998 |
| PTAT output after the trim search at 27 C, error against 1.00 uA | at most 1 | 0.28279 | % | slow | 0.19146 | 0.28279 | met | not modelled |
| Deviation of the trimmed PTAT output from its temperature law, in C, worst from -20 C to 85 C | at most 1 | 0.40044 | C | fast | 0.18074 | 0.40044 | met | not modelled |
| Sigma of the PTAT output's deviation from its law at 85 C, in C, each sample trimmed at 27 C | at most 1 | 0.7962 | C | tt, sigma of 30 samples | 0.7962 | 0.7962 | met | not modelled |
| Phase margin of the PTAT core's OTA loop | at least 45 | 53.98 | deg | fast | 53.98 | 58.896 | met | not modelled |
| Output change over the full supply range, 1.62 V to 1.98 V | at most 2 | 0.82066 | % | slow | 0.048742 | 0.82066 | met (stretch) | not modelled |
| Transconductance of the load OTA's input pair against typical | at most 15 | 16.79 | % | fast temp=85 | 0.2361 | 16.79 | missed (stretch) | not modelled |
| Test-pin current in the power-down step of the test sequence | at most 5 | 0.21287 | nA | fast | 0.16872 | 0.21287 | met | -0.005 / -0.003 / 0.020 |
| Source current change from 0 V up to avdd - 0.35 V output | at most 1 | 0.25603 | % | slow | 0.16943 | 0.25603 | met | not modelled |
| Test-pin current in the power-down step with iptat selected | at most 5 | 0.018637 | nA | tt | 0.017283 | 0.018637 | met | 0.015 / 0.011 / 0.009 |
| Spread of each output from mismatch, sigma over mean, 30 samples (worst of `output_spread_isnk0` to `_isrc1`) | at most 0.03 | 0.020444 |  | slow, isrc0 | 0.01225 | 0.020444 | met | not modelled |
| PTAT output at the mid trim code, every corner | at least 0.6, at most 1.6 | 0.76798 | uA | slow | 0.76798 | 1.3317 | met | 0.768 to 1.331 |
| Change of iptat from 1.62 V to 1.98 V, read at the end of a 200 us ramp of avdd, while the loop still follows the ramp (the settled change is larger) | at most 0.5 | 0.043379 | % | fast | 0.01844 | 0.043379 | met | not modelled |
| Sigma of the PTAT output's deviation from its law at 85 C, 30 trimmed samples, with margin to the limit (`ptat_spread_margin`) | at most 0.7 | 0.7962 | C | tt, sigma of 30 samples | 0.7962 | 0.7962 | missed, pending | not modelled |
| Each of the 63 trim steps against the nominal step, 27 C | at least 0.5, at most 1.5 | 0.9576 |  | tt | 0.9576 | 1.0046 | met | 1 by construction |
| iptat 200 us after starting from a DC sweep's solution at 43 C, over a fresh operating point (`ptat_single_state`) | at least 0.995, at most 1.005 | 1 |  | slow_res_low | 1 | 1 | met | not modelled |
| Time from a trim write, 31 to 32 and back, to iptat staying within 0.1 % of its new value (`trim_write_settle`) | at most 10 | 1.31 | us | slow | 0.9663 | 1.31 | met | not modelled |
| Largest current of an output during wake-up over its current before power-down (`wake_peak`) | at most 1.5 | 1.4531 |  | slow | 1 | 1.4531 | met | 1.23 / 1.44 / 1.25 |
| Wake-up from power-down to every output within 2 % of its current, slow (`wake_margin`) | at most 3.5 | 3.5939 | us | slow | 2.157 | 3.5939 | missed, pending | 3.38 at slow |
| Swing of an output past its settled current once it has entered its 2 % band (`wake_ringing`) | at most 1 | 0.57306 | % | slow | 0 | 0.57306 | met | not modelled |
| First wake-up after a supply ramp in power-down, every output within 2 % (`wake_after_ramp`) | at most 5 | 3.77 | us | slow | 2.28 | 3.77 | met | not modelled |
| Wake-up after a wake aborted 1 us in, every output within 2 % (`wake_after_abort`) | at most 5 | 3.5332 | us | slow | 2.0787 | 3.5332 | met | not modelled |
| Largest current of an output during the first wake after a ramp, over its settled current (`wake_history_peak_ramp`) | at most 1.5 | 1.4505 |  | slow | 1 | 1.4505 | met | not modelled |
| Largest current of an output during an aborted wake and the wake after it, over its settled current (`wake_history_peak_abort`) | at most 1.5 | 1.3752 |  | slow | 1 | 1.3752 | met | not modelled |
| Wake-up time of the real-number model against the transistors after 2 ms of power-down (`model_wake_agreement_long`) | at most 15 | 9.487 | % | fast | 6.131 | 9.487 | met |  |

The output spreads read 1.51 to 1.65 % at tt, 1.91 to 2.04 % at slow and 1.23 to 1.35 % at fast, one row for each output, because a statistic over samples needs one value a sample. They come from the reference's PMOS mirror, whose diode feeds every copy on `pref`, and from each output's own copy; the mirror and the source bank's copies are sized for them by the gm/ID script (`doc/design_notes.md`). The sink pairs are held one by one by the project rows `sink_pair_01` to `sink_pair_23` (sigma of 0.451 % to 0.707 % in the same 30 samples). The PTAT rows hold the output at the mid code, the trim search at 27 C with its error against 1.00 uA, the trimmed output against its law from -20 C to 85 C at tt, slow, slow_res_low and fast, and the spread of that law at 85 C over 30 samples, each trimmed on its own. The locked spread row reads 0.796 C here, against 0.749 C on 030e41a and 0.944 C before the wake hold, because every device added to the PTAT core changes the draw of samples. On 100 samples of another seed it reads 0.894 C, still under the locked 1 C. The project row `ptat_spread_margin` asks for 0.7 C on the same samples. Three recorded attempts with a larger ΔVBE did not reach it on more than one draw of samples, so it stays on `signoff/pending` with its best figure. The transconductance stretch row is out of reach by design. The constant-gm reference makes the load pair's gm follow 1/R of res_high_po, whose low corner is 14.8 % below nominal, so gm rises by about 17 % there whatever the temperature. It stays on `signoff/pending` too.

The wake-up rows hold every output to 1.5 times its current during the wake (`wake_peak`, at tt, slow, slow_res_low and fast), and the first wake after a supply ramp in power-down and a wake aborted 1 us in to the specification's 5 us and the same peak (`wake_history` at slow). The sources peak at 1.45 times their current at slow, against six to seven times before the start-up's followers, and `iptat` at 1.01 to 1.14 times. The `model_long` bench runs the wake after 2 ms of power-down, the period of the datasheet's duty cycle, and holds the model to it as the `model` bench does after 20 us. The PTAT core clamps its input pair's nodes in power-down and gives the pair a second tail while its start-up signal is high, so the wake no longer depends on the length of the power-down (2.79 / 3.66 / 2.98 us after 2 ms against 2.78 / 3.59 / 2.98 us after 20 us at tt / slow / fast). The swing past the settled value once in the band is now within 1 % at slow (`wake_ringing`, 0.57 %). The project row `wake_margin` (every output in its 2 % band by 3.5 us at slow) is still missed by `iptat`, at 3.59 us, after four recorded attempts (`doc/design_notes.md`, "Wake-up without overshoot" and "A long power-down woke the PTAT core late"), and stays on `signoff/pending`. The locked wake-up row keeps 28 % of margin at slow.

The model's power-down figure is the avdd current alone, because the sequencer's dvdd leakage (10.16 of the 11.23 nA) is not in the model. `doc/datasheet.md` gives the model's duty-cycled supply current and the production test windows.

Each drawn cell also has a configuration of its own, with DRC (KLayout's deck and Magic's rules), LVS, extraction and one row on a bench of that cell alone, its neighbours replaced by kit devices or sources at its pins. All four ended `SIGNOFF PASS` in the same run.

| Cell | Area (um2) | Wiring (fF) | Own row | Limit | Worst | Where |
|---|---|---|---|---|---|---|
| `beta_ref` | 2521.5 | 163.9 | branch current (uA) | 0.6 to 1.6 | 0.758 | slow |
| `startup` | 207.2 | 38.6 | kick release after nref starts rising (us) | at most 1.5 | 1.068 | slow |
| `cascode_bias` | 254.0 | 40.2 | current change of a sink copy under ncas, 0.9 V to 0.25 V (%) | at most 1 | 0.488 | slow |
| `sink_bank` | 2227.0 | 100.0 | spread of the four outputs, 30 samples (%) | at most 3 | 1.690 | tt, sample 10 |

The four cells take 5,210 um2 together. `startup` grew by 31 um2 for its followers and the longer kick device. The layout plot (`make layout-plot` on commit 030e41a) shows the cells in the order of the table:

![The four drawn cells](doc/layout.png)

The whole of `.ci/run` on b11b6f4 took 40.8 minutes (2449 s) on 8 cores, `make sim` at the end included, over the 30 minutes that continuous integration aims at. The main configuration's rows took 1405 s, against 714 s on 030e41a, because the `model_long` bench's 2.1 ms transistor decks (about 8 minutes at each corner) started last of all, and its six planted faults took 158 s. Its row now comes first among the project rows, and in `.ci/run` on 23a3273 its bench started right after the locked rows' benches, before the other project rows' benches. `.ci/run` on a clean clone of b5670c7 (the same circuits and benches, with longer time limits for `ptat_steps` and `model_long`) ended with the same verdicts and took 54.1 minutes (3244 s), the main configuration's rows 1779 s and its faults 224 s. The `model` bench at tt took 307 s there against 210 s on b11b6f4 on the same deck, so part of the difference is the machine. On a clean clone of ca03660, where `make sim` also gives `ptat_steps` 15 minutes, it ended with the same verdicts in 59.5 minutes (3567 s): the main configuration's rows 2094 s, its faults 248 s, and `ptat_steps` 425 s in the main configuration and 369 s in `make sim`. Continuous integration now takes well over its aim of 30 minutes, most of it in the three 2 ms wake decks. The faults are caught as follows: `swapped_test_select` by `test_pin_match` (100 %), `short_resistor_segments` by `output_current_typical` (1.1006 uA), `synchronous_clear` by `sequencer_bench_failures` (708), `short_ptat_segments`, the PTAT resistor as sixteen short segments whose heads carry no temperature coefficient, by `ptat_temperature_error` (2.174 C at fast, while the trim still reaches 1.00 uA), and `long_wake_hold`, the PTAT core's hold timer with a capacitor of sixteen times its area, by `wake_time` (9.21 us at slow). `weak_sink_feed`, a feed unit at a quarter width, is no longer caught by `wake_time`, because the start-up's follower now parks nbias on wake and the sinks wake in 3.86 us at slow (`signoff sim ... wake` on a copy of a498a7b with the patch applied); the quarter feed still puts the sinks at about 0.33 uA at tt. It stays in, on `signoff/pending`.

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, xschem, Magic and Netgen, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, KLayout's Python module in `$PYTHON_EXE` for the layout plot, gnuplot for `make plots` only, and `signoff`, the project's sign-off tool. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

Every bench at the typical corner:

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests and the whole sign-off, as continuous integration runs them:

    make check

`.ci/run` then runs `make sim CORNER=ss TEMP=-20 VDD=1.62` as typed, so that the first command a user types is tried on every landing.

## Make targets

| Target | What it does |
|---|---|
| `make sch` | netlists the xschem leaf cells into `build/sch`, and checks that the four script-typed schematics equal what their scripts write |
| `make sizing` | sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 in ngspice and runs the gm/ID sizing script, writing `build/sizing/devices.tsv` and the PTAT records in `build/sizing/ptat.tsv` |
| `make sizing-trace` | holds every gm/ID-sized device of the schematics to that table |
| `make sim CORNER=ss TEMP=-20 VDD=1.62` | every bench at one corner (tt, ss or ff), temperature and supply inside the specification's ranges, except the trim's steps, which are read at 27 C as production trims; it prints the figures and fails only when a bench cannot run, and the verdicts stay with `make check` |
| `make crossings` | the shortest benches, the PTAT benches among them, at the crossings of the ranges, outside continuous integration |
| `make rtl`, `make rtl-test` | the sequencer in Icarus, its reset test and its self-checking bench |
| `make rtl-flow`, `make rtl-netlist` | the sequencer through the stock OpenROAD flow on sky130hd, and its routed netlist as kit cells |
| `make test` | the project's own tests: sizing on a known EKV curve, the logic benches, the co-simulation, the cell checks and the bench measures on known signals |
| `make check` | builds everything, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws `beta_ref`, `startup`, `cascode_bias` and `sink_bank` in batch Magic from `layout/CELL.tcl`, writing `build/layout/CELL.mag` and `CELL.gds` |
| `make lvs` | DRC and LVS of the four cells, by `signoff run` of each cell's own configuration with `--only drc,lvs` |
| `make pex` | `signoff extract` of the four cells into `build/extracted`, then the wake-up bench at tt on them |
| `make layout-plot` | `doc/layout.png`, the four cells side by side, from their GDS |
| `make model` | the `model` bench at tt, slow and fast: block simulations of the extracted cells give the real-number model's parameters (`build/model/CORNER/model_params.svh`), then the model's and the transistors' wake-up |
| `make testmode` | writes the production test procedure with its pass windows (`build/testmode/procedure.txt`) from `testmode/extracted_results.csv`, then plays it on the sequencer and the model at tt, slow and fast |
| `make testmode-table RUN=build/signoff/housekeeping_bias` | collects that table again from a sign-off run |
| `make plots` | `doc/wake.png` (transistors and model) and `doc/headroom.png` at slow, and `doc/ptat.png`, the trimmed PTAT output over temperature at tt, slow and fast; needs gnuplot |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `test_mux`, `power_down`, `ptat_core` and `ptat_trim` are typed by the Tcl scripts beside them, which share the procedures in `xschem/lib/sheet.tcl` |
| `spice/` | the hand-written top level `housekeeping_bias` with the estimated wire loads of its long nets |
| `sizing/` | the sweep decks, the EKV fit and the sizing script with its device roles |
| `rtl/`, `flow/` | the test sequencer, its co-simulation wrapper and its place-and-route script |
| `model/` | the real-number SystemVerilog model |
| `testmode/` | the production test writer, its results table and its notes |
| `layout/` | one Magic Tcl script for each drawn cell, and the plot script |
| `benches/` | one ngspice deck for each figure, the command benches `gm.sh`, `ptat_state.sh` (with its deck `ptat_state.sp`) and `model.sh` (with its block decks in `benches/model/`), one deck for each drawn cell's own row, and `sim.toml`, the benches without rows for `make sim` and `make crossings` |
| `signoff/` | the main configuration, one configuration for each drawn cell, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases, and the planted faults |
| `doc/` | the datasheet, the design review table and the design notes |

## Open items

`signoff/pending` holds four entries. The project row `ptat_spread_margin` asks for 0.7 C of PTAT spread at 85 C on the specification's 30 samples and reads 0.796 C (0.894 C on 100 samples of another seed), while the locked row's 1 C is met. Three attempts with a larger ΔVBE are recorded in `doc/design_notes.md`. The project row `wake_margin` asks for every output in its 2 % band by 3.5 us at slow and reads 3.59 us, `iptat` last, after four recorded attempts. The planted fault `weak_sink_feed` is no longer caught by `wake_time`, as described above. The transconductance stretch row stays at its best figure of 16.79 %. The constant-gm reference makes the load pair's gm follow 1/R, and res_high_po's low corner is 14.8 % below nominal, so it is out of reach. `doc/design_notes.md` records the analysis and three attempts. The row gates nothing.

The source bank, the test mux, the power-down cell and the PTAT core and trim are still schematics, with the top level's estimated wire loads between cells. Drawing them and the macro with its LEF is the next stage.
