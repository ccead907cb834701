# Input buffers: sleep current and run time in the whole filter

The two input buffers draw current while the macro sleeps, because clk keeps running. At ff_hot
the inbuf bench gives 62.4 nA for both together (idd_sleep_na), almost all of it the clk
buffer's, and about 33 nA of that is the 50 fF of wire that it charges. The static current of
both is 5.3 nA (idd_static_na). The clock gate's own input stage draws less with the
buffer's 1 ns edges than with the chip's 3 ns ones. Alone at ff_hot, with GATE low, it drew
39.5 nA instead of 70.8 nA.

The sleep deck still fell, from 0.4449 uA to 0.4411 uA, and that is an error of the deck's
tolerances, not a saving. The deck runs ngspice's own tolerances with a 0.1 us step limit. We
reran copies of its ff_hot run folder with reltol 1e-4, abstol 1e-13 and a 2 ns step limit,
and got 0.4090 uA without the buffers and 0.4373 uA with them. That is 28 nA more, which is
what the two figures above add up to. The deck's figure was 36 nA high without the buffers
and 4 nA high with them, which is small next to the 1 uA limit.

The buffers add 12 PSP devices to every whole-circuit deck, and the decks need more Newton
iterations. We reran copies of the run folders, two at a time on an idle machine,
with and without the buffers:

| Run | Without | With |
|---|---|---|
| wakeup, tt, en_delay 0: CPU seconds | 83.0 | 96.0 |
| wakeup: iterations, accepted points | 25,165 and 4,645 | 28,504 and 4,798 |
| startup, ss_cold: CPU seconds | 91.3 | 141.1 |
| startup, ss_cold: transient alone | 71.2 | 73.7 |

The startup deck's operating point fails gmin and source stepping with or without the buffers
and is then found by ngspice's transient operating point. With the buffers the failed stepping
takes about 67 s instead of 20 s. The time it takes is erratic: with only the clk buffer it
took 17 s, and with only the en buffer 24 s. An output stage of single short devices in place
of the stacks took fewer iterations but more timepoints in the wakeup deck, with edges faster
than the sequencer needs, so the stacks were kept.

Runs: `signoff sim signoff/cullalias.toml sleep --corner ff_hot`, `wakeup --corner tt` and
`startup --corner ss_cold` on commit a86804f, the inbuf bench of `signoff run signoff/inbuf.toml`,
and the copies of those run folders named above.
