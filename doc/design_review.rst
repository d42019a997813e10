Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
worked from the requirements and the plan alone. A second review of the plan
added cases C1 to C4. The table keeps each finding, the fix or the reason for
none, and the test or run that covers it. Figures named here come from the
schematic benches listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The PMOS copy feeding the sink bank had no cascode, so the sinks ran
       3 to 6 % above the sources and moved with avdd.
     - serious
     - The feed is a third identical cascoded unit in ``source_bank``. M2
       and the PMOS mirror output of ``beta_ref`` are cascoded.
     - ``operating`` prints all six currents and each PMOS copy's
       source-drain voltage (0.320 and 0.322 V at tt); ``supply`` at tt,
       slow and fast.
   * - R2
     - A reset that is not asynchronous leaves random sequencer states when
       ``strobe`` never toggles in the field.
     - serious
     - One flip-flop per state, cleared asynchronously while ``test_en`` is
       low, ``tsel`` and ``tpd`` gated by ``test_en``.
     - Icarus reset test with ``strobe`` held low and held high from time
       zero (``make rtl-test``); ``startup_late_dvdd`` with the routed
       sequencer in transistors; fault ``synchronous_clear``.
   * - R3
     - The headroom row named no resistor corner, and low-resistance poly at
       the slow corner gives the most current.
     - serious
     - The locked corner ``slow_res_low``. The sizing script sizes the sinks
       for the current there (1.009 uA by its EKV estimate).
     - ``headroom`` at ``slow`` and ``slow_res_low``.
   * - R4
     - The start-up row's 120 runs had no time budget.
     - serious
     - Time step and maximum step scale with ``{ramp}``, whose end is a PWL
       breakpoint; every bench has a ``minutes`` cap.
     - Bench times from the sign-off log in the README.
   * - R5
     - The power-down test step selected no output, so a missing clamp passed.
     - minor
     - The step keeps ``isnk0`` selected with ``tpd`` high.
     - ``testpin`` prints ``atest_pd_na``, held to 5 nA by the project row
       ``test_powerdown_step``; the sequencer bench expects the step.
   * - R6
     - A reset released near a strobe edge could lose or double the state;
       strobes after ``done`` were undefined.
     - minor
     - ``done`` holds until ``test_en`` falls. The release synchroniser of the
       plan was removed by C2, so the tester keeps ``test_en`` 20 ns ahead of
       a strobe edge, and the flow times that recovery and a 5 ns removal.
     - Sequencer bench cases around the edge, in every state and after
       ``done``; ``flow`` setup and hold slack.
   * - R7
     - The power-down budget missed the devices that hold the full supply.
     - minor
     - Every such device is long or stacked.
     - ``powerdown`` at fast prints each cell's share beside ``i_supply_na``.
   * - R8
     - Sink mismatch was said to bind at the slow corner.
     - rejected
     - The locked row draws its samples at typical, as the specification
       names.
     - ``mismatch`` at tt, 30 samples.
   * - C1
     - The wake bench took its final value from the wake itself, so a wake to
       a wrong current passed.
     - serious
     - The band is taken around the currents recorded before power-down, and
       an output outside its band at the end of the run reads 1000 us.
     - ``wake`` at tt, slow and fast.
   * - C2
     - With two release flip-flops the first two strobes did not step the
       mux, so a procedure written from one step per strobe misread every
       output.
     - serious
     - The release flip-flops are gone, strobe 1 selects ``isnk0``, and the
       tester keeps ``test_en`` at least 20 ns ahead of the first strobe.
     - Sequencer bench (strobe 1 selects ``isnk0``); ``testpin`` with the
       sequencer in ``d_cosim``.
   * - C3
     - The sequencer's leakage on ``dvdd`` was left out of the power-down
       current.
     - serious
     - ``powerdown`` runs the routed sequencer as kit cells on its own
       ``dvdd`` source and adds that current to ``i_supply_na`` (9.0 nA of
       the 9.3 nA at fast). The Liberty leakage of the same cells, about
       650 nW at ff, 100 C, overstates what the transistors draw.
     - ``powerdown`` at fast.
   * - C4
     - Swapped select lines went unseen, because every sink carries the same
       current without mismatch.
     - serious
     - At each step ``testpin`` also requires the selected pin's current to
       fall to zero and the other five to hold theirs.
     - Fault ``swapped_test_select``.
   * - C5
     - The mismatch bench compared sinks 0 and 1 only, while the drawn array
       puts sinks 0 and 3 at its ends and sinks 1 and 2 at its centre, so a
       gradient could leave another pair worse.
     - serious
     - ``mismatch`` prints every pair of the four sinks. The locked row
       keeps sinks 0 and 1, an end sink against a centre sink, and six
       project rows ``sink_pair_01`` to ``sink_pair_23`` hold every pair to
       the same limit.
     - ``mismatch`` at tt, 30 samples, on the extracted sink bank.

