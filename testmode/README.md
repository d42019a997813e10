# Production test procedure

The tester raises test_en and strobes the test sequencer (`rtl/test_sequencer.sv`) ten times. Strobes 1 to 7 steer isnk0 to isnk3, isrc0, isrc1 and iptat in turn to atest. Strobes 8 and 9 are the power-down steps, with tpd high and first isnk0 and then iptat selected, so that the clamps of the sinks and of the PTAT source are both read. Strobe 10 raises done, which holds until test_en falls. The tester forces atest to 0.6 V, as `benches/testpin.sp` does, and reads the current through it after each strobe.

| Strobe | tsel (bit 6 to 0) | tpd | done | Read at atest |
|---|---|---|---|---|
| 1 to 6 | one of bits 0 to 5 | 0 | 0 | isnk0 to isnk3, isrc0, isrc1 |
| 7 | 1000000 | 0 | 0 | iptat |
| 8 | 0000001 | 1 | 0 | clamped isnk0 |
| 9 | 1000000 | 1 | 0 | clamped iptat |
| 10 | 0000000 | 0 | 1 | nothing |

We write the procedure and its pass windows from the results of the extracted sign-off run, so the windows follow the design whenever sign-off is run again. The results are kept in a committed table, `extracted_results.csv`, in the form of signoff's `spec/values.csv`. Its header names the configuration, the commit and the run folder it was collected from.

Two figures are held by no sign-off row, so the collector reads them from the logs that the run keeps for each bench and corner (`spec/BENCH/CORNER/run.log`):

| Figure | Unit | Read at the corners of |
|---|---|---|
| `operating.i_ptat_ua` | uA | `output_current_corners` |
| `testpin.atest_pd_ptat_na` | nA | `test_powerdown_step` |

Each enters the table under its figure name, with the netlist of that row at the same corner. A missing log, a log that does not print the figure, or a value that is not a number stops the collector.

## Windows

The four sinks and two sources have the same window, because the sign-off rows cover all six outputs together.

- The output current range is the least and the greatest value of `output_current_typical` and `output_current_corners` over all their corners (at least tt, slow and fast).
- It is widened on both sides by the mismatch of one output and by the test-pin error, added in percent. The mismatch is 3 sigma of one output, 3 x sigma / sqrt(2), taken from the worst of `sink_mismatch` and the six `sink_pair_XY` rows. The sources have no mismatch row and take the sinks' figure. The test-pin error is the worst `test_pin_match`.
- The PTAT source has a window of its own, from the least and greatest `operating.i_ptat_ua` over tt, slow and fast. It is widened by the same mismatch and test-pin error as the other outputs.
- Both power-down steps pass within 0 +/- the max of the `test_powerdown_step` row in the sign-off configuration, the limit that sign-off holds the first step to at every corner. A missing clamp shows as current on atest. A window drawn around the measured leakage (a few pA up to about 0.2 nA) would be tighter, but it would test the tester's resolution more than the clamps. Every reading of `test_powerdown_step` and of `testpin.atest_pd_ptat_na` must lie inside the window, or the writer stops.
- The clamped sink's current at atest decays for tens of microseconds after strobe 8. The transistors read 15 nA 0.5 us after the strobe, 3 nA at 2 us and 1.0 nA at 5 us, at tt and at fast alike, so this step must not be read sooner than the procedure's wait. No such figures exist yet for the clamped PTAT source after strobe 9. The model holds only the DC leakage (a few pA), so the self-check does not test that wait for either step.
- The wait after every strobe is twice the worst `wake_time`, rounded up to a whole microsecond. Strobe 1 may follow the release of pd and needs the wake-up. The later steps only switch the mux and take the same wait, which costs a few tens of microseconds in all.

Windows hold the magnitude of the atest current. A sink draws it into atest and a source drives it out.

## Targets

| Target | Does |
|---|---|
| `make testmode` | writes `build/testmode/procedure.txt` and `procedure.csv` from the committed table, then plays the procedure on the RTL sequencer and the model at tt, slow and fast |
| `make testmode-table RUN=build/signoff/housekeeping_bias` | collects the committed table again from a sign-off run folder |
| `make testmode-test` | the writer's, collector's and self-check's tests, `tests/testmode/run.tcl`, with their scratch files in `build/testmode/test` |

The self-check needs the model parameters in `build/model/CORNER/model_params.svh` from `make model`. The testbench (`tests/testmode/tb_procedure.sv`) holds pd high until strobe 1, so the first read also checks the wait against the model's wake-up. A step misses when tsel, tpd or done differ from the procedure, or when atest reads outside the window. `make testmode` fails on any miss at any corner.

## Open items

The committed table was collected from a run whose benches did not print the two PTAT figures yet. The writer stops on it (`no operating.i_ptat_ua row`), so `make testmode` fails until the table is collected again with `make testmode-table` from a run that prints them. The two tests of the committed table are listed as known misses in `tests/testmode/run.tcl` until then.
