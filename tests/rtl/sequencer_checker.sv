`timescale 1ns / 1ps

module sequencer_checker #(
  parameter string NAME      = "rtl",
  parameter real   SETTLE_NS = 1.0,    // strobe or test_en rise to a valid output
  parameter real   CLEAR_NS  = 0.001   // test_en fall to all outputs low
) (
  input logic       strobe,
  input logic       test_en,
  input logic [5:0] tsel,
  input logic       tpd,
  input logic       done
);

  localparam int unsigned LAST_STEP = 8;

  int          checks;
  int          failures;
  int unsigned steps;                  // strobe edges seen with test_en high, saturating

  // REFERENCE COUNTER
  always @(posedge strobe or negedge test_en)
    if (test_en !== 1'b1)
      steps = 0;
    else if (steps < LAST_STEP)
      steps++;

  // Returns {done, tpd, tsel}.
  function automatic logic [7:0] expected(int unsigned count);
    if (count == 0)
      return 8'b0000_0000;
    else if (count <= 6)
      return 8'b0000_0001 << (count - 1);
    else if (count == 7)
      return 8'b0100_0001;
    else
      return 8'b1000_0000;
  endfunction

  task automatic compare(input string event_name);
    logic [7:0] want;
    logic [7:0] got;
    want = expected(steps);
    got  = {done, tpd, tsel};
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s t=%0t after %s (step %0d): done=%b tpd=%b tsel=%b, expected done=%b tpd=%b tsel=%b",
               NAME, $realtime, event_name, steps, got[7], got[6], got[5:0],
               want[7], want[6], want[5:0]);
    end
  endtask

  // CHECK POINTS
  always @(posedge strobe) begin
    #(SETTLE_NS);
    compare("strobe rise");
  end

  always @(negedge strobe) compare("strobe fall");

  always @(posedge test_en) begin
    #(SETTLE_NS);
    compare("test_en rise");
  end

  always @(negedge test_en) begin
    #(CLEAR_NS);
    compare("test_en fall");
  end

endmodule
