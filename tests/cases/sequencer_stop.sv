`timescale 1ns / 1ps

module sequencer_stop;
  initial begin
    #1 $fatal(1, "stopped before its figures");
  end
endmodule
