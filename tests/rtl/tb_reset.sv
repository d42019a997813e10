`timescale 1ns / 1ps

module tb_reset;

  parameter bit  STROBE_LEVEL = 1'b0;
  parameter real HOLD_NS      = 5000.0;
  parameter real SAMPLE_NS    = 0.5;

  // Both inputs are given their level at time zero with no edge, so the
  // asynchronous clear never fires and the state flops stay X. The outputs
  // must still be low through the test_en gating alone.
  logic       strobe  = STROBE_LEVEL;
  logic       test_en = 1'b0;
  logic [6:0] tsel;
  logic       tpd;
  logic       done;

  int samples;
  int failures;
  int changes;

  test_sequencer dut (
    .strobe  (strobe),
    .test_en (test_en),
    .tsel    (tsel),
    .tpd     (tpd),
    .done    (done)
  );

  // OUTPUT EVENTS
  always @(tsel or tpd or done)
    if ($time > 0) begin
      changes++;
      if ({done, tpd, tsel} !== 9'b0) begin
        failures++;
        $display("FAIL t=%0t: outputs changed to done=%b tpd=%b tsel=%b",
                 $realtime, done, tpd, tsel);
      end
    end

  // SAMPLING
  initial begin
    $timeformat(-9, 1, " ns", 12);
    $display("reset test, strobe held at %b, test_en low for %0.0f ns",
             STROBE_LEVEL, HOLD_NS);
    #(SAMPLE_NS);
    while ($realtime <= HOLD_NS) begin
      samples++;
      if ({done, tpd, tsel} !== 9'b0) begin
        failures++;
        $display("FAIL t=%0t: done=%b tpd=%b tsel=%b", $realtime, done, tpd, tsel);
      end
      if (strobe !== STROBE_LEVEL || test_en !== 1'b0) begin
        failures++;
        $display("FAIL t=%0t: inputs moved (strobe=%b test_en=%b)", $realtime, strobe, test_en);
      end
      #(SAMPLE_NS);
    end

    if (samples < HOLD_NS / SAMPLE_NS) begin
      failures++;
      $display("FAIL: only %0d samples taken", samples);
    end

    $display("samples = %0d", samples);
    $display("output events = %0d", changes);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
