// One-hot sequencer that steps the bias test mux on each tester strobe.
`timescale 1ns / 1ps

module test_sequencer (
  input  logic       strobe,   // tester clock, rising edge
  input  logic       test_en,  // low clears, rises at least 20 ns before a strobe rising edge (recovery)
  output logic [5:0] tsel,     // bits 0 to 5: isnk0, isnk1, isnk2, isnk3, isrc0, isrc1
  output logic       tpd,
  output logic       done
);

  // STATE FLOPS
  logic       idle;            // preset while test_en is low
  logic [5:0] select;          // one flop per selected output
  logic       power_down;
  logic       finished;

  // The clear is released straight from test_en without a synchroniser, so
  // strobe 1 selects isnk0. The tester's recovery time above makes this safe.
  always_ff @(posedge strobe or negedge test_en) begin
    if (!test_en) begin
      idle       <= 1'b1;
      select     <= '0;
      power_down <= 1'b0;
      finished   <= 1'b0;
    end else begin
      idle       <= 1'b0;
      select     <= {select[4:0], idle};
      power_down <= select[5];
      finished   <= finished | power_down;
    end
  end

  // OUTPUT GATING
  // The power-down step keeps isnk0 selected. select[0] and power_down never
  // change on the same strobe edge, so their OR cannot glitch.
  assign tsel = {select[5:1], select[0] | power_down} & {6{test_en}};
  assign tpd  = power_down & test_en;
  assign done = finished & test_en;

endmodule
