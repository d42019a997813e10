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
