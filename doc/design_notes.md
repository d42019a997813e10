# Design notes

Failures met while designing the bias generator, each with its cause and the fix.

## Trapezoidal integration drifts weak-inversion currents

- Seen: after a gate step, a sink's drain current crept by 2 to 3% over 50 us while every node voltage held to within 0.1 mV. The wake bench read the sinks as unsettled 50 us after wake.
- Cause: numerical, in ngspice's default trapezoidal integration with the kit's BSIM4 charge model. A single nfet_01v8 with fixed terminal voltages showed the same creep, and it vanished with Gear integration (at default tolerances) but not with a tighter reltol alone.
- Fix: every bench sets `.option method=gear`.

## Transient started from zero with `uic` drifts the same way

- Seen: with `uic`, currents settled to the DC operating point only after hundreds of microseconds.
- Cause: the same integration artefact, started from an inconsistent initial state.
- Fix: no bench uses `uic`. Supplies ramp from 0 V, so the first operating point is the trivial one and consistent.

## Start-up pull-up too strong

- Seen: in the first cut the start-up node stayed at 0.86 V at typical, so the kick devices kept pulling pref down and the outputs ran at 2.6 uA.
- Cause: a pull-up of two W 0.42 L 8 devices gave about 0.4 uA, more than the sense device (W 2 L 2) sinks at the operating nref.
- Fix: four W 0.42 L 10 devices in series (about 0.1 uA), and the sense device made a copy of M1 so that it sinks about 1 uA at the operating point.

## PMOS copies in the triode region

- Seen: the sinks ran 3.5% below the sources at typical.
- Cause: the first pcas bias diode (W 1 L 1) left the PMOS mirror devices only 0.16 V of source-drain voltage, at the edge of saturation, so the feed and the sources diverged with their cascodes' drain voltages.
- Fix: a weaker pcas diode, which gives about 0.28 V.

## Loop gain peaking at the slow corner

- Seen: the reference loop's return ratio was -8.7 dB at low frequency but peaked at -2.3 dB near 2.2 MHz at the slow corner, over the -3 dB limit.
- Cause: pref carried much less capacitance than nref, so the two loop poles and the cascode nodes gave a resonant pair.
- Fix: a 1 pF MOS capacitor (pfet W 10 L 12, gate on pref, source, drain and body on avdd) in `beta_ref`. The peak is now within 0.7 dB of the low-frequency value at every corner (-8.0 dB at slow). It holds 0 V in power-down, so it adds no leakage path.

## Sizing script's headroom check left out the cascode bias margin

- Seen: the first sizing picked a sink main at IC 2.1 that met the script's headroom check by 1.7 mV, while the cascode bias it then chose put the sink drains 3 UT above saturation, so the output needed about 0.3 V at `slow_res_low`.
- Cause: the check added VDsat of the main and of the cascode, not the drain voltage VX that the cascode bias actually sets.
- Fix: the check uses VX = VDsat(main) + margin UT, with the margin taken from the `ncas_bias` role (1 UT). The pick moved to IC 0.95 (W 13.905 L 11.695) and the gate budget of the five bank mains was raised to 4.5 pF, which the wake bench shows is affordable (2.4 us at slow).

## Headroom bench read the start-up ramp

- Seen: the first headroom run at the slow corner reported a 27% change.
- Cause: the 0.9 V crossing was taken while the supply was still ramping.
- Fix: both crossings are searched after 50 us, and the load common mode starts at 1.8 V so that the sinks start above 0.9 V at every corner.

## Transmission gates need low-threshold devices

- Seen: standard-threshold gates of W 1 L 0.5 dropped 103 mV at 0.9 V (tt) and 147 mV (ss, -20 C) with 1.62 V of gate drive, and even W 10 dropped 47 mV.
- Cause: at pin voltages near mid-supply both devices of the gate sit near threshold.
- Fix: nfet_01v8_lvt (W 4) and pfet_01v8_lvt (W 8), L 0.5, which drop at most 4.2 mV at 1 uA (ss, -20 C).

## Select lines at dvdd levels leak through the pin gates

- Seen: with the pin gate's pfet driven straight from tsel at 1.62 V while avdd is 1.98 V, the off gate leaked 15.9 nA.
- Cause: a gate 0.36 V below avdd leaves the lvt pfet weakly on.
- Fix: tsel drives only a long-channel inverter on avdd, and a second inverter makes an avdd-level copy for the gates (0.004 nA).

## Sequencer leakage from Liberty against transistors

- Seen: the ff, 100 C Liberty gives about 650 nW of leakage for the routed sequencer's cells, which would be about 330 nA and far over the power-down limit.
- Cause: not a circuit fault. The same netlist simulated with the kit's transistor models at ff, 85 C, 1.98 V draws 9.0 nA from dvdd.
- Fix: the power-down bench simulates the routed sequencer (CDL from the flow, as kit cells) and adds its dvdd current to the figure. We quote the transistor figure.

## Magic's notice of a new cell failed the layout build

- Seen: `make layout` stopped on a clean build with "Cell beta_ref couldn't be read", and a later run logged "Can't write file named '(UNNAMED)'".
- Cause: `load CELL` prints that notice when no file exists yet, and the log check of `make layout` treats it as an error. Batch Magic also starts with an unnamed cell, which `writeall force` then tries to write.
- Fix: every script starts with `load CELL -silent` and `cellname delete "(UNNAMED)"`.

## Implant spacing between the resistors and the taps

- Seen: KLayout's deck reported psdm.1 between the resistor stack and the substrate tap strips of `beta_ref`.
- Cause: the resistors' p+ implant reaches 0.11 um past the poly and the taps' 0.125 um past the diffusion. Magic's GDS writer merges implant gaps under 0.37 um, but a gap between 0.37 um and 0.38 um stays and violates the 0.38 um spacing.
- Fix: the tap strips are placed so that both gaps are above 0.38 um.

## Bare vias on the generators' contact strips

- Seen: Magic's rules reported via.5a on vias dropped onto the 0.23 um metal1 strips that the device generators draw over source and drain.
- Cause: metal1 must extend 0.03 um past a via on two opposite sides, more than the strip leaves.
- Fix: every via gets a 0.32 um pad on both metal1 and metal2.

## A script procedure named port

- Seen: a layout script failed as soon as it labelled its first pin.
- Cause: `port` is a Magic command, and a Tcl procedure of that name replaced it.
- Fix: the labelling procedure is called `pin`.

## The cascode bias cell holds a zero-current state of its own

- Seen: the cell's own bench (`margin`) read the cell dead at the slow corner, with df at avdd and ds at 0 V, while tt and fast came up.
- Cause: the PMOS branch biases the NMOS diode and the NMOS branch biases the PMOS diode, so with both cascode gates where the supply ramp left them no branch conducts. In the whole circuit the start-up cell's MK2 pulls pcas low, which is why the wake and start-up benches never showed it.
- Fix: the cell bench kicks pcas with a kit nfet, as MK2 does. The start-up row (`startup_from_ramp`, 120 runs on the extracted cells) keeps covering the real circuit.

