// Wake-up sequencer of the Cullalias filter.
`timescale 1ns / 1ps

module sequencer #(
  parameter int RELEASE = 3,  // count at which the reset is released
  parameter int READY = 5     // count at which ready rises
) (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic int_rst,
  output logic run,
  output logic ready
);

  logic       gated_clk;
  logic [1:0] sync;
  logic [2:0] count;
  logic       released;

  // CLOCK GATE
  // The kit's latch-based gate stops every flop in sleep, which keeps the clock pins from
  // drawing current while en is low.
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(en));

  assign bias_en = en;

  // ENABLE SYNCHRONISER
  always_ff @(posedge gated_clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  // SEQUENCE COUNTER
  // Codes above READY are unused and restart the sequence with the integrators in reset.
  always_ff @(posedge gated_clk or negedge en)
    if (!en)                     count <= '0;
    else if (!sync[1])           count <= '0;
    else if (count > 3'(READY))  count <= '0;
    else if (count != 3'(READY)) count <= count + 3'd1;

  // OUTPUTS
  // ready also waits for released, so a counter that starts at READY still runs the integrators
  // for a clock period before the output is called valid.
  always_ff @(posedge gated_clk or negedge en)
    if (!en) begin
      released <= 1'b0;
      ready    <= 1'b0;
    end else begin
      released <= sync[1] && count >= 3'(RELEASE) && count <= 3'(READY);
      ready    <= sync[1] && released && count == 3'(READY);
    end

  assign run = sync[1];
  assign int_rst = !released;

endmodule
