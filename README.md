# Housekeeping bias

Housekeeping bias is the SKY130 bias generator of a wearable biopotential chip. A constant-gm beta-multiplier reference with res_high_po sets 1 uA, a low-voltage cascode bias cell biases the cascodes of both polarities, and a distribution bank delivers four cascoded 1 uA NMOS sinks and two cascoded 1 uA PMOS sources to the front-end OTAs. A level-sensing start-up circuit also slews every gate line on wake, so that the outputs settle within a few microseconds of power-down ending. A transmission-gate mux steers any output to one analog test pin, power-down switches clamp every gate line to its rail, and a SystemVerilog sequencer steps the mux on each tester strobe. The devices are sized by gm/ID on the EKV inversion coefficient, by the Tcl script in `sizing/`. The circuit and its figures are described in `doc/datasheet.md`.

```
  pd  --+
  tpd --+--[ power_down ]-- pdi --> clamps on nref, pref, nbias, ncas, pcas; start-up off

  +----------+  pref   +--------------+  ncas   +-------------+  4  +----------+
  | beta_ref |-------->| cascode_bias |-------->|  sink_bank  |---->|          |--> isnk0..3
  |          |  nref   |              |  pcas   +-------------+     | test_mux |--> isrc0..1
  +----------+-------->|              |-------->| source_bank |---->|          |--> atest
       ^               +--------------+         +-------------+  2  +----------+
       | kick, wake slew                                                 ^ tsel0..5
  +----------+                                                           |
  | startup  |<-- pdi                     strobe, test_en --> [ test_sequencer ] --> tpd, done
  +----------+                                                 (dvdd domain)
```

## Results

The reference, the start-up, the cascode bias cell and the sink bank are drawn in Magic (`layout/`), and every row below runs on their extracted netlists (capacitance only) with the schematics of the source bank, the test mux and the power-down cell, which stay schematic with junction areas and the top level's estimated wire loads. signoff names such a mixed run "on the schematic", because not every cell in it is extracted. The figures were made by `.ci/run` (`make check`) on a clean clone of commit 6a445f3, whose main configuration ended `SIGNOFF PASS` with its four planted faults caught. The model column is the real-number model in the same run, its parameters from block simulations of the same cells (the `model` bench). The sequencer rows come from Icarus and the routed block, and the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Model, tt / slow / fast | Schematic only (eb94ed4) |
|---|---|---|---|---|---|---|---|---|---|
| Output current of each sink and source into its load, typical | at least 0.97, at most 1.03 | 0.99741 | uA | tt | 0.99741 | 0.99843 | met, drawn cells extracted | 0.99777 to 0.99828 | 0.99795 |
| Output current of each sink and source into its load | at least 0.6, at most 1.6 | 0.7546 | uA | slow | 0.7546 | 1.356 | met, drawn cells extracted | 0.7552 to 1.3556 | |
| Active supply current, both sources included, sink currents excluded | at most 15 | 7.2229 | uA | tt | 7.2229 | 7.2229 | met, drawn cells extracted | 7.2226 | |
| Power-down supply current | at most 50 | 9.2985 | nA | fast | 9.2985 | 9.2985 | met, drawn cells extracted | 0.243, avdd alone | |
| Wake-up from power-down to all outputs within 2% of final | at most 5 | 2.4945 | us | slow | 1.1167 | 2.4945 | met, drawn cells extracted | 1.69 / 2.33 / 1.17 | 2.4087 |
| Every output after supply ramps of 10 us and 1 ms, 20 mismatch samples | at least 0.6, at most 1.6 | 0.68522 | uA | slow ramp=1e-05 sample 16 | 0.68522 | 1.4471 | met, drawn cells extracted | not modelled | |
| Peak loop gain of the self-biased reference loop | at most -3 | -7.9202 | dB | slow | -8.5544 | -7.9202 | met, drawn cells extracted | not modelled | |
| Sink current change from 0.9 V down to 0.25 V output | at most 1 | 0.44766 | % | slow | 0.37169 | 0.44766 | met, drawn cells extracted | not modelled | 0.44841 |
| Sink-to-sink mismatch, sigma of the difference of two sinks over their mean (sinks 0 and 1) | at most 1 | 0.61898 | % | tt, sigma of 30 samples | 0.61898 | 0.61898 | met, drawn cells extracted | not modelled | 0.57979 |
| Every pair of the four sinks, the worst pair (sinks 0 and 2) | at most 1 | 0.70625 | % | tt, sigma of 30 samples | 0.57928 | 0.70625 | met, drawn cells extracted | not modelled | |
| Test-pin current against the selected output | at most 2 | 0.1802 | % | slow | 0.051519 | 0.1802 | met, drawn cells extracted | 0 by construction | |
| Wake-up time of the real-number model against the transistors | at most 15 | 6.595 | % | slow | 3.375 | 6.595 | met, drawn cells extracted | | |
| Failures of the self-checking sequencer bench and its reset test | at most 0 | 0 |  | tt | 0 | 0 | met, RTL and model | | |
| Setup slack of the routed sequencer, slow and fast corners with 5% derate | at least 0 | 19.85 | ns | tt | 19.85 | 19.85 | met | | |
| Hold slack of the routed sequencer, slow and fast corners with 5% derate | at least 0 | 0.21 | ns | tt | 0.21 | 0.21 | met | | |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | | |
| Output change over the full supply range, 1.62 V to 1.98 V | at most 2 | 0.72304 | % | slow | 0.21733 | 0.72304 | met, drawn cells extracted (stretch) | not modelled | |
| Transconductance of the load OTA's input pair against typical | at most 15 | 16.87 | % | fast temp=-20 | 0.1963 | 16.87 | missed, drawn cells extracted (stretch) | not modelled | |
| Test-pin current in the power-down step of the test sequence | at most 5 | 0.21299 | nA | fast | 0.16924 | 0.21299 | met, drawn cells extracted | -0.004 / -0.003 / 0.019 | |