## A knee taken at 2% from the saturated line is stricter than the sink's compliance

- Seen: a first version of the cascode bias row held the sink main's drain above the point where its current is 2% below the straight line of its saturated region. It read -11 mV at slow, while the sink's current moved only 0.49% from 0.9 V to 0.25 V.
- Cause: the sizing puts the main's drain 1 UT above its EKV saturation voltage, where the current is already 2 to 3% below that line. The cascode holds that drain still, so the output current does not move.
- Fix: the row holds the quantity that the specification limits, the sink copy's current change from 0.9 V to 0.25 V under the cell's ncas. The two knee margins are still printed (`knee_margin_mv`) for the review.

## The kick bench could read a stuck kick as released

- Seen: a known-answer case whose kick never releases, but which also kicks during the supply ramp, printed a release time of -27 us, which meets the start-up cell's row.
- Cause: the release was the last fall of the kick current over the whole run, so a fall during the ramp stood in for the missing one after the reference came up.
- Fix: the measure starts at 32 us, when nref starts rising, so a stuck kick fails the measure.

## Schematic against extracted cells

The figures below come from the README's runs: the schematics on commit eb94ed4, and the four drawn cells extracted on commit 8c40bb4. No figure moved by more than a tenth of its margin to the limit.

| Figure | Schematic | Extracted | Change | Tenth of the margin |
|---|---|---|---|---|
| Output current at tt, least (uA) | 0.99795 | 0.99741 | -0.00054 | 0.0028 |
| Wake-up at slow (us) | 2.4087 | 2.4945 | +0.086 | 0.259 |
| Sink change at slow (%) | 0.44841 | 0.44766 | -0.0008 | 0.055 |
| Sink pair sigma, sinks 0 and 1 (%) | 0.57979 | 0.61898 | +0.039 | 0.042 |

- The four cells add about 300 fF of wiring capacitance (signoff's wiring figures: 132, 28, 40 and 100 fF), part of it on the gate lines that the slew helpers charge, and the wake-up grows by 0.086 us. We did not split that capacitance net by net.
- The mismatch change is the closest to a tenth of its margin. The extracted netlist names and orders its devices differently, so we expect the same seeds to draw other mismatch values (not checked device by device), and the sigma of 30 samples itself spreads by about 13 % (one standard error). The worst of the six pairs, sinks 0 and 2, reads 0.706 % in the same samples.

## The first model woke at the wrong speed

- Seen: the first cut of the real-number model had each line slew and then settle with the loop's time constant. Against the extracted transistors it was 9 % slow at tt and 32 % slow at fast, and its sinks overshot by 40 % at fast while the transistors' rose without overshoot.
- Cause: three things the waveforms showed and the model lacked (rows W1 to W3 of the design review). The kick started 0.15 us early because the start-up node was charged from its small-signal capacitance alone, with the pull-up stack's channels already full. The NMOS lines were charged through their operating-point capacitance, twice the nbias capacitance over most of its swing. And pref returned with the loop's time constant from its undershoot, which held every PMOS copy overdriven for too long.
- Fix: the stack's channel charge is filled first, at its top device's current, and the node then rises through the stack as through a resistor. Each line's capacitance comes from a table over its swing. pref is a node where the PMOS diode meets the kick and M2, and the reference loop's settling follows from the node equations. The model then agrees within 3.4, 6.6 and 5.0 % at tt, slow and fast.

## The model drove nbias with the branch current

- Seen: with the planted fault `weak_sink_feed` (the feed unit at a quarter width), the transistors' wake-up grew to 4.78 us at tt, while the model's fell from 1.69 to 1.30 us.
- Cause: the model charged nbias with a PMOS copy of the branch current and discharged it with a diode at the branch current, so it never saw the feed's own size.
- Fix: the bank block reports the feed's current (the sink bank's ground current less its outputs), and the nbias equation uses it. Under the fault the model's wake-up is then 4.45 us at tt and 5.29 us at slow, against 4.78 and 5.86 us on the transistors.

## The model's PTAT loop rang more than the transistors'

- Seen: with the larger PMOS mirror of the reference (the note "Output spread from the reference's mismatch"), `model_wake_agreement` read 4.8, 17.8 and 2.0 % at tt, slow and fast (`signoff sim signoff/housekeeping_bias.toml model --corner slow -j 1` on f4cd87b and `--corner tt,fast -j 2` on 4236cfe, which has the same circuits). At slow the model's iptat overshot by 9 % and entered its band at 4.29 us, while the transistors' overshot by 1.9 % and entered at 3.64 us. After the start-up's kick the model's pptat rebounded 48 mV past its value, against 23 mV in the transistors (their waveform from the same run's wake deck, with a `wrdata` added by hand).
- Cause: two simplifications of the PTAT path. The compensation capacitor is a MOS capacitor whose value falls from 2.2 pF at the operating point to 1.3 to 1.4 pF in depletion at slow, and the model took it as 2.2 pF over the whole swing. It stored too much charge while the kick pulled pptat down and gave it back after the kick. The OTA's lag at 300 kHz was also taken as two equal poles, which put the model's loop closer to ringing than the transistors' on the way back. Each change alone left the model at 4.27 us (capacitor) and 5.03 us (one pole) at slow.
- Fix: the `lines` block reads the compensation capacitor at the same six points of pptat's swing as the gate lines, from the divider that it makes with the series resistor at 300 kHz, and the model integrates the capacitor's node with that table. The `ptat` block takes the OTA's lag as one pole. The row then reads 0.17, 2.77 and 0.55 % at tt, slow and fast (`signoff sim signoff/housekeeping_bias.toml model --corner tt,slow,fast -j 3` on 9f4a80a, schematic of the undrawn cells, drawn cells extracted). The transistors' overshoot at slow still lies 0.1 % inside the 2 % band, so their wake-up time can jump by about 0.6 us with a small change of the loop.

## The model missed the transistors' wake at fast after the wake hold

- Seen: with the parked start-up and the PTAT core's wake hold, `model_wake_agreement` reads 2.17, 12.21 and 21.44 % at tt, slow and fast, so it fails at fast. The model wakes in 2.84, 3.15 and 3.19 us against the transistors' 2.90, 3.59 and 2.63 us (`signoff sim build/tmp_sch.toml model --corner tt,slow,fast -j 3` on 0e1dade, where `build/tmp_sch.toml` is `signoff/housekeeping_bias.toml` without the startup's layout block, because the drawn startup still has the old ports).
- Cause: both come from `iptat` after the hold ends. At fast the transistors' `iptat` undershoots to 0.981 of its value about 3.0 us after pd falls, 0.1 % inside the band. The model's reaches 0.979 and leaves the band until 3.19 us. From the hold's end on, the model's `pptat` stays within 1 mV of the transistors' (the same run's wake deck with a `wrdata` added by hand), but its last overshoot decays over about 0.8 us against 0.3 us. At slow the transistors' `iptat` rises 14 % after the release, because their mirror node xa rises later and more slowly on wake than the model's and still lags the tail when the hold ends. The model's rises by 1 %.
- Steps that helped, in the same runs: the OTA as a pair and a mirror instead of one pole (tt from 34 to 5 %), M2's current bent down through its parked value (the model's nref, pref and `pptat` at fast then follow the transistors' within a few mV through the kick), and the OTA's transfer read from a sweep. The slow-down sweep of the old `ptat` block jumped to another solution at fast and read 4 nA, and past 95 mV the hold comes back on, so the sweep stops at 60 mV.
- Fix: the PTAT core now clamps the OTA's mirror node xa low in power-down (after the runs above), and the model starts xa from ground as well instead of from its operating voltage. `signoff sim signoff/housekeeping_bias.toml model --corner tt,slow,fast -j 3` on 7efc5c8 then reads 3.76, 10.31 and 3.46 % (model 2.94, 3.39 and 2.69 us against the transistors' 3.05, 3.78 and 2.79 us), with the drawn start-up extracted. The model still dips to 0.981 of `iptat`'s value at tt against the transistors' 0.988, so its figure at tt and fast sits near the band's edge.

