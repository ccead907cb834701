# OTA benches: a fixed 5 uA hid the corner spread

The block benches fed each OTA an ideal 5 uA at every corner, while the bias block gives 3.6 uA
at ss_cold and 7.5 uA at ff_hot. Settling was therefore judged with too much current at ss_cold,
and noise and margins with too little at ff_hot. An operating point of the bias block and the OTA
together, the obvious fix, either failed at ss_cold or landed on the core's zero-current state
(2.6 nA), because the beta multiplier has two DC solutions and the OTA's own loops need gmin
stepping there.

Each bench now starts the bias cell in an 8 us transient with the OTA asleep, reads the current
into a replica of the OTA's reference diode and the divider's vocm and vicm, and then drives the
OTA from ideal sources at those values. The noise command does the same in a deck of its own.

Seen in scratch decks at ss_cold on the working copy before commit c13f342; bias currents from
the bias_op bench at tt, ss_cold and ff_hot (signoff sim, 2026-12-23).
