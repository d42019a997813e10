`timescale 1ns / 1ps

module tb_sequencer;

  localparam real PERIOD_NS       = 100.0;   // tester strobe, 50 % duty
  localparam real RECOVERY_NS     = 20.0;    // test_en rise to strobe edge, as guaranteed by the tester
  localparam real LATE_NS         = 5.0;     // test_en rise just after a strobe edge, the removal bound
  localparam real MODEL_SETTLE_NS = 8000.0;  // model wake to settled currents, with margin
  localparam int  LAST_STEP       = 10;      // strobes up to done
  localparam int  PTAT_CODE       = 32;      // trim code on the model's ptrim

  // Strobes after done that take the model through its wake from the
  // power-down steps, so that done is also checked with the model settled.
  localparam int DONE_HOLD_STROBES = int'($ceil(MODEL_SETTLE_NS / PERIOD_NS));

  logic       strobe = 1'b0;
  logic       test_en;
  logic [6:0] tsel;
  logic       tpd;
  logic       done;
  logic       model_checked = 1'b0;
  logic [8:0] at_edge;

  real isnk0, isnk1, isnk2, isnk3;
  real isrc0, isrc1, iptat;
  real atest;
  real iavdd;

  int failures;
  int checks;

  // DEVICES UNDER TEST
  // Every device on these nets gets its own checker, and its counts are
  // added in finish(). A model of the whole IP goes in beside the RTL.
  test_sequencer rtl (
    .strobe  (strobe),
    .test_en (test_en),
    .tsel    (tsel),
    .tpd     (tpd),
    .done    (done)
  );

  sequencer_checker #(.NAME("rtl")) rtl_check (
    .strobe  (strobe),
    .test_en (test_en),
    .tsel    (tsel),
    .tpd     (tpd),
    .done    (done)
  );

  // The model runs at its typical parameters, with each output moved as a
  // mismatched sample would move it, so that a select steering the wrong
  // output to atest reads a different current. The two clamped readings
  // differ for the same reason.
  housekeeping_bias_model #(
    .I_SINK0        (0.992e-6),
    .I_SINK1        (1.004e-6),
    .I_SINK2        (0.998e-6),
    .I_SINK3        (1.009e-6),
    .I_SOURCE0      (0.987e-6),
    .I_SOURCE1      (1.012e-6),
    .I_UNIT         (1.021e-6 / (80 + PTAT_CODE)),
    .I_PTAT_CLAMPED (0.013e-9)
  ) model (
    .pd    (1'b0),
    .tpd   (tpd),
    .tsel0 (tsel[0]),
    .tsel1 (tsel[1]),
    .tsel2 (tsel[2]),
    .tsel3 (tsel[3]),
    .tsel4 (tsel[4]),
    .tsel5 (tsel[5]),
    .tsel6 (tsel[6]),
    .ptrim (6'(PTAT_CODE)),
    .isnk0 (isnk0),
    .isnk1 (isnk1),
    .isnk2 (isnk2),
    .isnk3 (isnk3),
    .isrc0 (isrc0),
    .isrc1 (isrc1),
    .iptat (iptat),
    .atest (atest),
    .iavdd (iavdd)
  );

  model_checker #(
    .NAME      ("model"),
    .SAMPLE_NS (PERIOD_NS / 4),
    .SETTLE_NS (MODEL_SETTLE_NS)
  ) model_check (
    .strobe  (strobe),
    .test_en (test_en),
    .armed   (model_checked),
    .tpd     (tpd),
    .done    (done),
    .isnk0   (isnk0),
    .isnk1   (isnk1),
    .isnk2   (isnk2),
    .isnk3   (isnk3),
    .isrc0   (isrc0),
    .isrc1   (isrc1),
    .iptat   (iptat),
    .atest   (atest),
    .nominal ('{model.I_SINK0, model.I_SINK1, model.I_SINK2, model.I_SINK3, model.I_SOURCE0, model.I_SOURCE1,
                model.I_UNIT * (80 + PTAT_CODE)}),
    .clamped (model.I_CLAMPED),
    .clamped_ptat (model.I_PTAT_CLAMPED)
  );

  // STIMULUS TASKS
  task automatic section(input string title);
    $display("%0t: %s", $realtime, title);
  endtask

  // One strobe period, starting at the rising edge.
  task automatic pulse();
    strobe = 1'b1;
    #(PERIOD_NS / 2);
    strobe = 1'b0;
    #(PERIOD_NS / 2);
  endtask

  // Raise test_en with the given lead before the next rising edge, starting
  // from the end of a period.
  task automatic enable(input real lead_ns);
    #(PERIOD_NS - lead_ns);
    test_en = 1'b1;
    #(lead_ns);
  endtask

  // Drop test_en in the low phase and leave one idle period.
  task automatic disable_low();
    #(PERIOD_NS / 4);
    test_en = 1'b0;
    #(PERIOD_NS * 3 / 4);
  endtask

  // One strobe period with test_en dropped while strobe is high.
  task automatic pulse_with_disable();
    strobe = 1'b1;
    #(PERIOD_NS / 4);
    test_en = 1'b0;
    #(PERIOD_NS / 4);
    strobe = 1'b0;
    #(PERIOD_NS / 2);
  endtask

  // {done, tpd, tsel} after a number of strobes, written out step by step
  // apart from the checker's reference.
  function automatic logic [8:0] sequence_outputs(input int step);
    case (step)
      0:       return 9'b00_0000000;  // idle
      1:       return 9'b00_0000001;  // isnk0
      2:       return 9'b00_0000010;  // isnk1
      3:       return 9'b00_0000100;  // isnk2
      4:       return 9'b00_0001000;  // isnk3
      5:       return 9'b00_0010000;  // isrc0
      6:       return 9'b00_0100000;  // isrc1
      7:       return 9'b00_1000000;  // iptat
      8:       return 9'b01_0000001;  // power-down, isnk0
      9:       return 9'b01_1000000;  // power-down, iptat
      default: return 9'b10_0000000;  // done
    endcase
  endfunction

  task automatic expect_outputs(input logic [8:0] want, input string what);
    checks++;
    if ({done, tpd, tsel} !== want) begin
      failures++;
      $display("FAIL t=%0t, %s: done=%b tpd=%b tsel=%b, expected %b",
               $realtime, what, done, tpd, tsel, want);
    end
  endtask

  task automatic finish();
    checks   += rtl_check.checks + model_check.checks;
    failures += rtl_check.failures + model_check.failures + model_check.missed();
    if (rtl_check.checks == 0) begin
      failures++;
      $display("FAIL: the rtl checker made no check");
    end
    if (model_check.checks == 0) begin
      failures++;
      $display("FAIL: the model checker made no check");
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 1, " ns", 12);
    // Drive the first clear as a nonblocking assignment, so the flops and
    // the reference counter, already waiting on their event controls, see
    // the X-to-0 edge at time zero.
    test_en <= 1'b0;
    #(MODEL_SETTLE_NS);

    // Only this section is checked against the model. The later ones pass
    // through the power-down steps every few strobes, and the model never
    // has time to settle between them.
    section("full sequence");
    model_checked = 1'b1;
    enable(PERIOD_NS / 2);
    expect_outputs(sequence_outputs(0), "idle");
    for (int step = 1; step <= LAST_STEP + 2; step++) begin
      pulse();
      expect_outputs(sequence_outputs(step), $sformatf("strobe %0d", step));
    end
    repeat (DONE_HOLD_STROBES)
      pulse();
    expect_outputs(sequence_outputs(LAST_STEP), "done held while the model wakes");
    disable_low();
    model_checked = 1'b0;
    expect_outputs(sequence_outputs(0), "cleared");

    section("test_en falls in every state, strobe low");
    for (int state = 0; state <= LAST_STEP; state++) begin
      enable(PERIOD_NS / 2);
      repeat (state)
        pulse();
      expect_outputs(sequence_outputs(state), $sformatf("state %0d before the fall", state));
      disable_low();
      expect_outputs(sequence_outputs(0), "cleared during strobe low");
      enable(PERIOD_NS / 2);
      pulse();
      expect_outputs(sequence_outputs(1), "isnk0 after the clear");
      disable_low();
    end

    // The last pass drops test_en during a strobe after done.
    section("test_en falls in every state, strobe high");
    for (int state = 1; state <= LAST_STEP + 1; state++) begin
      enable(PERIOD_NS / 2);
      repeat (state - 1)
        pulse();
      pulse_with_disable();
      expect_outputs(sequence_outputs(0), "cleared during strobe high");
      enable(PERIOD_NS / 2);
      pulse();
      expect_outputs(sequence_outputs(1), "isnk0 after the clear");
      disable_low();
    end

    section("strobes while test_en is low");
    repeat (5)
      pulse();
    expect_outputs(sequence_outputs(0), "reset strobes");
    enable(PERIOD_NS / 2);
    pulse();
    expect_outputs(sequence_outputs(1), "isnk0 after reset strobes");
    disable_low();

    section("test_en rises one recovery time before a strobe edge");
    enable(RECOVERY_NS);
    pulse();
    expect_outputs(sequence_outputs(1), "isnk0 on the first edge");
    pulse();
    expect_outputs(sequence_outputs(2), "isnk1 on the second edge");
    disable_low();

    // Breaks both recovery and removal, so the edge may count or not. The
    // sequencer must still hold a legal state and step on from it.
    section("test_en rises at a strobe edge");
    #(PERIOD_NS);
    strobe  = 1'b1;
    test_en = 1'b1;
    #(PERIOD_NS / 2);
    strobe = 1'b0;
    #(PERIOD_NS / 2);
    at_edge = {done, tpd, tsel};
    checks++;
    if (at_edge !== sequence_outputs(0) && at_edge !== sequence_outputs(1)) begin
      failures++;
      $display("FAIL t=%0t, edge with test_en: done=%b tpd=%b tsel=%b, expected idle or isnk0",
               $realtime, done, tpd, tsel);
    end
    pulse();
    expect_outputs(at_edge === sequence_outputs(0) ? sequence_outputs(1) : sequence_outputs(2),
                   "one step on from the edge with test_en");
    disable_low();

    section("test_en rises just after a strobe edge");
    strobe = 1'b1;
    #(LATE_NS);
    test_en = 1'b1;
    #(PERIOD_NS / 2 - LATE_NS);
    strobe = 1'b0;
    #(PERIOD_NS / 2);
    expect_outputs(sequence_outputs(0), "late edge not counted");
    pulse();
    expect_outputs(sequence_outputs(1), "isnk0 on the next edge");
    disable_low();

    finish();
  end

endmodule