## The load pair's transconductance cannot stay within 15 % of typical

- Seen: the stretch row `load_gm_tracking` reads 16.87 % at fast and -20 C, and 15.21 % at fast and 85 C, with the drawn cells extracted (.ci/run on 8c40bb4). At slow it reads 12.1 and 12.9 %, and temperature alone moves it by less than 1.4 % at tt.
- Cause: a constant-gm reference makes the load pair's gm follow 1/R by design, and the kit's res_high_po sheet resistance is 325 ohm/sq nominal, 277 at the low corner (-14.8 %) and 370 at the high corner (+13.8 %). 1/R moves by +17.3 and -12.2 %, which the measured gm follows to within 0.7 %. The kit moves every resistor type low together at the low corner, so no mix of resistors cancels it.
- Attempts, each with `signoff sim signoff/housekeeping_bias.toml gm --schematic --corner tt,slow,fast` on a scratch copy unless named:
  1. The design as built: 16.87 % at fast, -20 C (extracted, .ci/run on 8c40bb4 and again on 6a445f3).
  2. K = 4 instead of 8 (four M2 units off) with each resistor segment scaled by ln 4 / ln 8 (23.72 um): 16.88 % at fast, -20 C. The ratio changes the current's ln K but not its 1/R.
  3. M1 and the eight M2 units at a quarter of their width (4 times the inversion coefficient), resistor unchanged: 20.02 % at fast, 85 C. Nearer strong inversion the current picks up 1/(mu R^2), so the spread grows.
- Result: out of reach with a res_high_po constant-gm reference. The row gates nothing, and it stays on `signoff/pending` with its best figure, 16.87 %.

## Output spread from the reference's mismatch

- Seen: the project rows `output_spread_isnk0` to `output_spread_isrc1` (sigma over mean of 30 samples, at most 3 %) read 2.80 to 3.14 % at tt and 3.45 to 3.85 % at slow, with `signoff sim signoff/housekeeping_bias.toml operating --corner tt,slow --samples 30 -j 3` on 7961739 (drawn cells extracted). In the same samples src0 against src1 had a sigma of 2.10 % at tt and 2.54 % at slow, and the mean of the sinks and that of the sources correlated by 0.72.
- Cause: the PMOS mirror, through its diode. A first estimate took the reference's own error as the offset of M1 against M2 over I R plus the MP1/MP2 ratio error over ln K, about 1.4 %. It left out that MP2 is also the input of every copy on pref. Its error reaches each output once through pref and once more through MP1 and the loop, so with c = a/(I R - a + b) (0.60 at IC 0.5 and K 8, and 1/ln K in weak inversion) an output moves by c e1 - (1 + c) e2 + ec for current errors e1, e2 and ec of MP1, MP2 and its own copy. The PMOS devices then give 2.0 times one device's error (1.6 % at slow for W 7.03 L 4), M1 against M2 0.94 % and the resistor's body 0.36 %, 3.3 % in all at slow. The grouped check below agrees. Each group's mismatch was divided by 4 through the kit's `mult` instance parameter, which scales only the mismatch term, in the slow decks of the run above, rerun in ngspice with the transient cut to 100 us (unedited, the decks gave the run's own figures):

| Group at a quarter of its mismatch | Worst output at slow (%) | Sources (%) |
|---|---|---|
| none | 3.85 | 3.51, 3.85 |
| M1 and the eight M2 units | 3.68 | 3.49, 3.68 |
| MP1 and MP2 | 2.57 | 1.89, 2.30 |
| the four resistor segments | 3.86 | 3.51, 3.86 |
| every device of the cascode bias and start-up cells | 3.86 | 3.60, 3.86 |
| the source bank's three copies (24 of 30 samples) | 3.15 | 3.03, 3.15 |

