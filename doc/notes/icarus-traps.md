# Icarus traps met with the sequencer and the model

- The kit's clock-gating cell drives its latch from delayed_CLK and delayed_GATE of a $setuphold.
  Without -gspecify Icarus leaves those nets undriven and the gated clock is x. We compile with
  -gspecify, where Icarus makes them copies of CLK and GATE.
- An asynchronous reset written as negedge en sees no edge when en is declared as 0. A power-up
  with en low is simulated with en going from x to 0 after time zero.
- $isunknown of a concatenation returned 1 in Icarus 13 whatever its bits. The reset test copies
  the outputs into a vector first.
- $fopen with a file name alone returns a multichannel descriptor, of which there are 31. The
  model's sweeps open one file a tone with mode "w".
