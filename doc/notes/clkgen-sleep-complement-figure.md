# Clock generator: the sleep complement figure read as unitless

On the schematic the complements p1db and p2db sat exactly at VDD in sleep, and the clkgen bench
printed comp_sleep_drop_mv = 0. With the extracted clock generator they sit about 10 uV below
VDD at tt, and the bench prints 0.01. signoff then left the row sleep_complements of the whole
filter unmeasured, because a figure of 0.01 against a limit of 50 mV looks like a value without
its unit's prefix.

The figure is right, so the clkgen bench of signoff/cullalias.toml lists it in as_printed. The
row is met with 0.01 mV at tt at 45 and 55 % duty.

Runs: `signoff sim signoff/cullalias.toml clkgen --corner tt --at duty=0.45` and
`--at duty=0.55` on commit c551c5d (not measured) and on commit 5cfb657 (met).
