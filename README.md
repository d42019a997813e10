# Housekeeping bias

Housekeeping bias is the SKY130 bias generator of a wearable biopotential chip. A constant-gm beta-multiplier reference with res_high_po sets 1 uA, a low-voltage cascode bias cell biases the cascodes of both polarities, and a distribution bank delivers four cascoded 1 uA NMOS sinks and two cascoded 1 uA PMOS sources to the front-end OTAs. A trimmed PTAT output, `iptat`, feeds the chip's temperature sensor: a PNP ΔVBE core with its OTA loop sets a current of UT ln 24 over R, and a 6-bit trim scales it to 1.00 uA at 27 C. A level-sensing start-up circuit also slews every gate line on wake, so that the outputs settle within a few microseconds of power-down ending. A transmission-gate mux steers any output to one analog test pin, power-down switches clamp every gate line to its rail, and a SystemVerilog sequencer steps the mux on each tester strobe. The devices are sized by gm/ID on the EKV inversion coefficient, by the Tcl script in `sizing/`. The circuit and its figures are described in `doc/datasheet.md`.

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
  +----------+ kick on pptat, pcas_t                                     |
  | startup  |<-- pdi                     strobe, test_en --> [ test_sequencer ] --> tpd, done
  +----------+  kick, wake slew on pref, pcas                    (dvdd domain)