The layout added hazards of its own. Each row below was met while drawing
the four cells, and names the check or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Hazard
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A matched row without dummies at its ends gives its end devices a
       different neighbourhood (poly and diffusion density, implant edges).
     - serious
     - A dummy at each end of the sink bank's two main rows and its
       cascode row, of the reference's NMOS and PMOS rows, and a dummy
       resistor segment on each side of the four res_high_po segments.
       Every dummy has all its terminals on its rail.
     - ``lvs`` of each cell (shorted dummies are dropped, so a dummy wired
       to a signal fails the match).
   * - L2
     - A cell without its own substrate and well ties leaves the body of
       its devices to the level above, and an NMOS body on a separate net.
     - serious
     - Each cell ties the substrate to avss and its n-well to avdd inside
       the cell: a p-tap ring in ``sink_bank``, tap strips in the others.
     - ``lvs`` of each cell, which reports an unmatched ``untied_substrate``
       net otherwise.
   * - L3
     - A copy of a reference device in another orientation, or a matched
       device turned against its partner, adds a systematic offset.
     - minor
     - Every transistor and resistor is placed as the generator draws it,
       unrotated (the resistor segments are all turned by the same 90
       degrees). The copies of M1 in ``startup`` and ``cascode_bias`` and
       of MP2 in ``cascode_bias`` share M1's and MP2's orientation.
     - Placement comments in each script; ``mismatch`` and the cells' own
       rows on the extracted netlists.
   * - L4
     - Joining M2's gates to nref inside ``beta_ref`` would hide the point
       where the loop bench breaks the loop.
     - serious
     - ngate runs on its own metal2 track to its own port.
     - ``lvs`` of ``beta_ref`` (seven ports) and ``loop`` at tt, slow and
       fast on the extracted cell.
   * - L5
     - LVS does not compare resistor bodies, so a segment drawn at the
       wrong length passes every layout check.
     - serious
     - The straps at the far heads of the resistor stack follow the drawn
       length, and the extracted output current at tt is the check.
     - Fault ``short_resistor_segments``, caught by
       ``output_current_typical``.
   * - L6
     - The MOS capacitor on pref has drain, source and body on avdd, the
       shape of a shorted dummy, so it could be dropped from the simulated
       netlist and with it the loop's phase margin.
     - serious
     - The capacitor keeps its gate on pref, and the extracted netlist was
       read to confirm that it holds MCP (W 10, L 12).
     - ``loop`` at tt, slow and fast on the extracted ``beta_ref``.
   * - L7
     - The generator draws a width that is an odd number of 5 nm steps one
       step wider (9.005 um as 9.01 um, 5.945 um as 5.95 um), and MPC1 and
       MPFC are drawn as three fingers of 6.85 um (20.55 um against
       20.555 um).
     - minor
     - None. Every difference is under 0.1 %, inside the 1 % that LVS
       allows, and the extracted rows carry it.
     - ``lvs`` of each cell.

