// Example chip-level testbench: the filter model between a microphone preamplifier and an ADC.
`timescale 1ns / 1ps

module example_bench;

  real  vdd = 1.2;
  real  vss = 0.0;
  real  mic_p, mic_n;
  real  filtered_p, filtered_n;
  logic clk = 1'b0;
  logic enable;
  logic filter_ready;
  real  code;
  int   conversions = 0;

  // CHIP CLOCK
  always #1000 clk = ~clk;

  // PREAMPLIFIER
  // 1 kHz at 0.6 Vpp differential around vdd/2.
  always #100 begin
    mic_p = vdd / 2.0 + 0.15 * $sin(6.283185307179586 * 1e3 * $realtime * 1e-9);
    mic_n = vdd - mic_p;
  end

  cullalias_model filter (
    .inp(mic_p), .inn(mic_n), .outp(filtered_p), .outn(filtered_n),
    .clk, .en(enable), .ready(filter_ready), .vdd, .vss
  );

  // ADC
  // The output is valid at the end of the output integrator's hold phase, where clk rises.
  always @(posedge clk)
    if (filter_ready) begin
      code = $floor((filtered_p - filtered_n) / 0.6 * 2048.0);
      conversions++;
    end

  // BURST
  initial begin
    enable = 1'b0;
    #5000 enable = 1'b1;
    wait (filter_ready);
    $display("ready %0.1f us after enable", $realtime / 1000.0 - 5.0);
    #2_000_000;
    $display("%0d conversions, last code %0.0f", conversions, code);
    enable = 1'b0;
    #10_000;
    $display("asleep: ready %b, outputs %0.3f V and %0.3f V", filter_ready, filtered_p, filtered_n);
    $finish;
  end

endmodule
