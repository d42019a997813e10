// One-hot sequencer that steps the bias test mux on each tester strobe.
`timescale 1ns / 1ps

module test_sequencer (
  input  logic       strobe,   // tester clock, rising edge
  input  logic       test_en,  // low clears, rises at least 20 ns before a strobe rising edge (recovery)
  output logic [6:0] tsel,     // bits 0 to 6: isnk0, isnk1, isnk2, isnk3, isrc0, isrc1, iptat
  output logic       tpd,
  output logic       done
);

  // STATE FLOPS
  logic       idle;            // preset while test_en is low
  logic [6:0] select;          // one flop per selected output
  logic       power_down;      // isnk0 clamped
  logic       ptat_down;       // iptat clamped
  logic       clamping;        // high through both power-down steps
  logic       finished;

  // The clear is released straight from test_en without a synchroniser, so
  // strobe 1 selects isnk0. The tester's recovery time above makes this safe.
  always_ff @(posedge strobe or negedge test_en) begin
    if (!test_en) begin
      idle       <= 1'b1;
      select     <= '0;
      power_down <= 1'b0;
      ptat_down  <= 1'b0;
      clamping   <= 1'b0;
      finished   <= 1'b0;
    end else begin
      idle       <= 1'b0;
      select     <= {select[5:0], idle};
      power_down <= select[6];
      ptat_down  <= power_down;
      clamping   <= select[6] | power_down;
      finished   <= finished | ptat_down;
    end
  end

  // OUTPUT GATING
  // Each power-down step keeps an output selected. select[0] and power_down
  // never change on the same strobe edge, nor do select[6] and ptat_down, so
  // their ORs cannot glitch. tpd has a flop of its own, because power_down
  // falls on the edge where ptat_down rises and their OR could glitch low.
  assign tsel = {select[6] | ptat_down, select[5:1], select[0] | power_down} & {7{test_en}};
  assign tpd  = clamping & test_en;
  assign done = finished & test_en;

endmodule
