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
| ss_cold_bcs | ss | 1.14 V | -20 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

ff_hot_low is ff_hot with only the supply lowered, so its passives stay bcs. The last two put
the passives against the transistors.

The configuration is crossings/crossings.toml. It includes signoff/cullalias.toml and adds the
four corners, so every bench, option and row is that of CI. `make crossings` runs ota_op,
ota_ac, stability, bias_op, clkgen, tgate and nswitch once at each crossing with `signoff sim`, one
simulation at a time, and keeps the logs and figures in build/crossings. The whole-circuit decks
are not run at the crossings.

## Run

The results below come from `make crossings` on 2026-12-23 at commit 5589998 (schematic, no
mismatch). The 24 bench runs, with ota_op also running each crossing at 1.14 V for the row
ota_saturation_low_supply, took 306 CPU-seconds. Every run went to its end, and every row held.

A row of the specification or one of our own is judged by signoff. The other figures are held to
the block targets in the Filter and Budgets sections of the Cullalias architecture, or to the
limit of the row named beside them where that row sits on a whole-circuit deck. A target that is
set at one corner only (a current budget at tt, a bandwidth at ss_cold) is applied here at every
crossing. The sleep currents of the three OTAs and the bias share one budget of 200 nA.

### OTA

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|
| ota_op sat_margin_mv (row ota_saturation) | at least 0 mV | 24.5 | 16.7 | 17.2 | 20.4 | met |
| ota_op gain_min_db (row ota_dc_gain) | at least 54 dB | 67.1 | 58.7 | 67.1 | 59.6 | met |
| ota_op cm_offset_mv (row ota_cm_offset) | at most 5 mV | 0.90 | 0.69 | 0.92 | 0.66 | met |
| ota_op ipeak_ratio | at least 10 | 12.5 | 13.2 | 12.0 | 13.0 | met |
| ota_op ipeak_min_ratio | none (sourcing output) | 9.4 | 11.0 | 9.1 | 10.0 | |
| ota_ac gain_db | at least 54 dB | 67.2 | 59.3 | 67.3 | 59.8 | met |
| ota_ac ugf_mhz | at least 5 MHz | 7.66 | 9.78 | 9.30 | 7.27 | met |
| ota_ac settle_ns (row ota_settling) | at most 800 ns | 517 | 335 | 558 | 457 | met |
| ota_ac settle_large_ns | none | 417 | 366 | 486 | 335 | |
| ota_ac kick_error_uv (row ota_adc_kick) | at most 30 uV | 1.21 | 2.78 | 0.05 | 9.45 | met |
| ota_ac iq_ua | at most 50 uA | 35.9 | 66.3 | 40.0 | 56.7 | above at ff_hot_low and ff_hot_wcs |
| ota_ac ioff_na | shared, see below | 0.013 | 28.1 | 0.013 | 29.8 | met |
| stability dm_pm_deg (row pm_dm) | at least 55 deg | 77.6 | 74.2 | 75.7 | 76.9 | met |
| stability cm_pm_deg (row pm_cm) | at least 55 deg | 60.5 | 61.3 | 58.8 | 64.0 | met |

- ff_hot_low is the crossing of the row ota_saturation_low_supply, which holds it in CI as
  ff_hot at 1.14 V. Its worst device is the input pair (16.7 mV), and the PMOS output cascode
  keeps 21.7 mV. The note on the output stacks at 1.14 V gives the cause and the three attempts.
- The lowest common-mode margin is at ss_cold_bcs (58.8 deg). The cell of commit 501dae3 gave
  59.4 deg there (`signoff sim crossings/crossings.toml stability --corner ss_cold_bcs` on a
  working copy with that netlist, same day).
- The quiescent current follows the bias current, which is 1.2 to 1.4 times that of tt at the
  fast crossings, so the cell draws more than its tt budget of 50 uA there. It does so at the CI
  corner ff_hot too (68.9 uA, OTA document), and the cell of commit 501dae3 drew 66.4 uA at
  ff_hot_low (ota_op iq_ua, same day), so this is not new with the crossings.

### Bias

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|
| start_us | at most 10 us (row startup) | 0.017 | 0.005 | 0.018 | 0.003 | met |
| settle_us | at most 5 us | 3.41 | 3.14 | 3.08 | 3.92 | met |
| ibias_ua | none (5 uA nominal) | 3.99 | 7.23 | 4.45 | 6.14 | |
| vocm_v | vdd/2 | 0.5702 | 0.5687 | 0.5695 | 0.6611 | met |
| vicm_v | 0.25 to 0.30 V | 0.2565 | 0.2558 | 0.2562 | 0.2973 | met |
| irun_ua | at most 20 uA | 13.2 | 17.9 | 14.7 | 15.9 | met |
| ioff_na | shared, see below | 0.04 | 19.7 | 0.04 | 22.1 | met |
| vicm_err_mv | at most 1 mV (row vicm_at_release) | 0.37 | 0.10 | 0.35 | 0.07 | met |

vicm at ff_hot_wcs (0.297 V) is 3 mV inside the top of its range. The three OTAs and the bias
draw 112 nA asleep at ff_hot_wcs and 104 nA at ff_hot_low, against their 200 nA.

### Clock generator

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|
| nonoverlap_ns | above 0 | 10.05 | 9.88 | 9.40 | 9.83 | met |
| gap_ns | above 0 | 1.73 | 1.14 | 1.72 | 0.94 | met |
| delay_ns | none | 8.33 | 8.74 | 7.69 | 8.89 | |
| comp_sleep_drop_mv (row sleep_complements) | at most 50 mV | 0 | 0 | 0 | 0 | met |
| irun_ua | at most 15 uA | 2.89 | 3.41 | 2.85 | 4.47 | met |
| ioff_na | at most 50 nA | 0.21 | 16.4 | 0.21 | 17.8 | met |

### Switches

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|
| ron_max_ohm (row tgate_ron) | at most 5000 ohm | 3318 | 1518 | 3318 | 1014 | met |
| ron_nsw_ohm | none | 980 | 692 | 980 | 483 | |

The switch bench has no resistor or capacitor, so ss_cold_typ and ss_cold_bcs give the figures of
ss_cold. tgate.spice and nswitch.spice were left as they are.

ron_nsw_ohm came from the old switch bench, at 0.3 V alone. The nswitch now has a bench of its own
(benches/nswitch.sp, ron_max_ohm from 0.1 V below vicm to 0.2 V above it), which has not been run
at the crossings yet.

## Open

- The whole-circuit decks (tone, wake-up, overload) have not been run at any crossing.
- No mismatch was run at the crossings.
- The OTA's quiescent current at the fast crossings lies above the 50 uA budget of tt, as it does
  at ff_hot.
