# Sizing

We size every transistor of the bias generator on its inversion coefficient (IC), using the charge-based EKV model of Enz and Vittoz. ngspice sweeps the kit's devices, and a Tcl script fits n and the specific current per square (Ispec_sq) to each sweep, then turns the IC of each role into W and L. The roles and their targets are listed in `devices.tcl`, so a designer can change them without touching the code.

## Running

| command | what it does |
| --- | --- |
| `make sizing` | runs the decks in `decks/` (two ngspice processes, one thread each), writes the tables to `build/sizing/tables/`, then sizes the roles and writes `build/sizing/devices.tsv` and `build/sizing/ptat.tsv` |
| `make sizing-test` | checks the script against analytic EKV tables in `tests/cases/`, without ngspice |
| `make sizing-trace` | sizes, then holds every instance listed in `trace.tcl` to `devices.tsv` |
| `tclsh sizing/size.tcl -fit TABLE` | fits one transistor table and prints n and Ispec_sq per curve |

`PDK_ROOT` must point at the kit. The decks carry `$PDK_ROOT` literally and `sweep.tcl` expands it in the copies it writes to `build/sizing/run/`, next to a `.spiceinit` of its own.

## Sweeps

| deck | section | temperature | content |
| --- | --- | --- | --- |
| `mos_tt`, `mos_ss`, `mos_ff` | tt, ss, ff | 27, -20, 85 C | nfet_01v8, nfet_01v8_lvt and pfet_01v8, W 5 um, L 0.5 to 16 um in six steps, VGS 0 to 1.8 V in 5 mV steps at \|VDS\| 0.9 V, bulk at source |
| `res_tt`, `res_ll`, `res_hh` | tt, ll, hh | -20 to 85 C | res_high_po_0p69 and _0p35, six lengths, 0.1 V across |
| `mm_nfet`, `mm_nfet_lvt`, `mm_pfet` | tt_mm | 27 C | 100 diode-connected pairs at W = L = 2, 4 and 8 um, read at two low and two high currents |

The transistor decks reach L = 16 um because the sink main lands between 8 and 16 um. They lower gmin, because the default adds 0.9 pA across each junction and bends gm/ID well inside weak inversion. gm, gds and Cgg come from the BSIM4 instance inside each subcircuit (`@m.xn_4.msky130_fd_pr__nfet_01v8[gm]`).

The run folder's `.spiceinit` turns off the kit's BSIM4 parameter check, so a new size must be run once with the check on before it goes into a deck. nfet_01v8 at W 0.42 um and L 20 um, for example, fails it at ss. Every size in the decks passes it in its own section, and at ff a few bins only warn of a slightly negative Eta0.

Resistor corners use the ll and hh sections at the corner temperature, since resistor models do not depend on the transistor corner. The locked corners themselves are read from `signoff/housekeeping_bias.limits.toml`.

## Fit

For each device type, length and transistor corner:

- n solves gm/ID = 1/(n UT (q + 1)) at the peak of gm/ID. Once Ispec is known, the peak is taken at IC of 0.001 and above, because the pfet model keeps rising in a tail of a few picoamperes that no bias here reaches.
- Ispec is the least-squares fit of ln(gm/ID) against the EKV curve over IC 0.01 to 30. The two steps alternate until they settle.

The nfet follows EKV to within about 7 % rms. The pfet does not: its gm/ID falls early in weak inversion and flattens near 17 /V in moderate inversion, so its residual is up to twice that of the nfet and its fitted n varies more between corners. The nfet_lvt fits as well as the nfet. Its n falls from 1.40 at L 0.5 um to 1.21 at 4 um and above, where it is flat.

## Mismatch

The Pelgrom coefficients are per device, sigma(VT) = A_VT/sqrt(WL), so a pair differs by sqrt(2) times that. Each pair gives dVT and dbeta/beta from its VGS difference at the two current levels, with ID/gm taken from the VGS step between the two close currents of each level. The kit draws mismatch on VT only, so A_beta comes out close to zero and is the residue of the extraction, not a property of the process.

The kit's own A_VT (sw_mm_vth0) is 3.356, 5.456 and 5.856 mV um for nfet, nfet_lvt and pfet. The kit scales the nfet term up at small W and L, so the nfet extracts higher, near 3.9 mV um. The other two carry it as given, so they land on the kit's figure within the scatter of 100 pairs, whose standard deviation is about 6 % from one seed to the next. The nfet_lvt also reads about 1 % low, because the diode connection moves the drain with the gate and DIBL takes up part of the VT step.

## Roles

