// Real-number model of the housekeeping bias generator, stepped at a fixed time step.
`timescale 1ns / 1ps

module housekeeping_bias_model #(
  // SUPPLY
  parameter real AVDD        = 1.8,        // V

  // STEADY STATE
  parameter real I_BRANCH    = 0.998e-6,   // A, each PMOS copy of pref
  parameter real I_FEED      = 0.998e-6,   // A, the source bank's feed into nbias
  parameter real I_SINK0     = 0.998e-6,   // A
  parameter real I_SINK1     = 0.998e-6,
  parameter real I_SINK2     = 0.998e-6,
  parameter real I_SINK3     = 0.998e-6,
  parameter real I_SOURCE0   = 0.998e-6,
  parameter real I_SOURCE1   = 0.998e-6,
  parameter real V_NREF      = 0.574,      // V
  parameter real V_PREF      = 0.653,
  parameter real V_NCAS      = 0.730,
  parameter real V_PCAS      = 0.511,
  parameter real V_NBIAS     = 0.597,

  // LINES
  // Capacitance of each line, cells and wiring, at 0, 50, 75, 90, 100 and
  // 120% of its way from the clamp's rail to its operating voltage.
  parameter real C_NREF_0 = 0.93e-12, C_NREF_50 = 0.95e-12, C_NREF_75 = 1.03e-12,
  parameter real C_NREF_90 = 1.13e-12, C_NREF_100 = 1.29e-12, C_NREF_120 = 1.6e-12,
  parameter real C_PREF_0 = 0.98e-12, C_PREF_50 = 0.55e-12, C_PREF_75 = 0.81e-12,
  parameter real C_PREF_90 = 1.25e-12, C_PREF_100 = 1.52e-12, C_PREF_120 = 1.9e-12,
  parameter real C_NBIAS_0 = 1.88e-12, C_NBIAS_50 = 2.11e-12, C_NBIAS_75 = 2.69e-12,
  parameter real C_NBIAS_90 = 3.51e-12, C_NBIAS_100 = 4.46e-12, C_NBIAS_120 = 6.0e-12,
  parameter real C_NCAS      = 0.16e-12,   // F, at the operating voltage
  parameter real C_PCAS      = 0.21e-12,
  parameter real SLOPE_NREF  = 20.6,       // 1/V, relative slope of M1 and its copies
  parameter real SLOPE_M2    = 7.6,        // 1/V, of M2 with its degeneration
  parameter real SLOPE_NBIAS = 17.4,       // 1/V, of the sinks
  parameter real SLOPE_PREF  = 12.7,       // 1/V, of every PMOS copy
  parameter real TAU_LOOP    = 0.237e-6,   // s, the reference loop near its operating point

  // START-UP
  parameter real C_START     = 28e-15,     // F, start-up node
  parameter real Q_STACK     = 128e-15,    // C, channels of the pull-up stack
  parameter real I_FILL      = 1.11e-6,    // A, the stack's top device while it fills
  parameter real I_PULLUP    = 0.272e-6,   // A, the whole stack, node at half V_KICK_ON
  parameter real V_KICK_ON   = 0.848,      // V, node voltage where the kick draws I_BRANCH
  parameter real I_KICK_PREF = 11.4e-6,    // A, node at avdd
  parameter real I_KICK_PCAS = 9.75e-6,
  parameter real I_KICK_PPTAT = 6.76e-6,

  // PTAT SOURCE
  // pptat's capacitance is read over its swing from avdd, as for the lines,
  // and the compensation network behind R_COMP comes on top. Its MOS
  // capacitor is read over the same swing, because it holds a third less in
  // depletion, which sets how far pptat rebounds after the kick.
  parameter real I_UNIT      = 8.91e-9,    // A, one unit source of the trim
  parameter real V_PPTAT     = 0.923,      // V
  parameter real SLOPE_PTAT  = 16.7,       // 1/V, relative slope of every unit source
  parameter real C_PPTAT_0 = 1.66e-12, C_PPTAT_50 = 1.25e-12, C_PPTAT_75 = 1.53e-12,
  parameter real C_PPTAT_90 = 2.09e-12, C_PPTAT_100 = 2.49e-12, C_PPTAT_120 = 3.57e-12,
  parameter real R_COMP      = 118e3,      // Ohm, in series with the capacitor on pptat
  parameter real C_COMP_0 = 3.1e-12, C_COMP_50 = 1.4e-12, C_COMP_75 = 1.3e-12,
  parameter real C_COMP_90 = 1.6e-12, C_COMP_100 = 2.2e-12, C_COMP_120 = 4.0e-12,
  parameter real G_OTA       = 9.52e-6,    // S, OTA output current per volt on pptat
  parameter real TAU_OTA     = 0.55e-6,    // s, the OTA's one pole
  parameter real I_SLEW_UP   = 0.686e-6,   // A, the OTA's output raising pptat
  parameter real I_SLEW_DOWN = 0.403e-6,
  parameter real I_CORE      = 0.998e-6,   // A, each branch of the core with ea low
  parameter real Q_EA        = 0.393e-12,  // C, into ea until st falls
  parameter real I_KICK_ST   = 3.43e-6,    // A, st's pull-down on pptat, st at avdd

  // SUPPLY CURRENT AND POWER-DOWN
  parameter real I_ACTIVE    = 7.22e-6,    // A, avdd awake outside the PTAT cells, sources included
  parameter real I_PTAT_SUPPLY = 4.18e-6,  // A, avdd of the PTAT core and trim, iptat excluded
  parameter real I_POWERDOWN = 0.187e-9,   // A, avdd with every line clamped
  parameter real I_CLAMPED   = -0.005e-9,  // A, a clamped sink read at atest
  parameter real I_PTAT_CLAMPED = 0.015e-9 // A, the clamped PTAT source read at atest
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

  // Threshold of the kick devices, from a square law through their two
  // measured points.
  localparam real KICK_RATIO = $sqrt(I_BRANCH / I_KICK_PREF);
  localparam real V_KICK_T = (V_KICK_ON - KICK_RATIO * AVDD) / (1.0 - KICK_RATIO);

  real stack, start_node, nref, pref, ncas, pcas, nbias;
  real kick, copy;
  real cap_nref, cap_pref, cap_nbias;
  real sink0, sink1, sink2, sink3, source0, source1;
  real pptat, compensation, ea_charge, ptat_start, ota_error, ota;
  real kick_ptat, cap_pptat, cap_comp, ptat_steady, ptat;
  logic awake = 1'b0;

  // Exponential law of a copy against its gate, limited to what the kick
  // can force through the diode that sets the gate.
  function automatic real device(input real steady, input real slope, input real shift);
    real ceiling;
    ceiling = steady + I_KICK_PREF;
    if (slope * shift > $ln(ceiling / steady)) return ceiling;
    return steady * $exp(slope * shift);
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

  // A line that slews at rate until its error decays faster with tau.
  function automatic real settle(input real value, input real target, input real rate, input real tau);
    real step_linear;
    step_linear = (target - value) * (1.0 - $exp(-STEP / tau));
    return value + clip(step_linear, -rate * STEP, rate * STEP);
  endfunction

  // CLAMPED STATE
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
    ea_charge = 0.0;
    ptat_start = 0.0;
    ota_error = 0.0;
    ota = 0.0;
    kick_ptat = 0.0;
  endtask

  initial clamp();

  // EQUATIONS
  always #(STEP_NS) begin
    awake = !(pd || tpd);
    if (!awake) begin
      clamp();
    end else begin
      // Start-up: the stack fills, then the node rises against a copy of M1.
      // The stack conducts like a resistor, read at half the turn-on voltage.
      if (stack < Q_STACK)
        stack = stack + I_FILL * STEP;
      else
        start_node = clip(start_node + (I_PULLUP * (AVDD - start_node) / (AVDD - 0.5 * V_KICK_ON)
                                        - device(I_BRANCH, SLOPE_NREF, nref - V_NREF)) * STEP / C_START, 0.0, AVDD);
      kick = (start_node > V_KICK_T) ? I_KICK_PREF * ((start_node - V_KICK_T) / (AVDD - V_KICK_T)) ** 2 : 0.0;

      cap_nref = swing_cap(nref / V_NREF, C_NREF_0, C_NREF_50, C_NREF_75, C_NREF_90, C_NREF_100, C_NREF_120);
      cap_pref = swing_cap((AVDD - pref) / (AVDD - V_PREF), C_PREF_0, C_PREF_50, C_PREF_75, C_PREF_90, C_PREF_100,
                           C_PREF_120);
      cap_nbias = swing_cap(nbias / V_NBIAS, C_NBIAS_0, C_NBIAS_50, C_NBIAS_75, C_NBIAS_90, C_NBIAS_100,
                            C_NBIAS_120);

      // Every PMOS copy carries what the diode on pref carries
      copy = device(I_BRANCH, SLOPE_PREF, V_PREF - pref);

      // pref: the diode against M2 and the kick
      pref = clip(pref + (copy - kick - device(I_BRANCH, SLOPE_M2, nref - V_NREF)) * STEP / cap_pref, 0.0, AVDD);

      // NMOS lines: each a diode charged by a PMOS copy
      nref = clip(nref + (copy - device(I_BRANCH, SLOPE_NREF, nref - V_NREF)) * STEP / cap_nref, 0.0, AVDD);
      nbias = clip(nbias + (I_FEED / I_BRANCH * copy - device(I_FEED, SLOPE_NBIAS, nbias - V_NBIAS)) * STEP / cap_nbias,
                   0.0, AVDD);

      // Cascode lines: pcas kicked with pref, ncas slewed by a copy
      if (kick > 0.0)
        pcas = clip(pcas - kick * I_KICK_PCAS / I_KICK_PREF * STEP / C_PCAS, 0.0, AVDD);
      else if (nref > 0.5 * V_NREF)
        pcas = settle(pcas, V_PCAS, I_KICK_PCAS / C_PCAS, TAU_LOOP);
      ncas = settle(ncas, V_NCAS, copy / C_NCAS, TAU_LOOP);

      // PTAT core: each branch charges ea, and st pulls pptat down until ea
      // holds Q_EA. st has the start-up cell's pull-up stack, so it is taken
      // as that cell's node with nref low.
      if (ea_charge < Q_EA)
        ea_charge = ea_charge + device(I_CORE, SLOPE_PTAT, V_PPTAT - pptat) * STEP;
      if (ea_charge >= Q_EA)
        ptat_start = 0.0;
      else if (stack >= Q_STACK)
        ptat_start = clip(ptat_start + I_PULLUP * (AVDD - ptat_start) / (AVDD - 0.5 * V_KICK_ON) * STEP / C_START,
                          0.0, AVDD);
      kick_ptat = kick * I_KICK_PPTAT / I_KICK_PREF
                + ((ptat_start > V_KICK_T) ? I_KICK_ST * ((ptat_start - V_KICK_T) / (AVDD - V_KICK_T)) ** 2 : 0.0);

      // OTA: silent until ea is up, then its output follows the error
      // through its one pole from rest.
      ota_error = V_PPTAT - pptat;
      if (ea_charge >= Q_EA)
        ota = ota + (clip(G_OTA * ota_error, -I_SLEW_DOWN, I_SLEW_UP) - ota) * (1.0 - $exp(-STEP / TAU_OTA));

      // pptat: the OTA and the kicks on its gates, with the compensation in series
      cap_pptat = swing_cap((AVDD - pptat) / (AVDD - V_PPTAT), C_PPTAT_0, C_PPTAT_50, C_PPTAT_75, C_PPTAT_90,
                            C_PPTAT_100, C_PPTAT_120);
      pptat = clip(pptat + (ota - kick_ptat + (compensation - pptat) / R_COMP) * STEP / cap_pptat, 0.0, AVDD);
      cap_comp = swing_cap((AVDD - compensation) / (AVDD - V_PPTAT), C_COMP_0, C_COMP_50, C_COMP_75, C_COMP_90,
                           C_COMP_100, C_COMP_120);
      compensation = compensation + (pptat - compensation) / R_COMP * STEP / cap_comp;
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
