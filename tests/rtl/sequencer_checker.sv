`timescale 1ns / 1ps

module sequencer_checker #(
  parameter string NAME      = "rtl",
  parameter real   SETTLE_NS = 1.0,    // strobe or test_en rise to a valid output
  parameter real   CLEAR_NS  = 0.001   // test_en fall to all outputs low
) (
  input logic       strobe,
  input logic       test_en,
  input logic [6:0] tsel,
  input logic       tpd,
  input logic       done
);

  localparam int unsigned OUTPUTS   = 7;
  localparam int unsigned LAST_STEP = 10;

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
  function automatic logic [8:0] expected(int unsigned count);
    if (count == 0)
      return 9'b00_0000000;
    else if (count <= OUTPUTS)
      return 9'b00_0000001 << (count - 1);
    else if (count == OUTPUTS + 1)
      return 9'b01_0000001;
    else if (count == OUTPUTS + 2)
      return 9'b01_1000000;
    else
      return 9'b10_0000000;
  endfunction

  task automatic compare(input string event_name);
    logic [8:0] want;
    logic [8:0] got;
    want = expected(steps);
    got  = {done, tpd, tsel};
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s t=%0t after %s (step %0d): done=%b tpd=%b tsel=%b, expected done=%b tpd=%b tsel=%b",
               NAME, $realtime, event_name, steps, got[8], got[7], got[6:0],
               want[8], want[7], want[6:0]);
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