Before the real-number model was fitted, we read the extracted wake-up at
slow and fast line by line (every gate line, the start-up node and a sink's
internal node, from the ``wake`` bench with the drawn cells extracted). The
plan had each line slew at its helper's current and then settle with the
reference loop's time constant. The waveforms show more than that, and the
model follows them. Each row is covered by ``model_wake_agreement``
(``model`` bench at tt, slow and fast): the model's wake-up is 1.69, 2.33
and 1.17 us against the transistors' 1.63, 2.49 and 1.23 us (3.4, 6.6 and
5.0 %, ``.ci/run`` on 6a445f3).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Finding in the extracted wake-up
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Nothing moves for the first 0.2 us (fast) to 0.35 us (slow) after
       ``pd`` falls. The start-up node stays near ground while the pull-up
       stack's long channels fill, and the kick begins only when the node
       passes 0.85 V.
     - serious
     - None in the circuit: it costs a tenth of the 5 us budget. The model
       fills the stack's channel charge at the top device's current before
       the node rises, and the node then rises through the stack as
       through a resistor (0.14 us at tt). Both currents and the charge
       come from start-up block runs.
     - ``model`` at tt, slow and fast, blocks ``startup`` and ``fill``.
   * - W2
     - The kick does not stop at pref's operating voltage. It pulls pref
       150 mV (slow) to 290 mV (fast) below it until nref reaches the
       release level, and in that time every PMOS copy carries several
       microamperes. That overdrive, not a separate helper, slews nref,
       ncas and nbias (nbias at 2 V/us at slow).
     - serious
     - None in the circuit. In the model, pref is the node where the PMOS
       diode's exponential law meets the kick and M2, and each NMOS line is
       a diode node charged by a PMOS copy. The kick follows a square law
       in the start-up node's voltage.
     - ``model``, blocks ``core``, ``bank`` and ``startup``.
   * - W3
     - The gate capacitance of a line depends on its voltage: nbias has
       1.9 pF at its clamped rail, 2.1 pF halfway and 4.5 pF at its
       operating point. The first model used the operating-point value
       throughout and slewed nbias at half the transistors' rate.
     - serious
     - Each line's capacitance is read at 0, 50, 75, 90, 100 and 120 % of
       its swing and interpolated.
     - ``model``, block ``lines``.
   * - W4
     - nref overshoots by 50 to 85 mV and ncas reaches 0.95 V (slow) to
       1.19 V (fast) before both settle from above. ncas bootstraps each
       sink's internal node to about avdd, and a sink conducts only once
       its own main device has pulled that node back, near 1.2 us at slow.
     - minor
     - None. The wake-up meets 5 us with 2.5 us to spare. The model leaves
       the internal nodes out, so its sinks lead the transistors' by up to
       0.2 uA near 1.2 us at slow and reach their band 0.16 us earlier.
     - ``model`` at slow; doc/wake.png.
   * - W5
     - nbias settles last, from below and without overshoot, so the sinks
       are the last outputs at tt and slow (2.49 us at slow). At fast the
       sources are last (1.23 us against 1.12 us), because pref recovers
       from its undershoot and the sources come down from above.
     - minor
     - None. The model's sinks are last at every corner. At fast its
       sources enter their band at 1.13 us, 0.10 us before the
       transistors' sources.
     - ``wake`` at tt, slow and fast.
   * - W6
     - The power-down step's current at atest is not the clamped sink's DC
       leakage when the tester reads it. It decays after strobe 7: 15 nA
       0.5 us after the strobe, 3 nA at 2 us, 1.0 nA at 5 us and 0.19 nA at
       19 us, at tt and at fast alike (``testpin`` with ``atest`` probed,
       on 2233a6f). The model's clamped value is the DC leakage of the
       blocks, a few pA.
     - minor
     - None in the circuit. The procedure waits 5 us after every strobe,
       where the transistors read about 1 nA against the 5 nA window. The
       test notes warn against a shorter wait for this step. The model does
       not carry the decay.
     - ``testpin`` (``atest_pd_na``, 15 to 20 us after the strobe);
       ``make testmode`` at tt, slow and fast.

PTAT output
-----------

