// Sequencer with its pins packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module test_sequencer_cosim (
  input  logic [1:0] inputs,   // {test_en, strobe}
  output logic [7:0] outputs   // {done, tpd, tsel[5:0]}
);

  test_sequencer sequencer (
    .strobe  (inputs[0]),
    .test_en (inputs[1]),
    .tsel    (outputs[5:0]),
    .tpd     (outputs[6]),
    .done    (outputs[7])
  );

endmodule