The sink pairs are held one by one by the project rows `sink_pair_01` to `sink_pair_23` (sigma of 0.579 % to 0.706 % in the same 30 samples). The transconductance stretch row is out of reach by design. The constant-gm reference makes the load pair's gm follow 1/R of res_high_po, whose low corner is 14.8 % below nominal, so gm rises by about 17 % there whatever the temperature. It stays on `signoff/pending`.

The model's power-down figure is the avdd current alone, because the sequencer's dvdd leakage (9.05 of the 9.30 nA) is not in the model. `doc/datasheet.md` gives the model's duty-cycled supply current and the production test windows.

Each drawn cell also has a configuration of its own, with DRC (KLayout's deck and Magic's rules), LVS, extraction and one row on a bench of that cell alone, its neighbours replaced by kit devices or sources at its pins. All four ended `SIGNOFF PASS` in the same run.

| Cell | Area (um2) | Wiring (fF) | Own row | Limit | Worst | Where |
|---|---|---|---|---|---|---|
| `beta_ref` | 1901.5 | 131.6 | branch current (uA) | 0.6 to 1.6 | 0.761 | slow |
| `startup` | 190.1 | 27.6 | kick release after nref starts rising (us) | at most 1.5 | 1.063 | slow |
| `cascode_bias` | 254.0 | 40.2 | current change of a sink copy under ncas, 0.9 V to 0.25 V (%) | at most 1 | 0.488 | slow |
| `sink_bank` | 2227.0 | 100.0 | spread of the four outputs, 30 samples (%) | at most 3 | 1.690 | tt, sample 10 |

The four cells take 4,573 um2 together. The layout plot (`make layout-plot`) shows them in the order of the table:

![The four drawn cells](doc/layout.png)

The whole of `.ci/run` took 9.6 minutes on 8 cores. The main configuration's rows took 130 s and its four planted faults 50 s. The faults are caught as follows: `swapped_test_select` by `test_pin_match` (100 %), `short_resistor_segments` by `output_current_typical` (1.1004 uA), `synchronous_clear` by `sequencer_bench_failures` (471), and `weak_sink_feed`, a feed unit at a quarter width, by `wake_time` (5.857 us at slow).

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, xschem, Magic and Netgen, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, KLayout's Python module in `$PYTHON_EXE` for the layout plot, gnuplot for `make plots` only, and `signoff`, the project's sign-off tool. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

Every bench at the typical corner:

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests and the whole sign-off, as continuous integration runs them:

    make check

## Make targets

| Target | What it does |
|---|---|
| `make sch` | netlists the xschem leaf cells into `build/sch`, and checks that the two script-typed schematics equal what their scripts write |
| `make sizing` | sweeps nfet_01v8 and pfet_01v8 in ngspice and runs the gm/ID sizing script, writing `build/sizing/devices.tsv` |
| `make sizing-trace` | holds every gm/ID-sized device of the schematics to that table |
| `make sim CORNER=ss TEMP=-20 VDD=1.62` | every bench at one corner (tt, ss or ff), temperature and supply inside the specification's ranges |
| `make crossings` | the shortest benches at the crossings of the ranges, outside continuous integration |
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
| `make plots` | `doc/wake.png` (transistors and model) and `doc/headroom.png` at slow; needs gnuplot |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `test_mux` and `power_down` are typed by the Tcl scripts beside them |
| `spice/` | the hand-written top level `housekeeping_bias` with the estimated wire loads of its long nets |
| `sizing/` | the sweep decks, the EKV fit and the sizing script with its device roles |
| `rtl/`, `flow/` | the test sequencer, its co-simulation wrapper and its place-and-route script |
| `model/` | the real-number SystemVerilog model |
| `testmode/` | the production test writer, its results table and its notes |
| `layout/` | one Magic Tcl script for each drawn cell, and the plot script |
| `benches/` | one ngspice deck for each figure, the command benches `gm.sh` and `model.sh` (with its block decks in `benches/model/`), and one deck for each drawn cell's own row |
| `signoff/` | the main configuration, one configuration for each drawn cell, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases, and the planted faults |
| `doc/` | the datasheet, the design review table and the design notes |

## Open items

`signoff/pending` holds one row, the transconductance stretch row, at its best figure of 16.87 %. The constant-gm reference makes the load pair's gm follow 1/R, and res_high_po's low corner is 14.8 % below nominal, so it is out of reach. `doc/design_notes.md` records the analysis and three attempts. The row gates nothing.
