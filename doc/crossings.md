# Crossing corners

The sign-off corners move process, supply, temperature and passives together: ss_cold is slow,
cold, at 1.14 V with wcs resistors and capacitors, and ff_hot is fast, hot, at 1.32 V with bcs
passives. The ranges of the specification also allow the crossings below, so each block's
shortest bench is run once at each of them before the corners count as closed. They are not
part of CI.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.14 V | -20 C | typical |
| ff_hot_low | ff | 1.14 V | 85 C | bcs |
| ss_hot_low | ss | 1.14 V | 85 C | wcs |
| ss_cold_bcs | ss | 1.14 V | -20 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

ff_hot_low is ff_hot with only the supply lowered, so its passives stay bcs, and ss_hot_low is
slow transistors at the low supply and the hot end, with wcs passives as at ss_cold. The last
two put the passives against the transistors.

The configuration is crossings/crossings.toml. It includes signoff/cullalias.toml and adds the
five corners, so every bench, option and row is that of CI. `make crossings` runs ota_op,
ota_ac, stability, bias_op, clkgen, tgate and nswitch once at each crossing with `signoff sim`, one
simulation at a time, and keeps the logs and figures in build/crossings. The whole-circuit decks
are not run at the crossings.

## Run

The results below come from `make crossings` on 2026-12-25 at commit 81838e4, on the extracted
blocks, without mismatch. The 35 bench runs, with ota_op also running each crossing at 1.14 V for
the row ota_saturation_low_supply, took 474 CPU-seconds. Every run went to its end. Two rows of
our own are missed at a crossing, ota_saturation at two and adc_connect at one (listed under Open
and in signoff/pending), besides ota_peak_current, which is missed at tt too.

A row of the specification or one of our own is judged by signoff. The other figures are held to
the block targets in the Filter and Budgets sections of the Cullalias architecture, or to the
limit of the row named beside them where that row sits on a whole-circuit deck. A target that is
set at one corner only (a current budget at tt, a bandwidth at ss_cold) is applied here at every
crossing.

### OTA

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|---|
| ota_op sat_margin_mv (row ota_saturation) | at least 0 mV | 5.1 | 2.5 | -6.7 | -2.3 | 19.4 | missed at ss_hot_low and ss_cold_bcs |
| ota_op gain_min_db (row ota_dc_gain) | at least 54 dB | 66.6 | 58.1 | 62.2 | 66.1 | 59.5 | met |
| ota_op cm_offset_mv (row ota_cm_offset) | at most 5 mV | 1.18 | 0.68 | 0.40 | 1.18 | 0.65 | met |
| ota_op ipeak_ratio | at least 10 | 12.5 | 13.2 | 11.8 | 12.0 | 13.0 | met |
| ota_op ipeak_min_ratio (row ota_peak_current) | at least 10 | 9.4 | 11.0 | 9.4 | 9.1 | 10.0 | missed at the slow crossings |
| ota_ac gain_db | at least 54 dB | 67.2 | 59.3 | 63.9 | 67.3 | 59.8 | met |
| ota_ac ugf_mhz | at least 5 MHz | 7.51 | 9.50 | 6.04 | 9.08 | 7.12 | met |
| ota_ac settle_ns (row ota_settling) | at most 800 ns | 536 | 258 | 538 | 423 | 433 | met |
| ota_ac settle_large_ns | none | 760 | 265 | 389 | 666 | 318 | |
| ota_ac kick_error_uv (row ota_adc_kick) | at most 30 uV | 0.40 | 0.29 | 0.96 | 2.78 | 8.30 | met |
| ota_ac iq_ua | at most 50 uA | 35.7 | 66.0 | 46.1 | 39.9 | 56.3 | above at ff_hot_low and ff_hot_wcs |
| stability dm_pm_deg (row pm_dm) | at least 55 deg | 76.5 | 72.8 | 77.0 | 74.6 | 75.3 | met |
| stability cm_pm_deg (row pm_cm) | at least 55 deg | 57.2 | 58.0 | 59.9 | 55.3 | 60.6 | met |

- The common-mode margins come from the stability bench with the bias block's own vocm and vicm
  (note on the common-mode margin). The lowest is at ss_cold_bcs, 0.3 deg above the limit.
