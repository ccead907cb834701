# OTA layout: Magic's extraction has one device a finger

Magic extracts every finger of a multi-finger device as a device of its own: the OTA's 56
transistors became 411 PSP103 instances, 12 of them shorted dummies. CPU time in the whole-circuit
decks grows with the number of PSP103 instances, so three such OTAs in every tone deck would not
fit the 200 CPU-minute run.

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

With the extracted OTA the 10 kHz tone deck ran in 488 to 498 s at tt (six runs), where the
schematic OTA took 613 s in the whole run of commit 5bb9f45. Gain error and THD agreed
(0.00088 dB, -105.3 dB).

Figures from `signoff sim signoff/cullalias.toml tone10k --corner tt`, 2026-12-23.
