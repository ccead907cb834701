# Whole-circuit decks stopped on clock edges

After the integrating CMFB went in, the whole-circuit decks stopped with "Timestep too small"
on clock edges: tone10k at 63 to 113 us depending on the mismatch sample, stopband at 73 us,
wakeup 1.5 ns into a falling edge at 6 to 26 us, and the start-up deck at ff_hot. The sleeping
operating point also failed at ss_cold and ff_hot, with every node NaN.

We first took the OTA's MOS compensation capacitor for the cause, because one wakeup run passed
with a cap_cmim in its place. A second run with the cap_cmim stopped as well, so that was chance.
The capacitor stays a cap_cmim (5 pF, 57.8 um), since it does not leak. With 3 pF the common-mode
margin in INT3's hold phase was 53.9 degrees at ff_hot, 4 pF gave 59.0 and 5 pF gives 62.4.

Three changes made the decks run through, each tried on the tone10k deck of mismatch sample 1,
which stopped at 63 us:
- cshunt=1e-15 beside rshunt=1e12. With 1e-16 the run still stopped.
- A 0.1 us limit on the time step. This alone also got past 63 us.
- The supply ramps up in 0.5 us with en low, so the operating point is the trivial one at 0 V and
  the decks start from power-up, which the port table asks for anyway. en rises two clock
  periods after the ramp.

The sequencer's d_cosim made ngspice cut trtol to 1 for the whole circuit, which roughly doubled
the time of a tone deck. The tone decks set xtrtol=7, the usual value for analog circuits.

Runs: tone10k at tt, mismatch sample 1, to 66 us, in ngspice on a copy of the signoff run folder;
wakeup, startup and sleep at all three corners (signoff sim).