- The saturation margin is missed at ss_hot_low (-6.7 mV) and ss_cold_bcs (-2.3 mV). The cell of
  commit 4174372 gave -2.5 mV at ss_cold_bcs (`signoff sim crossings/crossings.toml ota_op
  --corner ss_cold_bcs` on a clone of that commit, same day), so it is not new with the bias of
  today. ff_hot_low holds the row ota_saturation_low_supply, which CI judges as ff_hot at 1.14 V.
- The quiescent current follows the bias current, which is 1.2 to 1.4 times that of tt at the
  fast crossings, so the cell draws more than its tt budget of 50 uA there, as it does at the CI
  corner ff_hot.

### Bias

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|---|
| start_us | at most 10 us (row startup) | 0.0090 | 0.0052 | 0.0090 | 0.0090 | 0.0039 | met |
| current_settle_us (row bias_settling) | at most 5 us | 0.14 | 0.18 | 0.16 | 0.13 | 0.23 | met |
| settle_us (currents and taps) | at most 5 us | 5.42 | 4.90 | 6.07 | 4.85 | 6.22 | above at three crossings |
| ibias_ua (rows bias_current_low and high) | 2.9 to 8.2 uA | 3.98 | 7.20 | 5.09 | 4.44 | 6.10 | met |
| vocm_v | vdd/2 | 0.5702 | 0.5688 | 0.5691 | 0.5695 | 0.6612 | met |
| vicm_v | 0.25 to 0.30 V | 0.2566 | 0.2559 | 0.2561 | 0.2563 | 0.2975 | met |
| irun_ua | at most 20 uA | 13.5 | 18.1 | 14.2 | 14.9 | 16.1 | met |
| ioff_na | none (diode loads on vdd) | 0.04 | 58.5 | 1.81 | 0.04 | 65.0 | |
| vicm_err_mv | at most 1 mV (row vicm_at_release) | 0.04 | 0.62 | 0.39 | 0.13 | 0.01 | met |

settle_us waits for vocm and vicm to come within 1 mV of their level before the release, which
the 10 pF on each of them slows. The integrators are released 12 us after en, and
vicm_err_mv, the error of vicm at the release, holds at every crossing. vicm at ff_hot_wcs
(0.2975 V) is 2.5 mV inside the top of its range. The bias_op deck's sleep current flows through
its PMOS diode loads straight from vdd, which the OTAs' headers cut in the filter.

### Clock generator

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|---|
| nonoverlap_ns | above 0 | 17.3 | 18.9 | 25.8 | 16.5 | 17.8 | met |
| gap_ns | above 0 | 3.88 | 3.76 | 4.88 | 3.88 | 3.16 | met |
| delay_ns | none | 13.5 | 15.2 | 20.9 | 12.6 | 14.7 | |
| p2d_rise_ns (row adc_connect) | at most 55 ns | 46.0 | 44.7 | 63.0 | 43.7 | 41.8 | missed at ss_hot_low |
| p2d_hold_ns (row adc_window) | at least 8 ns | 17.4 | 18.8 | 25.6 | 16.6 | 17.7 | met |
| comp_sleep_drop_mv (row sleep_complements) | at most 50 mV | 0.01 | 0 | 0.01 | 0.01 | 0 | met |
| irun_ua | at most 15 uA | 0.96 | 1.19 | 1.02 | 0.94 | 1.55 | met |
| ioff_na | at most 50 nA | 1.45 | 12.0 | 2.48 | 1.46 | 12.9 | met |

At ss_hot_low p2d rises 63.0 ns after clk falls, later than the 60 ns at which the benches' ADC
connects, so an ADC with that timing would take charge off the output integrator while it still
integrates.

### Switches

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|---|
| tgate ron_max_ohm (row tgate_ron) | at most 5000 ohm | 3318 | 1518 | 2698 | 3318 | 1014 | met |
| nswitch ron_max_ohm | none | 3346 | 1287 | 2493 | 3346 | 780 | |

The switch benches have no resistor or capacitor, so ss_cold_typ and ss_cold_bcs give the
figures of ss_cold.

## Open

- ota_saturation at ss_hot_low (-6.7 mV) and ss_cold_bcs (-2.3 mV), and adc_connect at ss_hot_low
  (63.0 ns against 55 ns), stand in signoff/pending. They have not been mended.
- The whole-circuit decks (tone, wake-up, overload) have not been run at any crossing.
- No mismatch was run at the crossings.
- The OTA's quiescent current at the fast crossings lies above the 50 uA budget of tt, as it does
  at ff_hot.
