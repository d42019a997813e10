// Sequencer with its pins packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module test_sequencer_cosim (
  input  logic [1:0] inputs,   // {test_en, strobe}
  output logic [8:0] outputs   // {done, tpd, tsel[6:0]}
);

  test_sequencer sequencer (
    .strobe  (inputs[0]),
    .test_en (inputs[1]),
    .tsel    (outputs[6:0]),
    .tpd     (outputs[7]),
    .done    (outputs[8])
  );

endmodule
