# OTA: a balanced push-pull boost lifted the common mode

Each boost chain sources through one PMOS diode and sinks through that diode's copy into a
further NMOS diode, so the sink starts and stops one node later than the source. With the two
boosts balanced statically (within 3 to 9 % with both outputs at vocm), the source's lead left a net
charge on the outputs in every step. The output common mode rose 120 to 140 mV in the 0.3 V
step, and the CMFB took several hundred nanoseconds to remove it, which kept the step at tt
from settling within the 1.6 us run.

The sink boosts now have wider fingers (4.6 um against 1.2 um for their diode), which gives them
about a third more current than the source boosts, and that excess cancels the lead. The largest
common-mode move is 27.6, 24.5 and 32.8 mV in the 0.3 V step and 21.9, 20.7 and 35.1 mV in the
0.6 V step at tt, ss_cold and ff_hot. In the scratch decks it was back within 4 mV of its
starting value 400 ns after the step. A copy of three times the
PMOS diode's current into the sink's diode, which speeds that node up, gave small moves with
nearly balanced boosts too, but it left less gain before the steps turned into relaxation.

Under a sustained overdrive with free outputs the stronger sink would pull the common mode down
until the boosts balance. That case was not simulated beyond the 0.6 V step.

The balanced variants ran in scratch transient decks built from the ota_ac run folder at tt,
ss_cold and ff_hot (2026-12-23, working copy after commit 8cd9296). The final moves are from the
ota_ac bench at the three corners (signoff sim, 2026-12-23, commit 3a0c0d6).
