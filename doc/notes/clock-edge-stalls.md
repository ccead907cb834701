# Whole-circuit decks stop on clock edges

The whole-circuit decks stopped with "Timestep too small" (step about 1e-19 s, "trouble with node
clk", "en" or "cause unrecorded") on clock edges: the tone decks at the start of a rising clk edge,
the gate-level decks 1.5 to 9 ns into an edge, and the first decks also in the supply ramp. A run
is deterministic, so the same deck, corner and seed stops at the same time again, but any change
of options, step limit or circuit moves the stop to another edge.

## Cause

The kit's PSP103 reads its terminal voltages with no Newton limiting. One large Newton step on a
weakly held node (a flop's stack node, a boost chain's gate) drives a device far out of range,
the solve diverges, and ngspice cuts the step and retries from the diverged iterate, so no step
size recovers. The note on the reduced case gives the seven-flop case that shows it and the
limited build of the kit's own Verilog-A that runs it through. No option set cures it: the first
circuit's runs tried cshunt, a step limit, KLU, gmin, trap, maxord, itl4, chgtol, vntol, abstol
and reltol, a smooth clock, ideal resistors and MIM compensation, and each stopped again on a
later edge or in another run.

## What the decks do now

- The supply is settled from the start with en low, as the port table allows, in every
  whole-circuit deck. The ramp left the flops' stack nodes floating, where most stops were.
- The sequencer is the XSPICE logic view (spice/sequencer_logic.spice, built by `make sequencer`
  from rtl/sequencer.sv) in the tone, overload and wakeup decks. Its digital events step back
  with ngspice, where the Icarus co-simulation reported a time reversal at ss_cold. The sleep and
  startup decks keep the gate netlist.
- clkgen's drivers are sized for their loads, with long-channel inverters ahead of them, so its
  edges are no faster than the switches need (note on the clkgen driver load).
- ngspice's own tolerances with gear (reltol 1e-3, vntol 1e-6, abstol 1e-12) in the stopband,
  overload, wakeup and sleep decks; the two tone decks tighten reltol to 3e-4 for their period
  check (note on run time and tolerances).
- The startup deck runs the block benches' tighter set (reltol 1e-4, vntol 1e-5, abstol 1e-10)
  with a 0.1 us step limit. On 2026-12-23, on copies of its run folders at tt, ss_cold and
  ff_hot, with and without the no_startup fault, five settings were run: that set ran all six
  cases; the looser set with a 0.1 us, 50 ns or 20 ns limit stopped in one or two of them, and
  reltol 3e-4 stopped in five. The deck takes about a minute a run under it (bench-time table in
  doc/), so the tighter set costs little.

## What still stops

Under the kit's model, with the schematic OTA (whole run of commit 5bb9f45), the tone10k, tone20k
and overload decks stopped at ss_cold, at 117, 79 and 69 us, each at the start of a rising clk
edge with "cause unrecorded". With the extracted OTA (whole run of commit 1cdc7bb) tone10k stops
at 123 us and tone20k at 69 us, again on rising clk edges, and the overload deck runs to its end.
The rows of the two tone decks (gain_10k, gain_20k and thd) stand in signoff/pending as 'tool:'
rows, and rows of our own at the same limits at ss_cold stand in for them: command benches that
run the same decks, models and cells through benches/limited_run.py with the limited PSP103
build (make psp103). Where a deck stops moves with small changes of the circuit, so a deck that
runs through now may stop again after one.
The tone20k deck at ss_cold was also run with the old tolerances (stop at 63 us), with gmin
raised (83 us), without the node shunts (79 us) and with trap (185 us), on copies of its run
folder at commit e40a8fd.

Runs: `signoff sim signoff/cullalias.toml BENCH` of each whole-circuit deck on 2026-12-23, the
startup settings on copies of its run folders, and the whole runs of commits 5bb9f45 and 1cdc7bb.