The plan's PTAT output was reviewed in the same way, by a reviewer who had no
part in it, before the core was designed. The plan was fixed where a finding
held. The rows below keep each finding with the run that covers it in the
built design. Figures are on the schematic of the PTAT cells with the four
drawn cells extracted, from the run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - A mirror-loaded PMOS-input OTA cannot raise ``pptat`` above its
       common-source node, which it must reach at ff, 1.98 V, 85 C.
     - serious
     - nfet_01v8_lvt input pair with lvt NMOS cascodes and a cascoded PMOS
       mirror load. The OTA output stays 0.30 V or more above its cascodes'
       sources and 0.40 V or more below its load cascodes' sources at every
       locked corner and crossing.
     - ``ptat`` and ``ptat_loop`` at every corner (``ota_low_margin_v``,
       ``ota_high_margin_v``); ``make crossings``.
   * - P2
     - A pfet_01v8_lvt pair matches 2.5 times worse, and the offset budget
       missed the load.
     - serious
     - lvt NMOS pair of 256 um2 a device, load of 176 um2 a device, ΔVBE of
       82 mV. The units on ``pptat`` turned out to be the largest part of
       the spread (design notes, "Temperature spread from mismatch").
     - ``ptat_temperature_mismatch``, 30 samples at tt, each trimmed.
   * - P3
     - A matched resistor load in the read-out put the resistor's spread back
       after trim, and a row normalised to its own 27 C value could not see
       it.
     - serious
     - The trimmed current is the product. Its law is
       I(27 C) (T / 300.15 K) / r(T), with r(T) typed once from the kit's
       coefficients and the drawn segments.
     - ``ptat_trimmed_current`` and ``ptat_temperature_error`` at tt, slow,
       slow_res_low and fast.
   * - P4
     - Short resistor segments put up to 10 % of the resistance in heads
       with no temperature coefficient, about 1.1 K at 85 C.
     - serious
     - Four segments of L 43.19 um at W 0.69 um, heads 2 % of the total,
       and the law takes that fraction.
     - ``ptat_temperature_error``; fault ``short_ptat_segments`` (sixteen
       short segments) reads about 2 C and is caught.
   * - P5
     - A trim of units at the size of the PMOS copies put about 13 pF on
       ``pptat``, far past the wake-up.
     - serious
     - Units of W 0.42 L 4 (the longest L whose 367 gates stay within
       2.5 pF), and the start-up's slew helper pulls ``pptat`` and
       ``pcas_t``. The units are in weak inversion, not strong (design
       notes).
     - ``wake_time`` with ``iptat`` among the outputs;
       ``model_wake_agreement`` with ``iptat`` in the model.
   * - P6
     - The headroom text called a standard-threshold PMOS pair a few tens of
       millivolts short.
     - minor
     - Removed with P1.
     - As P1.
   * - P7
     - The wake budget left out slewing ``pptat`` and ``pcas_t``.
     - minor
     - Kick devices on both in the start-up cell, weaker on ``pptat`` so it
       is not driven past its value, and the Q1 emitter held low in
       power-down.
     - ``wake_time``; ``model_wake_agreement``.
   * - P8
     - Extreme codes leave the 0.6 to 1.6 uA band.
     - minor
     - Every bench but the trim search runs at the mid code.
     - ``ptat_output_corners`` (mid code, tt, slow and fast);
       ``startup_from_ramp`` with ``iptat`` among the outputs.
   * - P9
     - The kit PNP's Early voltage and low beta make ΔVBE slightly non-PTAT.
     - minor
     - In the systematic budget. The trimmed error with no mismatch is 0.27 C
       at tt and at most 0.43 C at the four corners.
     - ``ptat_temperature_error``.
   * - P10
     - Verification time was not updated for the PTAT rows.
     - minor
     - One ngspice session a run: the trim search by alterparam and eight
       operating points over temperature.
     - The ``.ci/run`` time in the README.
   * - P11
     - The power-down step proved only the sink clamps, and the trim needs
       the die temperature.
     - minor
     - A second power-down step with ``iptat`` selected. The output moves
       about 0.28 % per kelvin, so the tester must know the die
       temperature to about 1 K.
     - ``test_powerdown_ptat_step`` (``testpin.atest_pd_ptat_na``); the
       sequencer bench expects both steps.

Built PTAT design
-----------------