| rule | sizing |
| --- | --- |
| `fixed` | W/L = share ID/(IC Ispec_sq) at tt for the given IC and L, share 1 unless given |
| `units` | a number of units of another role in parallel |
| `beta_multiplier` | R from I R = 2 UT [ln(exp(sqrt(IC1)) - 1) - ln(exp(sqrt(IC1/K)) - 1)] at tt, then the current of every corner by bisection |
| `sink` | scans IC, takes the area for the pair mismatch target, keeps the ICs that meet headroom at the headroom corners and the gate-load budget at the wake corners, and picks the least area |
| `mirror_spread` | scans L at the given IC and takes the shortest whose output spread (the PMOS mirror's diode, its loop partner and the output's own copy, M1 against M2, and the resistor's body) meets the target at the mismatch corners, with the mirror's gates on pref within budget at the wake corners and the source's compliance at the headroom corners |
| `cascode_bias` | solves the bias diode's IC so that the cascoded drain sits a few UT above VDsat of the main device at tt, then prints VX and VDsat at every corner |
| `pnp_ratio` | the smallest emitter ratio N with UT ln N at tt of at least `dvbe_mv` and N + 1 a square |
| `ptat_resistor` | R = centre UT ln N / I_core at tt, cut into equal segments, each length from the tt line |
| `trim` | B = ceil(1/step_max), checked against the resistor spread, and D = (B + 32) I_core / I_ref units a core source |
| `trim_unit` | W at the minimum and the longest L on a grid that keeps the gate load of every unit on pptat within budget at the wake corners |
| `matched_pair` | area (A_VT/sigma)^2 per device, W/L from the IC at its share of the current |

Every role carries its share of the reference current of the corner, the whole of it unless the role says otherwise. W and L are rounded to the 0.005 um grid, and the resistor length to 0.01 um.

The cascode relation assumes that the bias diode and the cascode share VT0 and n. The diodes are 8 um long to keep W above the minimum while the cascodes are 0.5 um long, so the cascode voltages must be confirmed in the bench.

## PTAT

The PTAT output is iptat = I_unit (B + code) for a 6-bit code, with I_unit = I_ref / (B + 32), so the mid code gives the reference current. Every PMOS device on the gate line pptat is one unit transistor: both core sources (D units each) and every trim device. Another geometry would give a current ratio that drifts with temperature.

- N is the smallest ratio with UT ln N of at least `dvbe_mv` at tt. The offset error of the OTA, about 0.71 K per mV at 85 C, falls as 1/dVBE. N + 1 must be a square so that Q1 sits in the middle of the array.
- The resistor carries I_core (`ptat_current`) at tt. Its centre factor is the ptat bench's untrimmed current at mid code and tt over the UT ln N / R estimate, in the same way as for ref_res. In `devices.tsv` the ptat_res length is one segment, and every segment is held to it on its own.
- B keeps the largest step, 1/B of the output at code 0, within step_max. Codes 0 and 63 must take the untrimmed spread back to the mid-code current with one step to spare at each end. The spread is the resistor's, from the hh and ll lines at 27 C against tt, plus a process margin.
- The unit is as long as the gate budget of pptat allows (2 D + B + 63 units), because the highest IC gives the best-matched steps. The unit's Cgg comes from the swept W 5 um curves scaled by area.
- The OTA pair and its mirror load are sized for VT mismatch alone, because the kit draws mismatch on VT only. A pair whose L lands beyond the sweep is held at the longest swept L with its area kept. The IC may then move by up to 10 %.

`build/sizing/ptat.tsv` holds the numbers that are not device sizes, so that benches and schematics can be checked against them:

| name | content |
| --- | --- |
| `pnp_ratio` | N, the emitter ratio of Q2 to Q1 |
| `trim_base` | B, the base units that are always on |
| `core_units` | D, the units of each core source |
| `pptat_units` | 2 D + B + 63, every unit on pptat |

## Trace

`trace.tcl` lists every sized instance of the leaf schematics by role. Fingers and segments of one device are listed together and their widths (lengths for a resistor) add up, W counting mult copies. A group `{cell/PATTERN count}` takes every instance whose name matches, each held to the role on its own, and the count must match exactly. The count can name a record of `ptat.tsv`. The trace reads both one-line instances and the one-property-a-line form of the script-typed sheets.

## Tables

Every table is tab separated, with `#` comment lines and a header line.

| table | columns |
| --- | --- |
| `mos_*.tsv` | type section temp_C W_um L_um vgs_V id_A gm_S gds_S cgg_F |
| `res_*.tsv` | device section temp_C W_um L_um R_ohm |
| `mm_*.tsv` | type W_um L_um pair id_A vgs_a_V vgs_b_V |
| `devices.tsv` | role type W_um L_um IC gm_over_id vdsat_mV area_um2 cgg_fF |
| `ptat.tsv` | name value reason |

The type column is `nfet`, `nfet_lvt` or `pfet`, for the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8, and a role in `devices.tcl` names its type the same way. For pfets, VGS and ID are magnitudes. A missing, empty or malformed table, or a row of another type, stops the script with the file and line in the message and a non-zero exit.

A new transistor type needs its model in `table::device_types` (`tables.tcl`), a sweep in every `mos_*` deck and a mismatch deck of its own. The script refuses a table folder that lacks the mismatch table of any type or its sweep at any locked corner.
