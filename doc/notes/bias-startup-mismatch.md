# Bias: mismatched cores fell back to zero current at ss_cold

The bias core's NMOS cascodes take their gate from vcn, which xp_c sets with a copy of the core
current across the cascode resistor and the replica xn_c. The core's drain voltage therefore
falls with its current. With 51 kohm and cascodes of 1 by 0.13 um, xn_a and xn_b had 66 and
50 mV of drain voltage at ss_cold, 2 to 3 kT/q, and the mismatch of the three 0.13 um2 devices
decided whether a sample kept its running point. In a failing sample the kick started the core
within nanoseconds, the drain voltages and the current then slid down together over a few
microseconds, and nothing restarted the core before the next sleep.

The benches did not show it. bias_op and startup ran without mismatch, and both called the core
started on the first rise of its current or of vcn, which the kick gives every sample. bias_op
now holds the lowest OTA bias current of 40 samples at ss_cold to 2.9 uA (row
bias_current_low_mismatch), and both decks call the core started only at the last rise of the
current, if it is still above 0.5 uA at the end of the run. On the old core that row found 4 of
40 samples at 0.003 to 0.009 uA and one at 2.64 uA.

## Attempts

Each line is the schematic at ss_cold in a 12 us start-up deck outside signoff, with fixed seeds.

| Change | Samples that do not start | OTA bias current at ff_hot |
|---|---|---|
| none | 5 of 100 | 7.49 uA |
| cascode resistor 1.25 times as long | 2 of 300 | |
| 1.5 times | 1 of 1000 | 7.62 uA |
| 1.75 times | 0 of 1000 | 7.91 uA |
| 2 times | 0 of 1000 | 8.28 uA, over bias_current_high's 8.2 uA |
| replica 0.5 by 1 um | 100 of 100 | |
| 1.5 times, cascodes and replica 2 by 0.26 um | | 6.69 uA, and 2.70 uA at ss_cold |
| 1.5 times, cascodes and replica 4 by 0.13 um, sink cascodes as they were | | 6.88 uA, 9 % low at every corner |
| 1.5 times, cascodes, replica and sink cascodes in 4 by 0.13 um fingers | 0 of 1000 | 7.41 uA |

A longer resistor alone raises the current at ff_hot. There nbias is only 0.14 V, so the
diode-side cascode runs in triode and holds xn_a's drain near 0.12 V, while xn_b and the sinks
take the whole rise and gain current through their output conductance. A long replica has the
lower threshold of a long device, so vcn sits below what the short cascodes need and no sample
starts. Core cascodes of another length or density than the sink cascodes move vcn against
what the sink cascodes need, so the sinks lose drain voltage and current.

## Fix

The cascode resistor is two 75 um units in series (77 kohm at tt), and the core cascodes, the
replica and the sink cascodes are four times as wide at the same current density (the sink
cascodes as two 4 um fingers). xn_a and xn_b now have 113 and 97 mV at ss_cold, and the
cascodes' mismatch is half what it was. The bias currents moved by -2.7 % at tt, -0.7 % at
ss_cold and -1.0 % at ff_hot. In 1000 schematic samples at ss_cold every core starts; two hold
2.78 and 2.85 uA, which is the core pair's own mismatch with their drain voltages intact.

On the extraction, bias_op with 40 samples gives at least 3.08 uA at ss_cold, 4.32 uA at tt and
6.76 uA at ff_hot, and every sample starts within 9.3 ns. The same 40 samples in the short
deck start and hold at least 3.18 uA at ss with 1.32 V and -20 C, 4.59 uA at ss with 1.14 V and
85 C and 6.56 uA at ff with 1.14 V and 85 C.

Runs: `signoff sim signoff/bias.toml bias_op --corner ss_cold` on commits 58c69e1 and c3f9baa,
the same with `--samples 40` at tt and ff_hot on c3f9baa, and the short deck on the schematic and
on the extraction of c3f9baa, 2026-12-25.
