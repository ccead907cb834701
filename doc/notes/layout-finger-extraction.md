# OTA layout: Magic's extraction has one device a finger

Magic extracts every finger of a multi-finger device as a device of its own: the OTA's 56
transistors became 413 PSP103 instances, 14 of them shorted dummies. CPU time in the
whole-circuit decks grows with the number of PSP103 instances, so three such OTAs in every tone
deck would not fit the 200 CPU-minute run.

make extract therefore merges the fingers of each device (scripts/merge_fingers.py): fingers of
one model, length and finger width on the same gate, bulk and pair of source and drain nets
become one instance with the widths, areas and perimeters summed and ng set to their count, and
shorted dummies are dropped. Each merged device takes the name of the schematic device with the
same nets and sizes, so the decks' probes (for example xcasc_p_p in ota_op) reach it. Every
extracted capacitor is kept. Both configurations name this netlist as the OTA's extraction, and
the pex check of signoff requires that it match the schematic and hold at least half of the
capacitance that Magic extracts.

The kit's model cards divide the outer gate fringe by ng, so a merged device carries the fringe
that the schematic's device does, where Magic's fingers carried it once a finger.

In the whole run of commit 69ac88d, with the extracted OTA, the 10 kHz tone deck took 483 to
508 s at tt and in its mismatch samples, where the schematic OTA took 593 to 623 s in the whole
run of commit 5bb9f45, and the whole run took 122 CPU-minutes against 148. Its gain error and
THD at tt were 0.0010 dB and -105.8 dB, against 0.0008 dB and -105.3 dB. The schematic's
devices take the kit's pre-layout gate overlap (pre_layout=1), the extracted ones a smaller one
(pre_layout=0) beside Magic's capacitors. Why the extracted netlist runs faster was not traced.

Figures from doc/bench-times.md and the README's results of the two runs.
