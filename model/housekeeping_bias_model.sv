// Real-number model of the housekeeping bias generator, stepped at a fixed time step.
`timescale 1ns / 1ps

module housekeeping_bias_model #(
  // SUPPLY
  parameter real AVDD        = 1.8,      // V

  // STEADY STATE
  parameter real I_BRANCH    = 0.994e-6, // A, each PMOS copy of pref
  parameter real I_FEED      = 0.995e-6, // A, the source bank's feed into nbias
  parameter real I_SINK0     = 0.994e-6, // A
  parameter real I_SINK1     = 0.994e-6,
  parameter real I_SINK2     = 0.994e-6,
  parameter real I_SINK3     = 0.994e-6,
  parameter real I_SOURCE0   = 0.994e-6,
  parameter real I_SOURCE1   = 0.994e-6,
  parameter real V_NREF      = 0.5734,   // V
  parameter real V_PREF      = 0.6534,
  parameter real V_NCAS      = 0.7301,
  parameter real V_PCAS      = 0.5111,
  parameter real V_NBIAS     = 0.5966,

  // LINES
  // Capacitance of each line, cells and wiring, at 0, 50, 75, 90, 100 and
  // 120% of its way from the clamp's rail to its operating voltage.
  parameter real C_NREF_0 = 1.13e-12, C_NREF_50 = 1.11e-12, C_NREF_75 = 0.987e-12,
  parameter real C_NREF_90 = 1.67e-12, C_NREF_100 = 1.93e-12, C_NREF_120 = 2.13e-12,
  parameter real C_PREF_0 = 1.77e-12, C_PREF_50 = 0.97e-12, C_PREF_75 = 1.31e-12,
  parameter real C_PREF_90 = 1.95e-12, C_PREF_100 = 2.35e-12, C_PREF_120 = 2.74e-12,
  parameter real C_NBIAS_0 = 1.78e-12, C_NBIAS_50 = 2.12e-12, C_NBIAS_75 = 2.7e-12,
  parameter real C_NBIAS_90 = 3.53e-12, C_NBIAS_100 = 4.48e-12, C_NBIAS_120 = 4.98e-12,
  parameter real C_NCAS      = 0.168e-12, // F, at the operating voltage
  parameter real C_PCAS      = 0.205e-12,
  parameter real SLOPE_NREF  = 20.5,     // 1/V, relative slope of M1 and its copies
  parameter real SLOPE_M2    = 7.69,     // 1/V, of M2 with its degeneration
  parameter real I_M2_PARK   = 0.38e-6,  // A, M2 with nref parked
  parameter real SLOPE_NBIAS = 17.4,     // 1/V, of the sinks
  parameter real SLOPE_PREF  = 13.1,     // 1/V, of every PMOS copy
  parameter real TAU_LOOP    = 0.376e-6, // s, the reference loop near its operating point

  // START-UP
  // The node rises through the pull-up stack and settles where its copy of
  // M1 sinks the stack's current. Its followers then park nref, nbias and
  // ncas below their operating points, and MK1 pulls pref down.
  parameter real C_START     = 61.1e-15, // F, start-up node
  parameter real Q_STACK     = 93.7e-15, // C, channels of the pull-up stack
  parameter real I_FILL      = 1.12e-6,  // A, the stack's top device while it fills
  parameter real V_PARK      = 1.22,     // V, node's parked level
  parameter real I_STACK     = 0.253e-6, // A, the whole stack, node parked
  parameter real V_NREF_PARK = 0.5083,   // V, nref parked
  parameter real V_NCAS_PARK = 0.556,
  parameter real I_FOLLOW    = 30.3e-6,  // A, a follower, node parked, line at ground
  parameter real I_FOLLOW_PARK = 0.239e-6, // A, the nref follower, node and line parked
  parameter real I_KICK_PREF = 1.51e-6,  // A, MK1 on pref, node parked
  parameter real V_KICK_LOW  = 1.02,     // V, node voltage of a second point on MK1
  parameter real I_KICK_LOW  = 0.796e-6, // A, MK1 at V_KICK_LOW
  parameter real I_KICK_PCAS = 16.1e-6,  // A, MK2 on pcas, node parked

  // PTAT SOURCE
  // pptat's capacitance is read over its swing from avdd, as for the lines,
  // and the compensation network behind R_COMP comes on top. Its MOS
  // capacitor is read over the same swing, because it holds a third less in
  // depletion.
  parameter real I_UNIT      = 8.91e-9,  // A, one unit source of the trim
  parameter real V_PPTAT     = 0.9234,   // V
  parameter real SLOPE_PTAT  = 16.7,     // 1/V, relative slope of every unit source
  parameter real C_PPTAT_0 = 1.66e-12, C_PPTAT_50 = 1.25e-12, C_PPTAT_75 = 1.53e-12,
  parameter real C_PPTAT_90 = 2.04e-12, C_PPTAT_100 = 2.5e-12, C_PPTAT_120 = 3.57e-12,
  parameter real R_COMP      = 114e3,    // Ohm, in series with the capacitor on pptat
  parameter real C_COMP_0 = 2.49e-12, C_COMP_50 = 1.4e-12, C_COMP_75 = 1.44e-12,
  parameter real C_COMP_90 = 1.82e-12, C_COMP_100 = 2.33e-12, C_COMP_120 = 3.78e-12,
  // The OTA is its input pair, whose currents follow pptat's error through
  // one pole, and its PMOS mirror, whose gate xa lags them. The mirror
  // carries half the tail, a copy of M1, at V_XA. The pair's transfer is
  // read with pptat 5, 10, 20, 40 and 60 mV below its operating voltage (up)
  // and above it (down).
  parameter real I_OTA_UP_5 = 48.8e-9, I_OTA_UP_10 = 0.101e-6, I_OTA_UP_20 = 0.214e-6,
  parameter real I_OTA_UP_40 = 0.444e-6, I_OTA_UP_60 = 0.606e-6,
  parameter real I_OTA_DOWN_5 = 45.1e-9, I_OTA_DOWN_10 = 86.4e-9, I_OTA_DOWN_20 = 0.158e-6,
  parameter real I_OTA_DOWN_40 = 0.263e-6, I_OTA_DOWN_60 = 0.331e-6,
  parameter real TAU_INPUT   = 0.292e-6, // s, from pptat to the pair's currents
  parameter real V_XA        = 0.6749,   // V
  parameter real C_XA        = 1.34e-12, // F
  parameter real SLOPE_MIRROR = 9.33,    // 1/V, relative slope of the mirror against xa

  // WAKE HOLD
  // st has the same stack as the start-up node against another copy of M1
  // on nref (MSR, with MSN on ea fully on), so it is taken as that node. The
  // hold ends T_HOLD after st falls, with nref at its operating point.
  parameter real HOLD_RATIO  = 1.15,     // iptat on the replica over its operating value
  parameter real TAU_REPLICA = 34.8e-9,  // s, the replica's node near its held voltage
  parameter real G_BUFFER    = 700e-6,   // S, hold buffer on pptat
  parameter real I_BUFFER_UP = 4.19e-6,  // A, the buffer slewing pptat
  parameter real I_BUFFER_DOWN = 16.1e-6,
  parameter real T_HOLD      = 0.529e-6, // s

  // SUPPLY CURRENT AND POWER-DOWN
  parameter real I_ACTIVE    = 7.22e-6,  // A, avdd awake outside the PTAT cells, sources included
  parameter real I_PTAT_SUPPLY = 4.17e-6, // A, avdd of the PTAT core and trim, iptat excluded
  parameter real I_POWERDOWN = 0.213e-9, // A, avdd with every line clamped
  parameter real I_CLAMPED   = -4.54e-12, // A, a clamped sink read at atest
  parameter real I_PTAT_CLAMPED = 14.5e-12 // A, the clamped PTAT source read at atest
) (
  input  logic pd,
  input  logic tpd,
  input  logic tsel0, tsel1, tsel2, tsel3, tsel4, tsel5, tsel6,
  input  logic [5:0] ptrim = 6'd32,   // dvdd levels, the mid code when left open
  output real  isnk0, isnk1, isnk2, isnk3,
  output real  isrc0, isrc1,
  output real  iptat,
  output real  atest,
  output real  iavdd
);

  localparam real STEP = 2e-9;  // s, the equations' time step
  localparam real STEP_NS = STEP * 1e9;
  localparam int  TRIM_BASE = 80;  // unit sources of the trim outside the code

  // Thresholds of MK1 and of the followers, from a square law through
  // their two measured points.
  localparam real KICK_RATIO = $sqrt(I_KICK_LOW / I_KICK_PREF);
  localparam real V_KICK_T = (V_KICK_LOW - KICK_RATIO * V_PARK) / (1.0 - KICK_RATIO);
  localparam real FOLLOW_RATIO = $sqrt(I_FOLLOW_PARK / I_FOLLOW);
  localparam real V_FOLLOW_T = (V_PARK - V_NREF_PARK - FOLLOW_RATIO * V_PARK) / (1.0 - FOLLOW_RATIO);

  // M2's exponent bends down below the operating point, as its
  // degeneration lets go, so that it passes through its parked current.
  localparam real M2_BEND = clip(($ln(I_M2_PARK / I_BRANCH) - SLOPE_M2 * (V_NREF_PARK - V_NREF))
                                 / ((V_NREF_PARK - V_NREF) ** 2), -1e6, 0.0);

  localparam real V_REPLICA = V_PPTAT - $ln(HOLD_RATIO) / SLOPE_PTAT;
  real stack, start_node, nref, pref, ncas, pcas, nbias;
  real kick, copy, m1_copy;
  real cap_nref, cap_pref, cap_nbias;
  real sink0, sink1, sink2, sink3, source0, source1;
  real pptat, compensation, pair, xa, mirror, ota, replica, cap_hold;
  real cap_pptat, cap_comp, ptat_steady, ptat;
  real hold_left;
  logic awake = 1'b0, started, holding;

  // Exponential law of a copy against its gate, limited to what a diode
  // line can carry while the kick pulls it.
  function automatic real device(input real steady, input real slope, input real shift);
    real ceiling;
    ceiling = steady + I_KICK_PREF;
    if (slope * shift > $ln(ceiling / steady)) return ceiling;
    return steady * $exp(slope * shift);
  endfunction

  function automatic real m2(input real shift);
    if (shift < 0.0) return I_BRANCH * $exp(SLOPE_M2 * shift + M2_BEND * shift * shift);
    return device(I_BRANCH, SLOPE_M2, shift);
  endfunction

  // Pull-up stack, read as a resistor from its parked point
  function automatic real stack_current(input real level);
    return I_STACK * (AVDD - level) / (AVDD - V_PARK);
  endfunction

  // Square law through a device's parked point, zero below its threshold.
  function automatic real square(input real drive, input real threshold, input real parked_drive,
                                 input real parked);
    if (drive <= threshold) return 0.0;
    return parked * ((drive - threshold) / (parked_drive - threshold)) ** 2;
  endfunction

  // OTA output against pptat's error, piecewise linear through its swept
  // points and flat beyond them.
  function automatic real transfer(input real error);
    real x, i5, i10, i20, i40, i60;
    x = (error < 0.0) ? -error : error;
    if (error >= 0.0) begin
      i5 = I_OTA_UP_5; i10 = I_OTA_UP_10; i20 = I_OTA_UP_20; i40 = I_OTA_UP_40; i60 = I_OTA_UP_60;
    end else begin
      i5 = -I_OTA_DOWN_5; i10 = -I_OTA_DOWN_10; i20 = -I_OTA_DOWN_20; i40 = -I_OTA_DOWN_40; i60 = -I_OTA_DOWN_60;
    end
    if (x < 5e-3) return i5 * x / 5e-3;
    if (x < 10e-3) return i5 + (i10 - i5) * (x - 5e-3) / 5e-3;
    if (x < 20e-3) return i10 + (i20 - i10) * (x - 10e-3) / 10e-3;
    if (x < 40e-3) return i20 + (i40 - i20) * (x - 20e-3) / 20e-3;
    if (x < 60e-3) return i40 + (i60 - i40) * (x - 40e-3) / 20e-3;
    return i60;
  endfunction

  // Piecewise-linear capacitance over the fraction of a line's swing.
  function automatic real swing_cap(input real x, input real c0, input real c50, input real c75, input real c90,
                                    input real c100, input real c120);
    if (x <= 0.0) return c0;
    if (x < 0.5) return c0 + (c50 - c0) * x / 0.5;
    if (x < 0.75) return c50 + (c75 - c50) * (x - 0.5) / 0.25;
    if (x < 0.9) return c75 + (c90 - c75) * (x - 0.75) / 0.15;
    if (x < 1.0) return c90 + (c100 - c90) * (x - 0.9) / 0.1;
    if (x < 1.2) return c100 + (c120 - c100) * (x - 1.0) / 0.2;
    return c120;
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  // A line that slews at its rates until its error decays faster with tau.
  function automatic real settle(input real value, input real target, input real rate_up, input real rate_down,
                                 input real tau);
    real step_linear;
    step_linear = (target - value) * (1.0 - $exp(-STEP / tau));
    return value + clip(step_linear, -rate_down * STEP, rate_up * STEP);
  endfunction

  // CLAMPED STATE
  // Power-down holds xa low, so every wake starts the mirror from ground.
  // The replica's node is not clamped and keeps rising on its own units.
  task automatic clamp();
    stack = 0.0;
    start_node = 0.0;
    nref = 0.0;
    ncas = 0.0;
    nbias = 0.0;
    pref = AVDD;
    pcas = AVDD;
    kick = 0.0;
    copy = 0.0;
    pptat = AVDD;
    compensation = AVDD;
    pair = 0.0;
    xa = 0.0;
    started = 1'b0;
    holding = 1'b0;
    hold_left = T_HOLD;
  endtask

  initial begin
    clamp();
    replica = V_REPLICA;
  end

  // EQUATIONS
  always #(STEP_NS) begin
    awake = !(pd || tpd);
    if (!awake) begin
      clamp();
    end else begin
      m1_copy = device(I_BRANCH, SLOPE_NREF, nref - V_NREF);

      // Start-up node: the stack fills, then conducts like a resistor
      // against MSN, a copy of M1 on nref.
      if (stack < Q_STACK)
        stack = stack + I_FILL * STEP;
      else
        start_node = clip(start_node + (stack_current(start_node) - m1_copy) * STEP / C_START, 0.0, AVDD);
      kick = square(start_node, V_KICK_T, V_PARK, I_KICK_PREF);

      cap_nref = swing_cap(nref / V_NREF, C_NREF_0, C_NREF_50, C_NREF_75, C_NREF_90, C_NREF_100, C_NREF_120);
      cap_pref = swing_cap((AVDD - pref) / (AVDD - V_PREF), C_PREF_0, C_PREF_50, C_PREF_75, C_PREF_90, C_PREF_100,
                           C_PREF_120);
      cap_nbias = swing_cap(nbias / V_NBIAS, C_NBIAS_0, C_NBIAS_50, C_NBIAS_75, C_NBIAS_90, C_NBIAS_100,
                            C_NBIAS_120);

      // Every PMOS copy carries what the diode on pref carries
      copy = device(I_BRANCH, SLOPE_PREF, V_PREF - pref);

      // pref: the diode against M2 and MK1
      pref = clip(pref + (copy - kick - m2(nref - V_NREF)) * STEP / cap_pref, 0.0, AVDD);

      // NMOS lines: each a diode charged by a PMOS copy and a follower
      nref = clip(nref + (copy - m1_copy + square(start_node - nref, V_FOLLOW_T, V_PARK - V_NREF_PARK, I_FOLLOW_PARK))
                         * STEP / cap_nref, 0.0, AVDD);
      nbias = clip(nbias + (I_FEED / I_BRANCH * copy - device(I_FEED, SLOPE_NBIAS, nbias - V_NBIAS)
                            + square(start_node - nbias, V_FOLLOW_T, V_PARK - V_NREF_PARK, I_FOLLOW_PARK))
                           * STEP / cap_nbias, 0.0, AVDD);

      // Cascode lines: pcas pulled by MK2 while the node is high, ncas slewed
      // by a copy and held up by its follower
      if (start_node > V_KICK_T)
        pcas = clip(pcas - square(start_node, V_KICK_T, V_PARK, I_KICK_PCAS) * STEP / C_PCAS, 0.0, AVDD);
      else
        pcas = settle(pcas, V_PCAS, copy / C_PCAS, copy / C_PCAS, TAU_LOOP);
      ncas = settle(ncas, V_NCAS, copy / C_NCAS, copy / C_NCAS, TAU_LOOP);
      if (ncas < start_node - (V_PARK - V_NCAS_PARK)) ncas = start_node - (V_PARK - V_NCAS_PARK);

      // Hold timer: hd rises with st. Once st falls, the timer's node is
      // discharged by MTD, a copy of M1 on nref.
      if (start_node > 0.5 * AVDD) started = 1'b1;
      if (started && start_node < 0.5 * AVDD) hold_left = hold_left - STEP * m1_copy / I_BRANCH;
      holding = started && hold_left > 0.0;

      // OTA: the pair splits the tail, a copy of M1 on nref. The diode side
      // and the mirror set xa, and the output is the mirror against the
      // other side.
      mirror = 0.5 * I_BRANCH * $exp(clip(-SLOPE_MIRROR * (xa - V_XA), -30.0, 3.0));
      xa = clip(xa + (mirror - 0.5 * (m1_copy + pair)) * STEP / C_XA, 0.0, AVDD);
      ota = mirror - 0.5 * (m1_copy - pair);

      cap_pptat = swing_cap((AVDD - pptat) / (AVDD - V_PPTAT), C_PPTAT_0, C_PPTAT_50, C_PPTAT_75, C_PPTAT_90,
                            C_PPTAT_100, C_PPTAT_120);
      cap_comp = swing_cap((AVDD - compensation) / (AVDD - V_PPTAT), C_COMP_0, C_COMP_50, C_COMP_75, C_COMP_90,
                           C_COMP_100, C_COMP_120);
      // Replica: seven units as a diode, against MRN, a copy of M1 on nref,
      // while held. At the held voltage they carry HOLD_RATIO times their
      // share of the copy.
      replica = clip(replica + ($exp(clip(SLOPE_PTAT * (V_REPLICA - replica), -30.0, 1.0))
                                - (holding ? m1_copy / I_BRANCH : 0.0)) * STEP / (SLOPE_PTAT * TAU_REPLICA), 0.0, AVDD);

      if (holding) begin
        // Held: the buffer drives pptat and zc to the replica, and ea and eb
        // are shorted, so the OTA's pair is balanced.
        cap_hold = cap_pptat + cap_comp;
        pptat = settle(pptat, replica, I_BUFFER_UP / cap_hold, I_BUFFER_DOWN / cap_hold, cap_hold / G_BUFFER);
        compensation = pptat;
        pair = 0.0;
      end else if (started) begin
        // Released: the OTA drives pptat, with the compensation in series
        pair = pair + (transfer(V_PPTAT - pptat) - pair) * (1.0 - $exp(-STEP / TAU_INPUT));
        pptat = clip(pptat + (ota + (compensation - pptat) / R_COMP) * STEP / cap_pptat, 0.0, AVDD);
        compensation = compensation + (pptat - compensation) / R_COMP * STEP / cap_comp;
      end
    end
  end

  // OUTPUTS
  // Each sink follows nbias and each source follows pref.
  always @* begin
    sink0 = awake ? I_SINK0 / I_FEED * device(I_FEED, SLOPE_NBIAS, nbias - V_NBIAS) : 0.0;
    sink1 = awake ? I_SINK1 / I_FEED * device(I_FEED, SLOPE_NBIAS, nbias - V_NBIAS) : 0.0;
    sink2 = awake ? I_SINK2 / I_FEED * device(I_FEED, SLOPE_NBIAS, nbias - V_NBIAS) : 0.0;
    sink3 = awake ? I_SINK3 / I_FEED * device(I_FEED, SLOPE_NBIAS, nbias - V_NBIAS) : 0.0;
    source0 = awake ? I_SOURCE0 / I_BRANCH * copy : 0.0;
    source1 = awake ? I_SOURCE1 / I_BRANCH * copy : 0.0;
  end

  // PTAT SOURCE
  // The trim adds the code's units to its fixed ones, and every unit follows
  // pptat with the same law as the copies.
  always @* begin
    ptat_steady = I_UNIT * (TRIM_BASE + ptrim);
    ptat = awake ? device(ptat_steady, SLOPE_PTAT, V_PPTAT - pptat) : 0.0;
  end

  // TEST MUX
  // The selected output leaves its pin for atest. In power-down only the
  // leakage of a clamped sink or of the clamped PTAT source reaches atest.
  always @* begin
    isnk0 = tsel0 ? 0.0 : sink0;
    isnk1 = tsel1 ? 0.0 : sink1;
    isnk2 = tsel2 ? 0.0 : sink2;
    isnk3 = tsel3 ? 0.0 : sink3;
    isrc0 = tsel4 ? 0.0 : source0;
    isrc1 = tsel5 ? 0.0 : source1;
    iptat = tsel6 ? 0.0 : ptat;
    if (!awake)
      atest = ((tsel0 || tsel1 || tsel2 || tsel3) ? I_CLAMPED : 0.0) + (tsel6 ? I_PTAT_CLAMPED : 0.0);
    else
      atest = (tsel0 ? sink0 : 0.0) + (tsel1 ? sink1 : 0.0) + (tsel2 ? sink2 : 0.0) + (tsel3 ? sink3 : 0.0)
            + (tsel4 ? source0 : 0.0) + (tsel5 ? source1 : 0.0) + (tsel6 ? ptat : 0.0);
  end

  // SUPPLY CURRENT
  // Every other branch on avdd is a PMOS copy of pref, so the awake current
  // scales with the copies; the kick's current is the diode's. The PTAT
  // cells scale with their unit sources.
  always @* iavdd = awake ? I_ACTIVE / I_BRANCH * copy + (I_PTAT_SUPPLY / ptat_steady + 1.0) * ptat : I_POWERDOWN;

endmodule
