# Sequencer: ready together with the release from a forced count

The sequencer's testbench starts the counter from every code, as a power-up with en high could
(DR8). From count 5 (READY) with the release flop still low, the next clock edge set released and
ready together, so ready rose with no filter cycle after the release. ready was decoded from the
count alone. It now also needs released, so it rises at least one clock period after the release
from any state. The normal sequence is unchanged (release at count 3, ready two periods later,
14 to 16 us after en in the testbench), and the gate netlists were rebuilt. On the new netlist,
`signoff sim` of the startup and sleep decks at their corners (working tree of commit c71a01e)
gave 4.7 ns at ss_cold and 0.446 uA at ff_hot, as the run of 1cdc7bb did (4.7 ns, 0.44 uA).
