# Noise: the OTAs took more than their share

The first noise estimate gave 176 uV in band at tt, 154 uV at ss_cold and 205 uV at ff_hot,
against 106 uV. kT/C was 54 to 62 uV, close to the 60 uV of the budget, so the OTAs added 150 to
190 uV where 70 uV was planned. INT1's virtual ground carried 36 nV/rtHz of white noise out to
about 10 MHz, which folds into the band at a noise gain of 2.5, and 340 nV/rtHz of flicker noise
at 1 kHz.

Three causes stood out. The output branches copied three times the pair's current, which
multiplies the sampled white noise by three for the same load. The NMOS mirror and sink devices
were 4 to 12 um2 and carried more current than the input pair, so they added white noise and
most of the flicker noise. The benches also fed every OTA 5 uA, where the bias block gives
7.5 uA at ff_hot.

## What was done

- The output branches copy the pair at a ratio of 1, and the PMOS sources are fixed, so one
  NMOS load, one NMOS sink and one PMOS source per side add to the pair's noise.
- Loads and sinks are 46 um2 at gm/Id 8 to 14, the sources 230 um2 at gm/Id 6 to 10, and the
  input pair 192 um2 at W/L 300 in weak inversion.
- Each integrator carries 2.5 pF a side on its outputs (0.5 pF before).
- The class-AB devices sit in a dead zone at rest and add no noise.
- The noise command starts the bias block at each corner and feeds the OTAs its current, splits
  each OTA's term into white and flicker parts, and reads the hold stage at its virtual ground.

The estimate is now 75.2 uV at tt, 66.8 uV at ss_cold and 85.6 uV at ff_hot, so dynamic range is
67.9 dB at its worst. At ff_hot kT/C gives 62.0 uV, INT1 37.0 uV white and 22.1 uV flicker,
INT2 23.7 and 11.5 uV, INT3 integrating 17.8 and 11.0 uV, and INT3 holding 19.1 and 11.2 uV.
The first OTA in its integrating phase still makes the largest OTA term, 43 uV against a share
of 45 uV.

Figures from the noise command at tt, ss_cold and ff_hot (signoff sim, 2026-12-23, commit
515c328), an estimate. The first circuit's figures are from the same command; its ff_hot figure
was repeated on 2026-12-23 at commit 22474db (204.97 uV).
