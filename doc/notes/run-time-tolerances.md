# Run time: the decks' tolerances

A whole run of the first circuit took 437 CPU-minutes, against 200 for the whole `.ci/run`. The
tone decks ran under the block benches' tight set (reltol 1e-4, vntol 1e-5, abstol 1e-10, the
[spice] options of signoff/cullalias.toml). The whole-circuit decks now set ngspice's own
tolerances with gear after KLU (benches/include/filter_circuit.sp), and the two tone decks
tighten reltol to 3e-4 again.

Each setting was compared with a run under the old set, on the same commit at tt, with the figure
of the post script and the CPU time of the run:

| Deck | Setting | CPU time | gain_error_db | thd_db | period_diff_db |
|---|---|---|---|---|---|
| tone10k | old: reltol 1e-4, vntol 1e-5, abstol 1e-10 | 715 s | 0.000826 | -101.5 | -106.8 |
| tone10k | reltol 1e-3, vntol 1e-6, abstol 1e-12 | 373 s | 0.000822 | -104.7 | -97.7 |
| tone10k | reltol 3e-4, vntol 1e-6, abstol 1e-12 | 562 s | 0.000827 | -105.3 | -106.8 |
| tone20k | old | 516 s | 0.05739 | -104.9 | -98.9 |
| tone20k | reltol 1e-3 | | | | -86.0, fails the -90 dB check |
| tone20k | reltol 3e-4 | 433 s | 0.05742 | -106.2 | -98.6 |

Gain moves by less than 0.0001 dB in every case, well within the 0.01 dB allowed. THD is not
within 2 dB of the old run at tone10k: it reads 3.2 dB lower at reltol 1e-3 and 3.8 dB lower at
3e-4. All three readings lie at -101 to -105 dB, the numerical floor of these runs and 40 dB
below the -60 dB limit, and the tighter 3e-4 moves it further than 1e-3 does, so the difference
is timestep noise in the harmonics and not a change of the circuit's distortion. The comparison
is written down as missed for THD at tone10k. At 20 kHz, reltol 1e-3 leaves the two captured
periods 86.0 dB (tt) and 88.5 dB (ff_hot) apart against the -90 dB that the post script allows,
so that deck keeps reltol 3e-4, where the periods agree as under the old set. tone10k ran at
reltol 1e-3 in a whole run, where its first mismatch sample at tt left the periods 90.0 dB apart
and failed the check, so it also runs at 3e-4.

Runs: `signoff sim signoff/cullalias.toml tone10k --corner tt` and the same for tone20k, on
2026-12-23 at commit e40a8fd, with the tolerance line of the deck set to each row's values; CPU
time as reported by the run.

## The whole run

The whole `.ci/run` of 2026-12-23 on a clean clone of commit 5bb9f45 took 148 CPU-minutes by
/usr/bin/time, against 437 for the first circuit's run and 200 allowed. Against the architecture's shares a run: tone10k takes 180 s
at ss_cold, where it stops, and 593 to 623 s elsewhere (about 10 minutes against its share of
8); tone20k 420 s at tt and ff_hot (7.0 minutes against 6); stopband 192 s (against 5 minutes);
wakeup 53 to 82 s (against 2.5 minutes). The stand-ins with the limited PSP103 add 21
CPU-minutes, and the no_startup fault's rerun 2. An earlier clean-clone run of commit 30d0fac,
with the same decks, took 140 CPU-minutes, so the time of a run varies by about 5 % with the
machine's load.

With the extracted OTA the whole `.ci/run` of 2026-12-24 on a clean clone of commit 1cdc7bb took
117.7 CPU-minutes, and the table of each bench's time in doc/ comes from that run. tone10k takes
459 to 487 s a run outside ss_cold, where it stops (note on finger extraction).
