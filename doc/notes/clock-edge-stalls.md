# Whole-circuit decks stop on clock edges

The whole-circuit decks stop with "Timestep too small" (step 1e-19 s, "trouble with node clk",
"inp" or "cause unrecorded") on clock edges. In the tone decks the stop is exactly at the start
of a rising clk edge, between 63 and 123 us, and in the gate-level decks 1.5 to 9 ns into an edge.
A run is deterministic, so the same deck, corner and seed stops at the same time again, but any
change of options, stop time or circuit moves the stop to another edge. The sleeping operating
point also failed at ss_cold and ff_hot, with every node NaN.

What was tried, each on a copy of a run folder that had stopped:
- Tolerances and solver: cshunt=1e-16 and 1e-15, a 0.1 us step limit, KLU, gmin=1e-10 and
  1e-15, trap, maxord=1, itl4=40 and 100, chgtol=1e-16 and 1e-13, vntol=1e-5 and 1e-4 with
  abstol=1e-10 and 1e-9, reltol=3e-4 and 1e-5. Some got one run past its stop, and every one
  stopped again on a later edge or in another run.
- Smooth clock: a clk source with no breakpoints (tanh of a sine) still stopped.
- Circuit: ideal resistors in place of every rppd still stopped, and so did the OTA with a MIM
  compensation capacitor in place of the PMOS one.
- Blocks alone, 1 ms of clock with the same source: clkgen with its rppd delay resistors stopped
  at 113 and 145 us, and ran through with the delay built from long-channel inverters. The
  sequencer's gate netlist alone stopped at 0.2 us of the supply ramp, and at 63 to 465 us with
  the supply on, under every option set above. Each group of its cells (the flops, the
  clock-gating cell, the gates) ran 1 ms on its own. The co-simulation view ran 1 ms.

What stays in the design and the decks:
- clkgen's delays are long-channel inverters into the MIM capacitors (7.6 to 9.0 ns over the
  corners, clkgen bench).
- The supply ramps up in 0.5 us with en low, which fixed the sleeping operating point; en rises
  two clock periods later, as the port table asks.
- rshunt=1e12, cshunt=1e-15, vntol=1e-5 and abstol=1e-10 for every deck, and a 0.1 us step
  limit in the whole-circuit decks. These made the stops rarer in the runs above, not absent.
- KLU in the whole-circuit decks, for speed only (about a fifth off a tone deck).
- The tone decks set xtrtol=7, because the sequencer's d_cosim made ngspice cut trtol to 1,
  which roughly doubled the time of a tone deck.

The cause is not found. It needs only the kit's sg13_lv devices through OSDI (PSP 103) and a
clocked netlist of some size, so the next step is a reduced case of kit cells for the kit's own
issue list. The rows whose deck stops stand in signoff/pending with the time of the stop.

Runs: signoff sim of each whole-circuit deck, and ngspice on copies of its run folder; the block
decks above at ss_cold and ff_hot.

The whole run of 2026-12-23 also lost the start-up deck at ss_cold, which stopped at 0.15 us in
the supply ramp under vntol=1e-5 and abstol=1e-10. Earlier runs of the same deck with the default
tolerances ran through at every corner.
