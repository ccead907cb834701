# OTA: output stacks out of headroom at 1.14 V, fast and hot

At the ff_hot_low crossing (ff, 85 C, 1.14 V, bcs passives) ota_op gave a worst saturation margin
of -36.1 mV. The device was the PMOS cascode on the high output at +-0.15 V a side (0.718 V).
It had 0.101 V of Vds against a Vdsat of 0.138 V at 12.3 uA, while its source had 0.310 V against
0.267 V. The pair of them needs 0.405 V, and the header's 11 mV left them 0.411 V of the 0.42 V
above the output. Two more devices sat close to the edge in the same runs: the input pair at
ff_hot_low (1.8 mV, because vicm falls with the supply while the load's Vgs does not) and the
NMOS cascodes at ss_cold_bcs (11.1 mV).

The shift resistor alone cannot share 7 mV of slack between the source and the cascode. The
source's margin is about 20 mV lower at ss_cold than at ff_hot_low, and the drop across the
resistor grows from 63 to 105 mV between those corners, so every length that gives the cascode
its margin at ff_hot_low takes the source's at ss_cold. The Vdsat of the stack had to come down
first.

## Attempts

Worst saturation margin over the swing (ota_op sat_margin_mv), in mV:

| Attempt | Change | tt | ss_cold | ff_hot | ss_cold_typ | ss_cold_bcs | ff_hot_wcs | ff_hot_low |
|---|---|---|---|---|---|---|---|---|
| before | cell of commit 501dae3 | 31.8 | 22.8 | 22.0 | 18.6 | 11.1 | 18.9 | -36.1 |
| 1 | shift resistor 20 um instead of 31 um | 7.8 | 3.9 | 16.5 | 3.5 | 3.0 | 18.1 | -5.4 |
| 2 | mirrors on pg at W/L 0.8, cascodes 192 um, shift resistor 30 um | 30.8 | 22.5 | 22.0 | 18.4 | 10.9 | 19.0 | 1.6 |
| 3 | attempt 2 with the loads, sinks, cascode diode, header and slices below | 35.1 | 25.3 | 23.9 | 24.5 | 17.2 | 20.4 | 16.7 |

Attempt 1 only moved the split. Its best length (20 um, about 10 kohm) left -5.4 mV on the
cascode at ff_hot_low and 3.0 to 3.9 mV on the source at the slow corners.

Attempt 2 lowered the Vdsat of the sources. The mirrors on pg (reference, tail, sources and the
cascode bias source) went from 3.2 um fingers at 8 um to 4.8 um fingers at 6 um, and the boost
bleeds on pg doubled in width. That doubles W/L at the same currents and cuts the sources' Vdsat
at ff_hot_low from 267 to 213 mV. The reference's lower Vsg moves pg and the cascode gates up
and would have handed the sources' Vds to the cascodes. The cascodes, twice as wide, need 44 mV
less Vsg and 7 mV less Vdsat there, which gives it back, and the shift resistor went to 30 um.
The PMOS stack then had 19.2 mV on the cascode and 49.2 mV on the source at ff_hot_low, and no
device of the stack had less at any of the seven corners. The cell as a whole stayed at 1.6 mV
at ff_hot_low, set by the input pair, and at 10.9 mV at ss_cold_bcs, set by the NMOS cascodes.

Attempt 3 is the cell:

- Loads and sinks 10.8 um wide instead of 9.6 um lower the load's Vgs by 15 mV, which
  gives the input pair its Vds at ff_hot_low and the sinks a lower Vdsat at ff_hot.
- The NMOS cascode diode at 2 um instead of 1.8 um moves casc_n down by 7 to 9 mV, which
  the NMOS cascodes need at ss_cold_bcs and the wider sinks can give up at ff_hot.
- A 60 um header instead of 40 um drops 7 mV instead of 11 mV at ff_hot_low. This returns the
  CMFB sense pair to 18.3 mV there (14.2 mV with the 40 um header) and adds to the peak current.
- Wider loads cost peak current at ff_hot (12.65 down to 10.9 times the quiescent current with
  12 um loads alone), because the steered input device no longer enters triode at full
  overdrive, so its slice takes a smaller share of the tail. Each slice now has 7 fingers of the
  pair's 4 um width instead of 6, and each rectifier copy is 0.67 of the load instead of 0.57,
  which keeps the dead zone.

## Cost

Figures of the cell at commit 5589998 against the cell at commit 501dae3, at tt, ss_cold and
ff_hot:

| Figure | Before | After |
|---|---|---|
| noise estimate (noise noise_uv) | 75.1, 66.7, 85.4 uV | 76.1, 67.5, 86.5 uV |
| 0.3 V step to 0.01 % (ota_ac settle_ns) | 481, 618, 316 ns | 442, 626, 284 ns |
| differential phase margin (stability dm_pm_deg) | 77.9, 80.2, 74.8 deg | 76.7, 79.2, 73.4 deg |
| common-mode phase margin (stability cm_pm_deg) | 61.8, 62.6, 61.4 deg | 61.3, 61.9, 60.9 deg |
| peak over quiescent current (ota_op ipeak_ratio) | 10.7, 11.5, 12.7 | 11.9, 12.9, 13.0 |
| sourcing output over quiescent current (ota_op ipeak_min_ratio) | 8.1, 8.4, 10.0 | 9.1, 9.6, 10.3 |
| sleep current (ota_ac ioff_na) | 0.23, 0.010, 20.0 nA | 0.34, 0.013, 29.8 nA |

The higher sleep current at ff_hot is the wider header. Three OTAs and the bias block then draw
112 nA asleep at ff_hot_wcs against their share of 200 nA.

## Runs

Attempts 1 and 2 ran on working copies of commit 501dae3 with their netlists in place and the
nodesets of commit 8302e7c, attempt 3 at commit 5589998, all on 2026-12-23:
`signoff sim signoff/cullalias.toml ota_op --corner X` at tt, ss_cold and ff_hot and
`signoff sim crossings/crossings.toml ota_op --corner X` at the crossings. The figures of
attempt 3 at the crossings are those of `make crossings` at commit 5589998. Device voltages,
Vdsat values and the scratch variants (loads alone, the 40 um header) come from scratch
operating-point decks built from the ota_op run folders, which print every device's margin at
-0.3, 0 and +0.3 V. The "before" figures of the cost table are those of the OTA document at
commit 501dae3, and the "after" figures come from the three benches at commit 5589998.
