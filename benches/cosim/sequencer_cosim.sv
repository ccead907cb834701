// Co-simulation top of the sequencer for the long ngspice decks.
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic int_rst,
  output logic run,
  output logic ready
);

  logic en_core;

  // ngspice sets the inputs to 0 before any process waits on them, so the asynchronous reset
  // would never see en fall. The 1 ps delay makes en_core go from unknown to low, as en does
  // at power-up on silicon.
  assign #0.001 en_core = en;

  sequencer core (.clk, .en(en_core), .bias_en, .int_rst, .run, .ready);

endmodule
