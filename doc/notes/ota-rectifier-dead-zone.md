# OTA: the rectifiers' dead zone leaked at ff_hot

The first rectifier subtracted a PMOS reference from a copy of its own side and fed a PMOS diode.
At rest the reference could only pull the diode's node 0.15 V below vdd_on, and at ff_hot the
short-channel diode and the boost devices behind it conducted. The boosts drew 2.2 and 8.4 uA,
the output common mode fell to 0.48 V against 0.66 V, and the DC gain dropped to 37 dB.

Each rectifier now compares a fixed reference with a copy of the opposite side and feeds an NMOS
diode. At rest the copy is 1.75 times stronger and holds the diode below 80 mV even at ff_hot,
and a deep dead zone costs nothing in range, since the opposite side's current falls to zero on a
full step. The boost devices sit behind the cascodes, so their remaining leakage costs no output
resistance. The DC gain at ff_hot is now 63 dB.

Seen in scratch operating-point decks at ff_hot on the working copy before commit c13f342; gain
from the ota_op bench at ff_hot (signoff sim, 2026-12-23, commit 515c328).
