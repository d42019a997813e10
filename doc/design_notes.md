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
