# OTA layout: long tracks on the class-AB chain broke the overload recovery

With the first extracted OTA the overload deck did not recover at tt: after twice full scale the
filter's THD stayed at -50.9 dB to the end of the run, the output common mode moved by 144 mV,
and INT2's differential output peaked at 0.95 V against an ideal 0.58 V. The schematic recovers
in 30.0 us. At ss_cold the deck ran through under the kit's PSP103 and also failed (THD
-57.0 dB), as did the limited build.

Every internal net then had its trunk in a bus beside the rows, so the rectifier, turn-around
and drive nodes of the class-AB chain carried 50 to 90 fF of wiring each. These nodes are meant
to follow the input within nanoseconds, and the drive node's delay is what the sink boost's
extra width cancels. With the added capacitance the boost pulses lag and outlast the error, and
the loop does not settle back under the full-scale tone.

The rectifier copies moved from the ends of the mirror rows to a short row of their own at the
axis, the fast NMOS and PMOS rows put the rectifier, turn-around and drive devices next to the
axis, and the internal nets of each pair got trunks among their devices. The six chain nodes
now carry 19 to 24 fF, and the overload deck recovers in 30.0 us at tt with an 11.4 mV common-mode
shift, as the schematic does.

Figures from `signoff sim signoff/cullalias.toml overload --corner tt` and benches/net_caps.py
on the working copy, 2026-12-23.
