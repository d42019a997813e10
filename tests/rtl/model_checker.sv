`timescale 1ns / 1ps

module model_checker #(
  parameter string NAME             = "model",
  parameter real   SAMPLE_NS        = 25.0,    // strobe rise to the check
  parameter real   SETTLE_NS        = 5000.0,  // tpd fall to settled currents
  parameter real   TOLERANCE        = 1e-3,    // relative, a current against its record
  parameter real   RECORD_TOLERANCE = 0.01,    // relative, the record against the model's parameter
  parameter real   LEAKAGE_A        = 5e-9     // bound on a pin or atest that carries nothing
) (
  input logic strobe,
  input logic test_en,
  input logic armed,         // checks on, rising edge records the pins
  input logic tpd,
  input logic done,
  input real  isnk0, isnk1, isnk2, isnk3,
  input real  isrc0, isrc1,
  input real  iptat,
  input real  atest,
  input real  nominal [7],   // the model's output currents, in tsel order
  input real  clamped,       // the model's clamped sink at atest
  input real  clamped_ptat   // the model's clamped PTAT source at atest
);

  localparam int OUTPUTS         = 7;
  localparam int POWER_DOWN_STEP = 8;   // isnk0 selected
  localparam int PTAT_DOWN_STEP  = 9;   // iptat selected
  localparam int LAST_STEP       = 10;
  localparam int SETTLED_SLOT    = 11;  // coverage of done with the model settled again

  int          checks;
  int          failures;
  int unsigned steps;                  // strobe edges seen with test_en high, saturating
  real         record [OUTPUTS];
  bit          recorded;
  realtime     woke_at;                // last tpd fall
  bit          covered [1:SETTLED_SLOT];

  // REFERENCE COUNTER
  always @(posedge strobe or negedge test_en)
    if (test_en !== 1'b1)
      steps = 0;
    else if (steps < LAST_STEP)
      steps++;

  always @(negedge tpd) woke_at = $realtime;

  // PINS
  function automatic string label(int index);
    case (index)
      0: return "isnk0";
      1: return "isnk1";
      2: return "isnk2";
      3: return "isnk3";
      4: return "isrc0";
      5: return "isrc1";
      default: return "iptat";
    endcase
  endfunction

  function automatic real pin(int index);
    case (index)
      0: return isnk0;
      1: return isnk1;
      2: return isnk2;
      3: return isnk3;
      4: return isrc0;
      5: return isrc1;
      default: return iptat;
    endcase
  endfunction

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // COMPARISONS
  // Written as a pass condition, so that a NaN fails.
  task automatic expect_near(input string what, input real got, input real want, input real tolerance);
    checks++;
    if (!(magnitude(got - want) <= tolerance * magnitude(want))) begin
      failures++;
      $display("FAIL %s t=%0t step %0d: %s = %e A, expected %e A within %0.2f %%",
               NAME, $realtime, steps, what, got, want, 100.0 * tolerance);
    end
  endtask

  task automatic expect_empty(input string what, input real got);
    checks++;
    if (!(magnitude(got) <= LEAKAGE_A)) begin
      failures++;
      $display("FAIL %s t=%0t step %0d: %s = %e A, expected at most %e A",
               NAME, $realtime, steps, what, got, LEAKAGE_A);
    end
  endtask

  // RECORD
  // The bench arms the checker with test_en low, so nothing is selected and
  // every output is on its own pin.
  always @(posedge armed) begin
    checks++;
    if (test_en !== 1'b0 || tpd !== 1'b0) begin
      failures++;
      $display("FAIL %s t=%0t: armed with test_en=%b tpd=%b, the record needs both low",
               NAME, $realtime, test_en, tpd);
    end
    for (int index = 0; index < OUTPUTS; index++) begin
      record[index] = pin(index);
      expect_near({label(index), " at the record"}, record[index], nominal[index], RECORD_TOLERANCE);
    end
    expect_empty("atest at the record", atest);
    recorded = 1'b1;
  end

  // CHECK POINTS
  task automatic check_step();
    checks++;
    if (done !== (steps >= LAST_STEP)) begin
      failures++;
      $display("FAIL %s t=%0t step %0d: done=%b", NAME, $realtime, steps, done);
    end

    checks++;
    if (!recorded) begin
      failures++;
      $display("FAIL %s t=%0t step %0d: no record of the pin currents", NAME, $realtime, steps);
      return;
    end

    if (steps >= 1 && steps <= OUTPUTS) begin
      expect_near("atest", atest, record[steps - 1], TOLERANCE);
      for (int index = 0; index < OUTPUTS; index++)
        if (index == steps - 1)
          expect_empty(label(index), pin(index));
        else
          expect_near(label(index), pin(index), record[index], TOLERANCE);
    end else if (steps == POWER_DOWN_STEP || steps == PTAT_DOWN_STEP) begin
      checks++;
      if (steps == POWER_DOWN_STEP && atest != clamped) begin
        failures++;
        $display("FAIL %s t=%0t step %0d: atest = %e A, expected the clamped sink %e A",
                 NAME, $realtime, steps, atest, clamped);
      end else if (steps == PTAT_DOWN_STEP && atest != clamped_ptat) begin
        failures++;
        $display("FAIL %s t=%0t step %0d: atest = %e A, expected the clamped PTAT source %e A",
                 NAME, $realtime, steps, atest, clamped_ptat);
      end
      expect_empty("atest", atest);
      for (int index = 0; index < OUTPUTS; index++)
        expect_empty(label(index), pin(index));
    end else begin
      // Nothing is selected and tpd is low, so the model is waking from the
      // power-down steps. Its pins overshoot on the way, so they are held to
      // the record only once it has had SETTLE_NS.
      expect_empty("atest", atest);
      if ($realtime - woke_at >= SETTLE_NS) begin
        for (int index = 0; index < OUTPUTS; index++)
          expect_near(label(index), pin(index), record[index], TOLERANCE);
        covered[SETTLED_SLOT] = 1'b1;
      end
    end

    if (steps >= 1)
      covered[steps] = 1'b1;
  endtask

  always @(posedge strobe) begin
    #(SAMPLE_NS);
    if (armed === 1'b1 && test_en === 1'b1)
      check_step();
  end

  // COVERAGE
  // Reports every step that was never checked and returns their number.
  function automatic int missed();
    int count;
    count = 0;
    for (int slot = 1; slot <= SETTLED_SLOT; slot++)
      if (!covered[slot]) begin
        count++;
        if (slot == SETTLED_SLOT)
          $display("FAIL %s: done was never checked with the model settled", NAME);
        else
          $display("FAIL %s: step %0d was never checked", NAME, slot);
      end
    return count;
  endfunction

endmodule