The design as built with the PTAT output was read again for faults at limits,
errors and mode changes, with extra runs at more samples, other seeds and
other supplies. The rows below are the findings on the mismatch spreads, the
core's states, the trim write and the wake-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - On every wake the kick pulled ``pref``, ``pcas``, ``pptat`` and
       ``pcas_t`` to avss until ``nref`` rose, so the sources peaked at 5 to
       7 times their current (12 times at ss, -20 C, 1.98 V) and ``iptat``
       at 3 to 7 times, for about 1 us. A source is the tail of a front
       end's input pair.
     - serious
     - Fixed. Followers on the start-up node park ``nref``, ``nbias`` and
       ``ncas`` below their operating points, so the kick on ``pref`` stops
       near its value, and the PTAT core holds its loop open on wake with
       ``pptat`` buffered to a replica of its operating gate voltage. Every
       output peaks at most 1.45 times its current at tt, slow,
       slow_res_low and fast (``.ci/run`` on b11b6f4), and the sources 1.69
       times at ss, -20 C, 1.98 V (``wake`` at that crossing on b11b6f4).
     - Row ``wake_peak`` (``wake`` at tt, slow, slow_res_low and fast, at
       most 1.5); ``make crossings`` with ss, -20 C, 1.98 V.
   * - B2
     - ``iptat`` settled with one overshoot at the edge of its 2 % band, so
       the wake-up time jumped with the power-down history (3.3 to 4.2 us
       at slow), with 15 % left to the specification's 5 us.
     - serious
     - Partly fixed. ``iptat`` no longer rings at the band's edge: the PTAT
       loop closes from a held state near its operating point, and its swing
       past the settled value once in the band is 0.57 % at slow. But the
       goal of 3.5 us at slow is not reached (3.59 us, ``iptat`` last, on
       ``.ci/run`` on b11b6f4). That row stays on ``signoff/pending`` with
       four recorded attempts (design notes, "Wake-up without overshoot" and
       "A long power-down woke the PTAT core late"). The locked 5 us is met.
     - Rows ``wake_time``, ``wake_margin`` (3.5 us at slow) and
       ``wake_ringing`` (1 % at slow); the ``wake`` bench prints each
       output's time to 2 % and to 1 %.
   * - B6
     - The wake bench ran one history. An aborted wake and the first wake
       after a supply ramp with pd held high were not run, and the PTAT
       core's ``eb`` and the start-up's pull-up stack keep what power-down
       leaves them.
     - minor
     - Both histories run on one short deck at slow. Power-down now clamps
       ``eb``, the OTA's mirror node and its input pair's nodes as well, so
       the PTAT core starts every wake from one state. The start-up's
       pull-up stack still starts empty after a ramp, so that wake is the
       slowest: 3.77 us, against 3.53 us after the abort, with peaks of 1.45
       and 1.38 times (``.ci/run`` on b11b6f4).
     - Rows ``wake_after_ramp``, ``wake_after_abort`` (5 us) and
       ``wake_history_peak_ramp``, ``wake_history_peak_abort`` (1.5), on
       the ``wake_history`` bench at slow.
   * - B10
     - After 2 ms of power-down ``iptat`` woke up to 0.74 us later, and the
       model was 22 % off at tt.
     - serious
     - Fixed. The OTA's pair nodes are clamped in power-down, with a second
       tail while st is high.
     - ``model_wake_agreement_long``
   * - B8
     - If dvdd is lost while avdd stays, pd, tsel and ptrim fall, the
       generator wakes and ``iptat`` goes to code 0 (0.71 of the mid-code
       value).
     - minor
     - Stated in the datasheet ("Duty-cycled operation").
     - None needed.
   * - B3
     - The trimmed ``iptat``'s spread at 85 C from mismatch was 0.943 C
       sigma on CI's 30 samples and 0.99 C on 60 of another seed, against
       1 C. The error followed the trim code, so it was an offset-type
       voltage beside ΔVBE that the one-point trim turns into a slope error.
     - serious
     - Not fixed. ΔVBE raised to 100 and 113 mV (N = 48 and 80) read 0.750
       and 0.688 C on the 30 samples, but the larger core read 0.821 C on
       100 samples of another seed against 0.782 C for the present one, so
       most of the gain was the draw. The present core (N = 24) is kept, the
       locked 1 C row is met, and the project row ``ptat_spread_margin``
       (0.7 C) stays on ``signoff/pending`` with its best figure.
     - ``ptat_temperature_mismatch`` and ``ptat_spread_margin`` (30
       samples at tt); the runs with 100 samples of another seed and the
       code correlation in the design notes.
   * - B4
     - Every output's absolute current moved with the reference's mismatch,
       3.3 % sigma at tt and up to 5.8 % at slow, so the typical band held
       on about two chips in three and the start-up row's low end rested on
       a few sigma.
     - serious
     - The PMOS diode of the reference feeds every copy on ``pref`` and so
       reaches each output twice. The sizing rule ``mirror_spread`` sizes the
       reference's PMOS mirror and the three source-bank copies together for
       the spread (W 13.75 L 7, IC 1.78), within a gate budget on ``pref``
       set by the wake-up. The MOS capacitor on ``pref`` is gone, because the
       larger gates give the loop the same damping.
     - Rows ``output_spread_isnk0`` to ``output_spread_isrc1`` (30 samples
       at tt, slow and fast, at most 3 %); ``startup_from_ramp``.
   * - B5
     - At slow_res_low a DC sweep of temperature settled in a solution with
       ``iptat`` 9 % low, and the bench's liveness check would pass such a
       core.
     - serious until shown otherwise
     - No second state was found. A sweep's solution at 43 C, started as a
       200 us transient with a 10 mV supply step, stays on the fresh
       operating point, and a state pushed 7 % low by hand returns within
       10 us. The ``ptat`` bench keeps an operating point at each
       temperature.
     - Row ``ptat_single_state`` (``ptat_state`` bench at slow_res_low,
       within 0.5 % of a fresh operating point).
   * - B7
     - The trim code is written while the loop runs, and from 31 to 32 every
       bit flips and kicks ``pcas_t``. No bench stepped the code.
     - minor
     - None needed. ``iptat`` settles within 0.1 % about 1.3 us after the
       worse write at slow. A write kicks ``iptat`` for a few nanoseconds
       (about 14 fC), which a reading averaged over 100 us does not see.
     - Row ``trim_write_settle`` (``trim_write`` bench at tt, slow and fast,
       at most 10 us).
