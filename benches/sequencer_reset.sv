`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD = 2000.0;  // clk, 500 kHz
  localparam real SETTLE = 0.001;   // samples are taken 1 ps after an edge

  // The two instances power up on one clock. en falls in the high half of clk in the first and in
  // the low half in the second, because the clock gate's latch holds its unknown state through a
  // high half.
  logic       clk = 1'b0;
  logic [1:0] en;        // x until each power-up drives it low
  wire  [1:0] bias_en, int_rst, run, ready;
  bit   [1:0] watched;   // en has been low once

  int unknowns = 0;
  int samples = 0;

  sequencer first  (.clk, .en(en[0]), .bias_en(bias_en[0]), .int_rst(int_rst[0]), .run(run[0]), .ready(ready[0]));
  sequencer second (.clk, .en(en[1]), .bias_en(bias_en[1]), .int_rst(int_rst[1]), .run(run[1]), .ready(ready[1]));

  // CLOCK
  initial forever begin
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
  end

  // SAMPLING
  // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so the outputs are copied
  // to a vector first.
  task automatic sample(input string when);
    logic [3:0] outputs;
    for (int i = 0; i < 2; i++)
      if (watched[i]) begin
        samples++;
        outputs = {bias_en[i], int_rst[i], run[i], ready[i]};
        if ($isunknown(outputs)) begin
          unknowns++;
          $display("UNKNOWN at %.3f us, power-up %0d, %s: bias_en %b int_rst %b run %b ready %b",
                   $realtime / 1000.0, i + 1, when, bias_en[i], int_rst[i], run[i], ready[i]);
        end
      end
  endtask

  always @(negedge en[0]) watched[0] = 1'b1;
  always @(negedge en[1]) watched[1] = 1'b1;

  always @(en) begin
    #(SETTLE);
    sample("after en changed");
  end

  always @(clk) begin
    #(SETTLE);
    sample("after a clk edge");
  end

  initial forever begin
    #(PERIOD / 8.0 + 7.0);
    sample("between edges");
  end

  // EN SEQUENCES
  // Each power-up holds en low for more than two periods, wakes up, sleeps after ready and after
  // a part of the sequence, and wakes up again.
  task automatic power_up(input int i, input real fall, input real rise);
    #(fall) en[i] = 1'b0;
    #(3.0 * PERIOD);
    #(rise) en[i] = 1'b1;
    #(10.0 * PERIOD) en[i] = 1'b0;
    #(2.0 * PERIOD + 333.0) en[i] = 1'b1;
    #(5.0 * PERIOD) en[i] = 1'b0;
    #(PERIOD + 20.0) en[i] = 1'b1;
    #(1.0) en[i] = 1'b0;
    #(1.0) en[i] = 1'b1;
    #(10.0 * PERIOD) en[i] = 1'b0;
    #(3.0 * PERIOD);
  endtask

  initial begin
    fork
      power_up(0, 1500.0, 700.0);
      power_up(1, 2700.0, 1200.0);
    join
    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