- Attempts, each on the extracted drawn cells with `signoff sim signoff/housekeeping_bias.toml operating --corner tt,slow --samples 30 -j 3` (CI's samples) unless named. The sizing rule `mirror_spread` sizes MP1, MP2 and the three copies together as one geometry, the shortest L whose modelled spread meets a target at tt and slow within a gate budget on pref. The 1 pF MOS capacitor on pref went in the first attempt, because the mirror's own gates now give pref that capacitance.
  1. W 14 L 8 (IC 2 by the EKV fit, target 1.9 %), ref_res re-centred to 4 x 34.66 um. The spread fell to 1.59 to 1.98 % at tt and 1.96 to 2.40 % at slow, but the active supply rose from 12.40 to 12.60 uA at tt. cascode_bias/MPF, still W 7.03 L 4 on pref, carried 1.140 uA instead of 0.999 uA, and ptat_core/MVF 0.332 uA instead of 0.303 uA (read from the nominal tt deck). The kit's pfet carries 12 % less a square at L 8 than at L 4 on the same gate voltage, which the EKV fit of gm/ID does not see.
  2. The rule now sets the copies' width so that they carry 1 uA on the gate voltage where MPF (role `pfeed`) carries 1 uA, from the swept curves and a residue measured on attempt 1 (`feed_centre`). W 15.955 L 8 (IC 1.75): MPF carried 0.998 uA. With ref_res at 4 x 34.52 um the outputs read 0.9923 to 0.9932 uA and the supply 12.387 uA at tt. The spread was 1.57 to 1.95 % at tt and 1.97 to 2.37 % at slow, and 1.91 to 2.13 % and 2.49 to 2.77 % with `--seed 7`. The loop gain peaked at -8.44 dB, the sinks moved 0.472 % and the sources 0.260 % at slow. But `wake --corner tt,slow,fast` read 5.48 us at slow, iptat last (sinks 3.55 us, sources 3.16 us). By the sizing script the five gates put 2.98 pF on pref at slow, against about 1.7 pF before (0.66 pF of gates and the 1 pF capacitor).
  3. W 13.75 L 7 (IC 1.78), with a target of 2.05 % and a gate budget of 2.35 pF. `wake` read 3.65 us at slow (iptat; sinks 3.02 us, sources 2.68 us), and the spread 1.49 to 1.81 % at tt and 1.89 to 2.24 % at slow. The outputs rose to 0.9995 uA and the supply to 12.433 uA at tt, so ref_res went to 4 x 34.67 um.
- Result: attempt 3 is kept. The outputs sit at 0.993 uA rather than 1 uA at tt, so that the supply stays within the 12.40 uA it drew before. Every figure below is from the extracted drawn cells on 1767288. The before column comes from the run named in Seen, from `wake --corner slow -j 3` on an export of 7961739, or from `.ci/run` on dadf098 (README).

| Figure | Before | After | Command (`signoff sim signoff/housekeeping_bias.toml ...`) |
|---|---|---|---|
| Output spread at tt, CI's samples (%) | 2.80 to 3.14 | 1.49 to 1.82 | `operating --corner tt,slow --samples 30 -j 3` |
| Output spread at slow, CI's samples (%) | 3.45 to 3.85 | 1.89 to 2.24 | same |
| Output spread at tt, seed 7 (%) | not run | 1.69 to 2.00 | `operating --corner tt,slow --samples 30 --seed 7 -j 3` |
| Output spread at slow, seed 7 (%) | not run | 2.13 to 2.49 | same |
| Output spread at slow, 100 samples of seed 7 (%) | not run | 2.19 to 2.46 | `operating --corner slow --samples 100 --seed 7 -j 3` |
| Outputs at tt (uA) | 0.9974 to 0.9984 | 0.9937 to 0.9946 | `operating --corner tt -j 3` |
| Active supply at tt (uA) | 12.400 | 12.390 | same |
| Copies' source-drain voltage at tt and slow (V) | 0.320, 0.258 | 0.320, 0.256 | `operating`, nominal |
| Wake-up at tt, slow, fast (us) | 4.226 at slow | 3.61, 3.66, 3.09 (iptat last) | `wake --corner tt,slow,fast -j 3` |
| Sinks and sources' wake-up at slow (us) | 2.25, 2.15 | 3.03, 2.68 | same |
| Loop gain peak at tt, slow, fast (dB) | -8.63 to -8.49 | -8.51, -8.52, -8.46 | `loop --corner tt,slow,fast -j 3` |
| Sink change at slow, slow_res_low (%) | 0.447 at slow | 0.470, 0.399 | `headroom --corner slow,slow_res_low -j 3` |
| Source change at slow, slow_res_low (%) | 0.237 at slow | 0.256, 0.226 | `source_headroom --corner slow,slow_res_low -j 3` |
| Start-up, least output at slow, CI's samples (uA) | 0.697 | 0.706 (ramp 10 us, sample 14) | `startup --corner slow --samples 20 -j 3` |
| Start-up, least output at slow, seed 7 (uA) | not run | 0.704 (ramp 10 us) | `startup --corner slow --samples 20 --seed 7 -j 3` |

- The loop gain no longer peaks (peak and low-frequency value agree at every corner), so the mirror's gates do the MOS capacitor's work.
- The sinks and sources wake later than before (3.03 and 2.68 us against 2.25 and 2.15 us at slow), while iptat wakes earlier (3.66 against 4.23 us). At L 8 iptat took 5.48 us, so the wake-up does not follow the load on pref in proportion. We did not trace iptat's path through pref.
- The real-number model no longer follows the transistors' wake-up at slow. `model --corner tt,slow,fast -j 3` reads 3.42, 4.38 and 2.99 us against the transistors' 3.61, 3.66 and 3.09 us, so the row `model_wake_agreement` (at most 15 %) reads 19.68 % at slow, against 10.74 % before (README). The model's wake-up at slow moved only from 4.68 to 4.38 us, while the transistors' moved from 4.23 to 3.66 us. The model's PTAT loop rang more than the transistors' (the note "The model's PTAT loop rang more than the transistors'" gives the cause and the fix), and the row reads 2.77 % at slow after it.
- The sink pairs draw other samples on the changed netlist: 0.636 to 0.745 % in `.ci/run` on 786c1a8 (the specification's 30 samples), and 0.610 to 0.705 % with `signoff sim signoff/housekeeping_bias.toml mismatch --samples 100 --seed 7 -j 8` on 951520e, so their margin does not rest on CI's own seeds.
- The rule's model reads 2.01 % at slow for the kept design (copies 0.89 %, their shared part 1.51 %, M1 against M2 0.94 %, resistor 0.36 %). The sources read 2.05 to 2.24 % and the sinks up to 2.22 % on CI's samples, and M1 against M2 is now about a fifth of the variance.

## PTAT output

The notes below were met while designing `ptat_core` and `ptat_trim`. Unless named, the figures come from ngspice runs of the core's netlist before it was typed as a schematic, with the reference, start-up and cascode bias cells as schematics.

### Fingered devices do not copy a unit over temperature

- Seen: one pfet_01v8 of W 13.44 um drawn as nf 32 carried 0.69 of 32 separate W 0.42 units at 27 C and 0.87 of them at 85 C, at the same gate voltage in weak inversion.
- Cause: the kit's model is binned and corrected for geometry, so a fingered device is not 32 units to the model, and in weak inversion any difference in threshold becomes a ratio that changes with temperature.
- Fix: every device on `pptat` is the same unit, W 0.42 L 4, repeated as separate instances (224 in the core, 143 in the trim).

### The trim units cannot be in strong inversion

- Seen: a unit carries 1 uA / 112 = 8.9 nA. At IC 10 it would need L of about 130 um at the minimum width, and 367 such units would put over 10 pF on `pptat`.
- Cause: the step sets the unit's current, and the minimum width then sets its length for a given IC.
- Fix: the sizing script takes the longest L whose 367 gates stay within 2.5 pF at the wake corners (L 4, IC 0.3). The units are in weak inversion, which makes their mismatch the largest part of the temperature spread (below).

### A mirror-loaded OTA left a 1.6 mV systematic offset

- Seen: with a plain mirror load the OTA's input offset was -1.6 mV at tt, nearly constant over temperature, and the trimmed output left its law by +1.2 K at -20 C and -1.0 K at 85 C.
- Cause: the output sat at `pptat`, about 0.3 V above the diode side, and the lvt pair's drain conductance (Early voltage about 7 V in weak inversion) turned that difference into 3.8 nA of imbalance.
- Fix: lvt NMOS cascodes on the pair and PMOS cascodes on the load (gate `pcas_t`) hold both sides' drains equal. The offset fell to 0.05 to 0.09 mV at every corner.

### A self-biased cascode gate had a state with every cascode off

- Seen: after the supply ramp the core sat at 36 uA with `pptat` at 0.51 V and the OTA's tail node at 0 V.
- Cause: the NMOS cascodes' gate was fed from a copy of the OTA's own mirror. With the cascodes off the mirror carried nothing, the copy carried nothing, and the gate stayed at the tail node.
- Fix: the gate's diode is fed from a PMOS copy of `pref`, which exists whatever state the OTA is in.

### The OTA's loop needed a zero

- Seen: with only a MOS capacitor on `pptat` the phase margin was 27 to 45 degrees, and a larger capacitor slowed the wake-up past 5 us.
- Cause: two poles near the crossover. The emitter node of Q2 carries the input pair's gate (about 1.2 pF) through R + 1/gm (about 108 kOhm), and the load mirror's node carries the load gates.
- Fix: 95 kOhm of res_high_po in series with a MOS capacitor on `pptat` (pfet W 70 L 10, about 2.3 pF at its operating point). The `ptat_loop` bench reads 56, 59 and 54 degrees at tt, slow and fast on the schematic (signoff sim on 37ae126).

### The loop bench left out the top level's mux and wire loads

- Seen: reading the `ptat_loop` deck again, its cells were wired without the test mux and without the estimated wire loads of `spice/housekeeping_bias.spice`, though its comment said "as in the top level".
- Cause: the deck was written from the cell list and the break, not from the top level's netlist.
- Fix: the deck now carries the mux channels and the ten wire loads, so only the break differs. The margin moved from 56.4, 58.6 and 53.8 degrees (`.ci/run` on 6ef3894) to 56.5, 58.7 and 53.9 degrees (`.ci/run` on dadf098), at tt, slow and fast on the schematic.

### The start-up kicks drove `pptat` too far

- Seen: on wake the core's current overshot to 6.6 uA at slow and the output took 5.9 us to enter its band.
- Cause: the PTAT start-up's kick (W 0.42 L 4) pulled `pptat` 0.12 V past its value, and the OTA's tail then had to slew it back. The Q1 emitter also held its charge through power-down, so the start-up fired 1.3 us late.
- Fix: the kicks on `pptat` are W 0.42 L 16 in the core and L 8 in the start-up cell, and power-down holds the Q1 emitter low. The wake bench reads iptat at 3.49, 3.52 and 3.02 us at tt, slow and fast on the schematic, the last output at every corner.

### A DC sweep of temperature gave a different state

- Seen: at slow_res_low the ptat bench read a 40.9 K temperature error, with the output 9 % low from 25 C upwards, while an operating point at 85 C on its own gave the law within 0.3 K.
- Cause: in signoff's HSPICE-compatible mode each point of the sweep started from the previous one and settled in another solution of the netlist, with the Q2 emitter 6 mV high. We did not find which element allows it.
- Fix: the bench takes an operating point of its own at each of eight temperatures, and checks each for a live reference and core. The sweep is not used.
- Result: the state does not come back on the current netlist. The `ptat_state` bench sweeps temperature at code 32 from -20 C up in steps of 21 C, writes every node of the 43 C point as an `.ic`, and runs 200 us at 43 C from it (Gear, no `uic`, a 10 mV avdd step at 100 us to nudge the core). `signoff sim signoff/housekeeping_bias.toml ptat_state --corner slow_res_low -j 1 --out build/runs/ptat_state` (nominal, no samples, drawn cells extracted, PTAT cells as schematics) reads 1.24205 uA from the fresh operating point, and 1 for both the swept point and the end of the transient over it (to the six digits printed). The row `ptat_single_state` holds that ratio within 0.5 %.
- Attempts to bring the state back, each by hand in ngspice with the header and cells of a signoff run at slow_res_low and signoff's HSPICE-compatible settings:
  1. Code 32, `dc temp -20 43 1`, and `dc temp -20 85 15`, `-20 85 21` and `85 -20 -21`: every point lies on the fresh law (1.24205 uA at 43 C, eb 650.45 mV in both).
  2. The same with `itl2=400`, in steps of 21 C and 3 C: the same values.
  3. The old bench's order, an operating point at 27 C, then code 14 (0.998 uA at 27 C) by alterparam and reset, then `dc temp -20 85 15`: a smooth law from 0.860 to 1.154 uA.
  4. The bench's own transient deck from that run, with eb raised by 6 mV and `pptat` by 25 mV in its `.ic` lines: iptat starts 7.1 % low and is back within 0.001 % of the fresh value 10 us later.
- In every run, Newton's iteration from the previous point failed at each point of the sweep (even with 400 iterations and steps of 3 C), and ngspice fell back to a full operating point with gmin stepping, which starts from the devices' junction guesses. Each point is then solved as a fresh operating point is, which is why the sweep cannot carry a state along here. The core's devices have not changed since it was typed, so the state must have come from another part of the netlist at the time, or from the sweep in signoff's run then. We did not find which element held it.

### A trim write kicks iptat for a few nanoseconds

- Seen: the `trim_write` bench steps the code 31 to 32 and back through the drive buffers while the generator runs. iptat stays within 0.1 % of its new value 1.09, 1.30 and 0.97 us after the worse write at tt, slow and fast (`signoff sim signoff/housekeeping_bias.toml trim_write --corner tt,slow,fast -j 3 --out build/runs/trim_write`, nominal, drawn cells extracted, PTAT cells as schematics). Right after the write, iptat rises 67, 67 and 73 % above both codes' values. At tt the peak is 1.67 uA, 4.9 ns after the write, and carries about 14 fC more than the settled current over the first 200 ns (the same deck rerun with added measures).
- Cause: we take it to be the drains of the newly set units, which sit at avdd while their bit is clear and discharge through their cascode into iptat when it is set. Both writes set bits, and both kick iptat upwards. We did not split the charge device by device.
- Fix: none. A reading that averages iptat over 100 us sees the 14 fC as 0.014 % of 1 uA. The row `trim_write_settle` holds the settling within 10 us, twice the specification's wake-up limit, which bounds the wait that the test procedure takes after each step.

### Labels at one point shorted two nets in the typed sheets

- Seen: xschem exited with status 10 on the first PTAT sheets and `make sch` stopped.
- Cause: at a pitch of 160 units the bulk label of one device sat on the gate label of the next.
- Fix: devices are 200 units apart. Labels are also named after their device and terminal, so adding a device does not renumber the rest of the sheet.

### Temperature spread from mismatch

- Seen: `ptat_temperature_mismatch` reads 0.956 C sigma of 30 samples at tt (signoff sim on 37ae126, schematic), against the limit of 1 C. Samples trimmed to codes 35 and 36 read 2.4 and 2.5 C at 85 C.
- Cause: every mismatch that shifts the output by a ratio in weak inversion, or adds an offset, changes with temperature and is not trimmed out. A 1 mV shift on one device moved the 85 C error by 0.70 C for an input transistor, 0.51 C for a load transistor, 1.0 C for every unit of the Q2 branch together and 0.56 C for every base unit of the trim together. With the kit's coefficients that gives about 0.34 C from the pair, 0.34 C from the load and 0.6 C from the units.
- First attempts, with 30 samples on the core's netlist (seeds 1 to 30), against 0.69 C as built:
  1. Units at L 8 (IC 0.6, 4.8 pF of gates) with a smaller compensation capacitor: 0.63 C, but iptat's wake-up grew to 5.4 us at slow.
  2. Units at L 6: 0.65 C, wake-up 4.6 us at slow.
  3. Pair 20 by 20 um and load 14.8 by 16.8 um: phase margin fell to 36 to 49 degrees.
- The design was kept as built, and `.ci/run` on 7ddcb1e read 0.943 C. The same design on 7961739 reads 0.943 C with `signoff sim signoff/housekeeping_bias.toml ptat --corner tt --samples 30 -j 3` (schematic, the specification's 30 samples). Each sample's error at 85 C follows its trim code at 0.56 C a step, with a correlation of 0.94, and 0.32 C is left once the code is accounted for. A step is 0.89 % of the current, which an offset of 0.73 mV beside dVBE (82 mV) also makes, and 0.73 mV gives 0.52 C at 85 C. So most of the spread is offset-type (the OTA's pair and load, and the weak-inversion ratio of the two core branches), and it falls as 1/dVBE. The ratio of the core's units to the trim's units is a gain that changes with temperature and does not fall with dVBE. We take it to be most of what is left, but no run separated it.
- Attempts on the schematic, each read with the command above (30 samples) and with `ptat_loop` and `wake` at tt, slow and fast:
  4. N = 48 in a 7 by 7 array (`dvbe_mv 100`, UT ln 48 = 100.1 mV), the resistor at four segments of L 52.85 um (101.7 kOhm): 0.750 C on 3d7f726, correlation with the code 0.84 at 0.46 C a step, 0.41 C left. With the old compensation (five zero segments, capacitor W 70) the larger R raised the loop gain, and the phase margin fell to 48.5, 51.4 and 45.2 degrees at tt, slow and fast, with iptat's wake-up at 4.49 us at slow. Three zero segments (57 kOhm) and a capacitor of W 110 gave 57.9, 59.6 and 55.9 degrees, and wake-up of 2.69, 3.58 and 2.25 us.
  5. N = 80 in a 9 by 9 array (`dvbe_mv 113`, UT ln 80 = 113.3 mV), the resistor at four segments of L 59.97 um (115.1 kOhm), two zero segments (38 kOhm) and a capacitor of W 140: 0.688 C on 61212a2, correlation with the code 0.91 at 0.50 C a step, 0.30 C left. The phase margin is 57.1, 58.6 and 55.4 degrees, and the wake-up 2.75, 3.80 and 2.58 us at tt, slow and fast.
  6. Attempt 5's core with the old compensation and the OTA's tail cut from 1 uA to 0.7 uA (MTAIL W 6.3 um, on a working copy of 5ea9eb5), so that the loop gain returns to where it was: 53.4, 56.6 and 49.7 degrees, but `model_wake_agreement` read 7.9, 48.2 and 30.0 % (model 4.36, 5.81 and 4.24 us against the transistors' 4.04, 3.92 and 3.26 us). The mismatch was not run.
- The wake-up at slow does not move smoothly with the compensation, because iptat rings after the start-up's kick and the figure is where the ringing last leaves the 2 % band. At N = 80 it read 4.52, 4.49, 4.58, 3.84, 3.87 and 3.80 us for (zero segments, capacitor W) of (3, 110), (3, 125), (4, 125), (3, 145), (2, 125) and (2, 140), and the loop's figures were checked for the last. At (2, 100) it read 5.05 us, with 45.1 degrees at fast. A change of the loop should be checked at slow before it is kept.
- Attempt 5 on 100 samples of another seed (`signoff sim signoff/housekeeping_bias.toml ptat --corner tt --samples 100 --seed 7 -j 3`, schematic, 61212a2) reads 0.821 C, with a correlation of 0.93 between each sample's error at 85 C and its trim code (0.52 C a step, 0.31 C left). The present design reads 0.782 C on the same command (7961739), correlation 0.86 at 0.51 C a step, 0.40 C left. The two netlists draw different samples, but pooled over both runs the present design is about 0.82 C and attempt 5 about 0.79 C, so the gain of attempt 5 on the specification's 30 samples is mostly the draw. The slope against the code did not fall with dVBE on seed 7, so the offset-type share argued above is smaller than the 30-sample runs suggested, and the units' temperature-dependent gain, which dVBE does not reach, is likely the larger part.
- Attempt 5 held `ptat_loop_phase_margin` (above), `ptat_temperature_error` (0.168, 0.355, 0.182 and 0.202 C) and `ptat_trimmed_current` (0.107, 0.390, 0.133 and 0.184 %) at tt, slow, slow_res_low and fast, `ptat_current_typical` (0.9989 uA), `ptat_output_corners` (0.769 to 1.332 uA), `ptat_trim_step` (0.958 to 1.005), `ptat_supply_change` (at most 0.034 %) and the power-down current at fast (10.7 nA), each from `signoff sim` on the schematic with `--samples 0`. The active supply at tt read 12.4021 uA against 12.3996 uA on 7961739, because iptat and the core sit 0.08 % nearer 1 uA at the mid code.
- Attempt 5 fails `model_wake_agreement`: 56.2, 43 and 39 % at tt, slow and fast against the specification's 15 % (`signoff sim signoff/housekeeping_bias.toml model --corner tt,slow,fast --samples 0 -j 3`). The model takes the network as 52 kOhm and 4.2 pF at slow (127 kOhm and 2.1 pF before) and settles `pptat` through one pole, so it gives 4.30, 5.44 and 3.58 us, while the transistors ring and leave the band at 2.75, 3.80 and 2.58 us. On 7961739 the row reads 1.3, 10.7 and 0.5 %. A larger dVBE raises the loop gain with R, and each network tried that restores the phase margin slowed the model (5.47 us at slow with a capacitor of W 100, and attempt 6), so the model's PTAT path must follow the ringing before such a core can be kept.
- Result: the design is kept as built (N = 24, 0.943 C on the specification's 30 samples, 0.782 C on 100 samples of seed 7). Attempt 5 (commit 61212a2) gave the best 30-sample figure, 0.688 C, but 0.821 C on 100 samples of seed 7, and it fails the model's wake-up agreement. A next attempt should separate the units' share first, for example by moving the mean threshold of each unit group in turn.

## Wake-up without overshoot

- Seen: on every wake the start-up's kick devices pulled `pref`, `pcas`, `pptat` and `pcas_t` to avss until `nref` rose, so each PMOS copy drove its line with several microamperes. In the `wake` bench of `.ci/run` on 786c1a8 the sources peaked at 6.95 / 4.23 / 9.24 uA at tt / slow / fast, `iptat` at 7.00 / 5.26 / 9.96 uA and the sinks at 1.26 / 0.80 / 1.93 uA. `iptat` settled last, with one overshoot at the edge of its 2 % band (3.61 / 3.66 / 3.09 us).
- Cause, reference: `nref` carries the gates of M1, the eight M2 units and five more copies (about 1.3 pF near its operating point) and was charged only by MP1, so it lagged `pref`. The kick stops only when MSN sees `nref` rise, and by then `pref` was far below its operating point.
- Cause, PTAT: the core's own start-up and the kick on `pptat` slewed `pptat` and its compensation network until the Q1 emitter rose, again late, and the OTA then integrated from an unbalanced state. Its mirror node (`xa`, about 3 pF of gate on the load pair) is the slowest state of the loop, and it winds up while the OTA's inputs are low or its tail runs at a fraction of its current.
- Fix, reference: three source followers on the start-up node s lift `nref`, `nbias` and `ncas` to about a threshold below s. s then settles where MSN sinks the pull-up stack's current, so `nref` parks below its operating point (20 to 30 % of its current), and the kick on `pref` (MK1, L 14) stops within some tens of millivolts of its value once MP1 lifts `nref` past the parked level. The small gates of the followers and of the cascode kicks keep s fast.
- Fix, PTAT: the core holds its loop open on wake. st stays high until `nref` and `ea` are both up, a follower lifts `ea` meanwhile, and a timer holds `hd` high until about 0.5 to 0.7 us after st falls. While `hd` is high, `ea` and `eb` are shorted, `zc` follows `pptat`, and a small buffer (PMOS lvt comparator and a push-pull stage) holds `pptat` at the replica voltage r, the gate voltage at which seven unit sources carry a scaled copy of the reference current. The OTA's mirror node is clamped low in power-down, so every wake starts from one state. The replica and the comparator's tail are switched on their drain side and the tail is small, because a device on `nref` or `pref` that changes state moved the reference's outputs by up to 5 % when the hold ended (found with the PTAT cell's reference lines driven from buffers in a scratch deck, where the step vanished).
- Attempts at the wake-up goal of 3.5 us at slow, each read with `signoff sim` of `wake` and `wake_history` at tt, slow, slow_res_low and fast on the schematic cells (the start-up's own configuration was rerun after each change to its layout):
  1. Followers and the kick on `pref` at L 12, with the PTAT core's old start-up: the sources peaked at 1.48 times their current at slow, but `iptat` at 4.2 times, and `iptat` woke at 3.95 us at slow (scratch decks from the slow run folder of the `wake` bench on a27925e, the start-up replaced).
  2. The hold with its replica buffer and timer, kick at L 12: every peak within 1.35 times at the four corners, but `iptat` at 3.81 us at slow and the sources at 1.61 times at ss, -20 C, 1.98 V. With the single kick device the sources read 1.52 times at slow (wake_peak missed), so MK1 went to L 14 (1.39 times), which delays the reference by about 0.1 us.
  3. The OTA's mirror node also clamped low until st falls, so that it settles from below with the full tail current: `iptat` at 3.65 us at slow, peaks within 1.09 times, but the ringing past the settled value rose to 1.24 % at slow against the project row's 1 %, so it was not kept. A replica 4 % stronger (MRN W 0.94) gave 3.71 us and 1.02 % of ringing.
- Result: the followers, MK1 at L 14 and the hold with its timer are kept (MTC W 1.1 L 1.1, the replica's MRN W 0.9). Figures from `.ci/run` on 030e41a (drawn cells extracted, the other cells schematic), against `.ci/run` on 786c1a8:

| Figure | Before (786c1a8) | After |
|---|---|---|
| Wake-up to 2 % at tt / slow / fast (us) | 3.61 / 3.66 / 3.09 | 3.05 / 3.78 / 2.79 |
| Wake-up to 2 % at slow_res_low (us) | not run | 3.51 |
| Worst peak over the current before power-down, tt / slow / slow_res_low / fast | 7.0 / 6.8 / not run / 7.5 | 1.24 / 1.44 / 1.25 / 1.24 |
| Sources' peak at ss, -20 C, 1.98 V (`make crossings`) | 12 times (9.3 uA) | 1.69 times (1.26 uA) |
| Swing past the settled value once in the 2 % band, slow (%) | not measured | 1.02 |
| First wake after a supply ramp in power-down, slow (us) | not run | 4.49 |
| Wake after an aborted wake, slow (us) | not run | 3.71 |
| Active supply at tt (uA) | 12.39025 (the wake bench's average before power-down, on a27925e) | 12.39025 (the operating bench) |
| `model_wake_agreement` at tt / slow / fast (%) | 4.8 / 3.6 / 0.3 | 3.8 / 10.3 / 3.5 |

- The followers make the sinks' wake depend little on the feed unit, so the planted fault `weak_sink_feed` (the feed at a quarter width) now wakes in 3.88 us at slow and is no longer caught by `wake_time`. It stays in, listed on `signoff/pending`, and the new fault `long_wake_hold` (the hold timer's capacitor at sixteen times its area, 9.16 us at slow) guards the hold.
- The new devices change the draw of mismatch samples, so the mismatch rows were run once more on another seed (`signoff sim signoff/housekeeping_bias.toml mismatch operating --corner tt,slow --samples 30 --seed 7 -j 6` on 023d821): the output spreads read 1.58 to 1.83 % at tt and 2.01 to 2.30 % at slow (limit 3 %), and the sink pairs 0.39 to 0.67 % (limit 1 %). With 100 samples of the same seed at slow (`... mismatch operating --corner slow --samples 100 --seed 7 -j 8` on cc192db) the output spreads read 2.18 to 2.41 % and the six sink pairs 0.66 to 0.82 %, the pairs at slow rather than at the specification's tt.
- The goal of 3.5 us at slow and the 1 % ringing goal are not reached. `iptat`'s last approach is set by the OTA's loop after the hold (its mirror node settles over about 1 us at slow) and by the replica's accuracy, which differs over the corners by about ±15 % (the model's `hold` block reads 1.15, 0.96 and 1.35 times the settled `iptat` at tt, slow and fast). A replica of more units on a wider copy of M1 would be more accurate, but switching a larger device on `nref` at the end of the hold moved the reference's outputs by up to 5 %. Both project rows stay on `signoff/pending` with these three attempts.

## A long power-down woke the PTAT core late

- Seen: the wake, wake history and model benches never powered down for more than 20 us, while the duty cycle of the datasheet has 2 ms. After 2 ms of power-down the transistors woke in 3.79 / 3.94 / 3.29 us at tt / slow / fast against 3.05 / 3.78 / 2.79 us after 20 us, and the model, which clamps every state in power-down, stayed at 2.94 / 3.39 / 2.69 us, 22.4 / 13.9 / 18.2 % off (`signoff sim signoff/housekeeping_bias.toml model_long --corner tt,slow,fast -j 3` on 18491cd, drawn cells extracted). Only `iptat` was slower.
- Cause: power-down pulls `ea` and `eb` to avss, and the input pair's channel charge (W 16 L 16 each) is pushed into `cs`, `ya` and `yb`. They sat near -0.19 V 20 us later and leak back to avss over milliseconds. From the leaked state the channel that forms as MEF lifts `ea` draws its charge from the pair's drains, which float until `vnc` is up. They rose above avdd (3.4 V at tt from the DC state with pd high), the cascodes stayed off, and the OTA's load pulled `pptat` against the hold buffer. The hold then released a loop far from balance: `iptat` carried 5 % of its current 1.5 us after the wake and rose to 1.37 times it after the hold. In scratch decks at tt started from the DC state with pd high, `.ic` on `cs`, `ya` and `yb` at their values after 20 us gave back the short wake (3.10 against 3.84 us), while the floating PMOS-side nodes (the unit drains, `wtp`, the pull-up stack) and the replica node moved it by less than 0.02 us.
- Attempts, on scratch decks from the `wake` bench's run folders at tt, each after 20 us of power-down and from the DC state with pd high:
  1. `cs`, `ya`, `yb` and `vnc` clamped to avss in power-down: both wakes became the slow one (3.79 and 3.78 us).
  2. The clamps, with the pair's drains shorted to `cs` while `hd` is high, or with `vnc` pulled up while held: 4.8 us, because the cascodes then pulled `pptat` and `iptat` peaked at 1.6 to 1.9 times.
  3. The clamps and a pull-down on `cs` while st is high, W 0.42 at L 1, 2, 4, 8 and 16: 3.6 to 3.7 us at L 1 to 4, 2.8 us at L 8 and 16 (the sinks last at L 16), and within 0.1 us of that after both histories at L 1, 4 and 16, where both were run. A clamp on `vnc` as well raised the sources' peak at slow from 1.453 to 1.483 times, so `vnc` is left unclamped.
- Fix: MYC, MYA and MYB hold `cs`, `ya` and `yb` at avss in power-down, and MTP (W 0.42 L 16, about 0.5 uA) pulls `cs` down beside the tail while st is high, so the pair's channel forms from avss. The model's equations are unchanged. It already clamps every state in power-down, and its hold time comes from the `hold_time` block.
- Result, from `.ci/run` on a clean clone of b11b6f4 (the circuits of e9b8dec, drawn cells extracted, the other cells schematic), against `model_long` on 18491cd and `.ci/run` on 030e41a:

| Figure | Before | After |
|---|---|---|
| Wake-up after 20 us of power-down, tt / slow / fast (us) | 3.05 / 3.78 / 2.79 | 2.78 / 3.59 / 2.98 |
| Wake-up after 2 ms of power-down, tt / slow / fast (us) | 3.79 / 3.94 / 3.29 | 2.79 / 3.66 / 2.98 |
| Last output after 20 us, tt / slow / fast | iptat / iptat / iptat | sinks / iptat / iptat |
| `model_wake_agreement`, after 20 us (%) | 3.8 / 10.3 / 3.5 | 6.5 / 6.0 / 9.3 |
| `model_wake_agreement_long`, after 2 ms (%) | 22.4 / 13.9 / 18.2 | 6.1 / 7.5 / 9.5 |
| Wake-up at slow_res_low (us) | 3.51 | 3.63 |
| First wake after a supply ramp, slow (us) | 4.49 | 3.77 |
| Wake after an aborted wake, slow (us) | 3.71 | 3.53 |
| Worst peak over the current before power-down, tt / slow / fast | 1.24 / 1.44 / 1.24 | 1.07 / 1.45 / 1.14 |
| iptat's swing past its settled value, slow (%) | 1.02 | 0.57 |

- After the hold `iptat` now starts from the replica's error and closes without a large swing. At tt it dips 1 % below its current and comes back, at slow it rises from 5 % below over about 1.5 us, and at fast it falls from 11 % above. The model's mirror node does not follow MTP, and the model's `iptat` still rises to 1.23 times its current at tt. A trial with MTP's current added to the model's tail while st is high moved the model's wake at slow the wrong way (3.38 to 3.04 us with 0.5 uA, the transistors at 3.59 us), so it was not kept.
- The swing past the settled value at slow is now within 1 %, so `wake_ringing` is met. `wake_margin` reads 3.59 us at slow against its 3.5 us and stays on `signoff/pending`. This is its fourth recorded attempt after the three above.
- The clamp on `yb` holds MCB's source at avss while `pptat` is at avdd. The `powerdown` bench at fast reads 0.34 nA for the PTAT core against 0.09 nA before (11.23 against 10.75 nA in all, `.ci/run` on b11b6f4 and 030e41a), and the model's `powerdown` block at fast reads 0.74 nA with that clamp and 0.55 nA without it.
- With the planted fault `weak_sink_feed` applied, the sinks wake in 3.86 us at slow (3.88 us before this change), so `wake_time` still does not catch it (`signoff sim signoff/housekeeping_bias.toml wake --corner slow,tt,fast -j 3` on a copy of a498a7b with the patch).
- The new devices change the draw of mismatch samples. On the specification's 30 samples `ptat_temperature_mismatch` reads 0.796 C (`.ci/run` on b11b6f4) against 0.749 C on 030e41a, and on 100 samples of another seed 0.894 C (`signoff sim signoff/housekeeping_bias.toml ptat --corner tt --samples 100 --seed 7 -j 8` on 23a3273, the circuits of e9b8dec) against 0.782 C on 7961739, with the locked limit at 1 C. The new devices are off once the core is awake, so we read the change as another draw of the same spread. The output spreads and the sink pairs read the same as on 030e41a to three digits, so they were not rerun.

## The PTAT trim steps ran out of time

- Seen: `.ci/run` on a clean clone of 23a3273 failed `ptat_trim_step`, because ngspice had not finished the `ptat_steps` deck after its 8 minutes (54 of its 64 operating points). The same deck took 326 s in `.ci/run` on b11b6f4.
- Cause: each of the deck's 64 operating points goes through gmin stepping, so the deck took 68 % of its time limit on b11b6f4. In the run on 23a3273 the benches took 1.4 to 1.7 times as long on the same decks (`model` 303 s against 210 s, `model_long` 850 s against 496 s), and the deck overran. With the new limits, `.ci/run` on b5670c7 passed, with `ptat_steps` at 368 s and `model_long` at 642 to 717 s.
- Fix: 15 minutes for `ptat_steps` and 30 for `model_long`, in the main configuration.
- Seen again: `make sim` at the end of the continuous integration of b2ac160 (3541 s in all) stopped the same deck after 8 minutes at slow, because `benches/sim.toml`, the configuration of `make sim`, kept the old limit. There the deck runs beside the other benches of `make sim`.
- Fix: 15 minutes in `benches/sim.toml` as well. Tried first and dropped, on a scratch copy of the deck at tt: a single DC sweep of the code in steps of 0.05, with the bits as ramps between codes, so that each point starts from the last; ngspice still went through gmin stepping at every point, and was stopped after more than 10 minutes at 47 of its 1261 points, where the 64 operating points take about 6 minutes. Decks of one operating point, five run at once: the deck as it is took 10.0 s, and with `rshunt=1e15`, `gmin=1e-15` or `noopiter` with no gmin steps (which fell back to a transient operating point) 12.1 to 13.9 s.