```

## Results

The reference, the start-up, the cascode bias cell and the sink bank are drawn in Magic (`layout/`), and every row below runs on their extracted netlists (capacitance only) with the schematics of the source bank, the test mux, the power-down cell and the PTAT core and trim, which stay schematic with junction areas and the top level's estimated wire loads. signoff names such a mixed run "on the schematic", because not every cell in it is extracted. The figures were made by `.ci/run` (`make check`) on a clean clone of commit dadf098, whose main configuration ended `SIGNOFF PASS` with its five planted faults caught. The model column is the real-number model in the same run, its parameters from block simulations of the same cells (the `model` bench). The sequencer rows come from Icarus and the routed block, and the stretch rows gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Model, tt / slow / fast |
|---|---|---|---|---|---|---|---|---|
| Output current of each sink and source into its load, typical | at least 0.97, at most 1.03 | 0.9974 | uA | tt | 0.9974 | 0.99843 | met | 0.99777 to 0.99828 |
| Output current of each sink and source into its load | at least 0.6, at most 1.6 | 0.7546 | uA | slow | 0.7546 | 1.356 | met | 0.7552 to 1.3556 |
| Active supply current, both sources included, sink currents excluded | at most 15 | 12.4 | uA | tt | 12.4 | 12.4 | met | 12.40 |
| Power-down supply current | at most 50 | 10.722 | nA | fast | 10.722 | 10.722 | met | 0.47, avdd alone |
| Wake-up from power-down to all outputs within 2% of final | at most 5 | 4.226 | us | slow | 1.3662 | 4.226 | met | 3.64 / 4.68 / 3.02 |
| Every output after supply ramps of 10 us and 1 ms, 20 mismatch samples | at least 0.6, at most 1.6 | 0.69718 | uA | slow ramp=1e-05 sample 2 | 0.69718 | 1.4782 | met | not modelled |
| Peak loop gain of the self-biased reference loop | at most -3 | -8.4911 | dB | slow | -8.6307 | -8.4911 | met | not modelled |
| Sink current change from 0.9 V down to 0.25 V output | at most 1 | 0.44725 | % | slow | 0.37122 | 0.44725 | met | not modelled |
| Sink-to-sink mismatch, sigma of the difference of two sinks over their mean (sinks 0 and 1) | at most 1 | 0.6212 | % | tt, sigma of 30 samples | 0.6212 | 0.6212 | met | not modelled |
| Test-pin current against the selected output | at most 2 | 0.18013 | % | slow | 0.051199 | 0.18013 | met | 0 by construction |
| Wake-up time of the real-number model against the transistors | at most 15 | 10.74 | % | slow | 0.4719 | 10.74 | met |  |
| Failures of the self-checking sequencer bench and its reset test | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| Setup slack of the routed sequencer, slow and fast corners with 5% derate | at least 0 | 19.75 | ns | tt | 19.75 | 19.75 | met |  |
| Hold slack of the routed sequencer, slow and fast corners with 5% derate | at least 0 | 0.2 | ns | tt | 0.2 | 0.2 | met |  |
| Routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |  |
| PTAT output at the mid trim code, typical | at least 0.97, at most 1.03 | 0.9981 | uA | tt | 0.9981 | 0.9981 | met | 0.998 |
| PTAT output after the trim search at 27 C, error against 1.00 uA | at most 1 | 0.28391 | % | slow | 0.18955 | 0.28391 | met | not modelled |
| Deviation of the trimmed PTAT output from its temperature law, in C, worst from -20 C to 85 C | at most 1 | 0.42603 | C | fast | 0.18216 | 0.42603 | met | not modelled |
| Sigma of the PTAT output's deviation from its law at 85 C, in C, each sample trimmed at 27 C | at most 1 | 0.94277 | C | tt, sigma of 30 samples | 0.94277 | 0.94277 | met | not modelled |
| Phase margin of the PTAT core's OTA loop | at least 45 | 53.893 | deg | fast | 53.893 | 58.677 | met | not modelled |
| Output change over the full supply range, 1.62 V to 1.98 V | at most 2 | 0.72143 | % | slow | 0.050414 | 0.72143 | met (stretch) | not modelled |
| Transconductance of the load OTA's input pair against typical | at most 15 | 16.87 | % | fast temp=-20 | 0.1963 | 16.87 | missed (stretch) | not modelled |
| Test-pin current in the power-down step of the test sequence | at most 5 | 0.21305 | nA | fast | 0.16866 | 0.21305 | met | -0.005 / -0.003 / 0.020 |
| Source current change from 0 V up to avdd - 0.35 V output | at most 1 | 0.2369 | % | slow | 0.16806 | 0.2369 | met | not modelled |
| Test-pin current in the power-down step with iptat selected | at most 5 | 0.018634 | nA | tt | 0.017279 | 0.018634 | met | 0.015 / 0.011 / 0.009 |
| PTAT output at the mid trim code, every corner | at least 0.6, at most 1.6 | 0.76799 | uA | slow | 0.76799 | 1.3318 | met | 0.768 to 1.331 |
| Change of iptat from 1.62 V to 1.98 V | at most 0.5 | 0.046976 | % | fast | 0.020053 | 0.046976 | met | not modelled |
| Each of the 63 trim steps against the nominal step, 27 C | at least 0.5, at most 1.5 | 0.9577 |  | tt | 0.9577 | 1.0046 | met | 1 by construction |

The sink pairs are held one by one by the project rows `sink_pair_01` to `sink_pair_23` (sigma of 0.536 % to 0.717 % in the same 30 samples). The PTAT rows hold the output at the mid code, the trim search at 27 C with its error against 1.00 uA, the trimmed output against its law from -20 C to 85 C at tt, slow, slow_res_low and fast, and the spread of that law at 85 C over 30 samples, each trimmed on its own. The mismatch row is met with little margin. `doc/design_notes.md` gives its budget and three attempts to widen it. The transconductance stretch row is out of reach by design. The constant-gm reference makes the load pair's gm follow 1/R of res_high_po, whose low corner is 14.8 % below nominal, so gm rises by about 17 % there whatever the temperature. It stays on `signoff/pending`.

The model's power-down figure is the avdd current alone, because the sequencer's dvdd leakage (10.16 of the 10.72 nA) is not in the model. `doc/datasheet.md` gives the model's duty-cycled supply current and the production test windows.

Each drawn cell also has a configuration of its own, with DRC (KLayout's deck and Magic's rules), LVS, extraction and one row on a bench of that cell alone, its neighbours replaced by kit devices or sources at its pins. All four ended `SIGNOFF PASS` in the same run.

| Cell | Area (um2) | Wiring (fF) | Own row | Limit | Worst | Where |
|---|---|---|---|---|---|---|
| `beta_ref` | 1901.5 | 131.6 | branch current (uA) | 0.6 to 1.6 | 0.761 | slow |
| `startup` | 176.5 | 25.7 | kick release after nref starts rising (us) | at most 1.5 | 1.118 | slow |
| `cascode_bias` | 254.0 | 40.2 | current change of a sink copy under ncas, 0.9 V to 0.25 V (%) | at most 1 | 0.488 | slow |
| `sink_bank` | 2227.0 | 100.0 | spread of the four outputs, 30 samples (%) | at most 3 | 1.690 | tt, sample 10 |

The four cells take 4,559 um2 together. The start-up cell gained the two kick devices on `pptat` and `pcas_t`. The layout plot (`make layout-plot` on commit 6ef3894) shows the cells in the order of the table:

![The four drawn cells](doc/layout.png)

The whole of `.ci/run` on dadf098 took 19.7 minutes (1184 s) on 8 cores. The main configuration's rows took 769 s and its five planted faults 100 s. The faults are caught as follows: `swapped_test_select` by `test_pin_match` (100 %), `short_resistor_segments` by `output_current_typical` (1.1004 uA), `synchronous_clear` by `sequencer_bench_failures` (708), `weak_sink_feed`, a feed unit at a quarter width, by `wake_time` (5.897 us at slow), and `short_ptat_segments`, the PTAT resistor as sixteen short segments whose heads carry no temperature coefficient, by `ptat_temperature_error` (2.196 C at fast, while the trim still reaches 1.00 uA).

## Set-up

The project needs the SKY130 kit under `$PDK_ROOT`, ngspice 45 with its Icarus co-simulation library, xschem, Magic and Netgen, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, KLayout's Python module in `$PYTHON_EXE` for the layout plot, gnuplot for `make plots` only, and `signoff`, the project's sign-off tool. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

Every bench at the typical corner:

    make sim CORNER=tt TEMP=27 VDD=1.8

The tests and the whole sign-off, as continuous integration runs them:

    make check

## Make targets

| Target | What it does |
|---|---|
| `make sch` | netlists the xschem leaf cells into `build/sch`, and checks that the four script-typed schematics equal what their scripts write |
| `make sizing` | sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8 in ngspice and runs the gm/ID sizing script, writing `build/sizing/devices.tsv` and the PTAT records in `build/sizing/ptat.tsv` |
| `make sizing-trace` | holds every gm/ID-sized device of the schematics to that table |
| `make sim CORNER=ss TEMP=-20 VDD=1.62` | every bench at one corner (tt, ss or ff), temperature and supply inside the specification's ranges; it prints the figures and fails only when a bench cannot run, and the verdicts stay with `make check` |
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
| `benches/` | one ngspice deck for each figure, the command benches `gm.sh` and `model.sh` (with its block decks in `benches/model/`), one deck for each drawn cell's own row, and `sim.toml`, the benches without rows for `make sim` and `make crossings` |
| `signoff/` | the main configuration, one configuration for each drawn cell, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases, and the planted faults |
| `doc/` | the datasheet, the design review table and the design notes |

## Open items

`signoff/pending` holds one row, the transconductance stretch row, at its best figure of 16.87 %. The constant-gm reference makes the load pair's gm follow 1/R, and res_high_po's low corner is 14.8 % below nominal, so it is out of reach. `doc/design_notes.md` records the analysis and three attempts. The row gates nothing.

The source bank, the test mux, the power-down cell and the PTAT core and trim are still schematics, with the top level's estimated wire loads between cells. Drawing them and the macro with its LEF is the next stage.
