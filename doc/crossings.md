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
ota_ac, stability, bias_op, clkgen and tgate once at each crossing with `signoff sim`, one
simulation at a time, and keeps the logs and figures in build/crossings. The whole-circuit decks
are not run at the crossings.

## Run

The results below come from `make crossings` on 2026-12-23, commit 50eef77 (schematic, no
mismatch). The 24 runs took 88 CPU-seconds. Every run went to its end, and one row was missed.

A row of the specification or one of our own is judged by signoff. The other figures are held to
the block targets in the Filter and Budgets sections of the Cullalias architecture, or to the
limit of the row named beside them where that row sits on a whole-circuit deck. A target that is
set at one corner only (a current budget at tt, a bandwidth at ss_cold) is applied here at every
crossing. The sleep currents of the three OTAs and the bias share one budget of 200 nA.

### OTA

The OTA is being redesigned, so these results are provisional and `make crossings` is to be
repeated on the new cell.

| Figure | Limit or target | ss_cold_typ | ff_hot_low | ss_cold_bcs | ff_hot_wcs | Status |
|---|---|---|---|---|---|---|
| ota_op sat_margin_mv (row ota_saturation) | at least 0 mV | 29.0 | -29.9 | 29.9 | 21.7 | missed at ff_hot_low |
| ota_op gain_min_db | at least 54 dB | 65.8 | 60.5 | 65.8 | 65.5 | met |
| ota_op cm_offset_mv | none | 1.74 | 2.38 | 2.20 | 2.37 | |
| ota_ac gain_db | at least 54 dB | 66.3 | 64.9 | 66.3 | 66.1 | met |
| ota_ac ugf_mhz | at least 5 MHz | 12.8 | 13.6 | 14.3 | 11.2 | met |
| ota_ac settle_ns | at most 800 ns | 173 | 466 | 162 | 190 | met |
| ota_ac ipeak_ratio | at least 10 | 0.71 | 0.57 | 0.69 | 0.61 | missed everywhere |
| ota_ac iq_ua | at most 50 uA | 39.0 | 47.3 | 39.0 | 48.0 | met |
| ota_ac ioff_na | shared, see below | 0.007 | 8.1 | 0.007 | 8.5 | met |
| stability dm_pm_deg (row pm_dm) | at least 55 deg | 69.6 | 64.8 | 67.4 | 69.2 | met |
| stability cm_pm_deg (row pm_cm) | at least 55 deg | 65.4 | 62.4 | 63.2 | 66.8 | met |

- ota_saturation is missed at ff_hot_low. The worst devices are the CMFB sense transistors
  (xsense_a, xsense_b) on the high output at full-scale swing. The note on the CMFB sense pair at
  the fast, hot, low-supply crossing gives the node voltages.
- ipeak_ratio (peak output current over quiescent current in the 0.3 V step) is 0.57 to 0.71
  against a target of 10. It is 0.66, 0.73 and 0.58 at tt, ss_cold and ff_hot too (ota_ac,
  `signoff sim crossings/crossings.toml ota_ac` at those corners, same day and circuit), so the
  miss belongs to the present OTA and not to the crossings.
- Settling is slowest at ff_hot_low (466 ns against 190 to 257 ns at ff_hot and ff_hot_wcs), which
  is still within the 800 ns target.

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
draw 48 nA asleep at ff_hot_wcs and 44 nA at ff_hot_low, against their 200 nA.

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

## Open

- ota_saturation at ff_hot_low, in the OTA under redesign.
- The OTA's peak-current target, missed at every corner.
- The whole-circuit decks (tone, wake-up, overload) have not been run at any crossing.
