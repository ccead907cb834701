# OTA: the common-mode margin counted on a stiff vocm

The stability bench used the bias block only to find its currents and levels. After a short
transient, ideal sources carried the bias current, vocm and vicm, and the common-mode return
ratio was read as H/(1 - H) from the response H of the output common mode to each OTA's vocm
pin. That holds only where vocm is a stiff source. In the filter vocm and vicm are taps of the
bias divider, 37 and 26 kohm, and nothing else holds them. vocm is the reference of every CMFB
pair and, in each phase, carries bottom plates of ladder branches whose top plates sit on a
virtual ground (in p1, C33 joins INT3's virtual grounds to vocm). So near the common-mode loop's
crossover, 0.5 to 0.8 MHz, an integrator's output common mode moved its own reference, and the
loop lost 4 to 6 deg that the bench did not see. The bench gave 58.8 deg at ff_hot.

## The bench now

benches/stability.py copies the configuration's OTA with the gates of its CMFB devices (Xcmfb_p,
Xcmfb_n) on a port of their own, and benches/stability.sp puts a Tian probe between cm_error and
those gates, beside the differential probes at the outputs. Each phase is a network of its own:
the bias block feeding its three integrators' ibias, vocm and vicm, every switch a kit device held
by the phase levels, every ladder capacitor on the plates where that phase puts it, the inputs
behind 1 kohm, and in p2 the ADC's 1 pF a side behind 300 ohm.

Two traps came up on the way:

- Newton does not find the operating point of the bias and six OTAs, and ngspice's fallback
  ramps the supplies in a transient that ends with the virtual grounds near vocm (0.57 V at
  ss_cold, against vicm at 0.26 V), since their only DC path is 10 Mohm. The first margins at
  ss_cold came from that point. A first run now finds a point once, and the deck's analyses start
  from its node voltages as nodesets, from which Newton reaches the operating point. At the
  crossing ss_cold_bcs Newton still failed from those levels and the ramp's end gave 50.1 deg
  with the virtual grounds 321 mV off vicm, so the first run drives them through 100 kohm in
  place of 10 Mohm, where they settle within the ramp. The deck prints the virtual grounds'
  distance from vicm (0.1 to 2.5 mV) and voids every margin where it exceeds 20 mV.
- With the schematic bias of signoff/ota.toml at ss_cold, the ramp left the bias core at zero
  current, and every margin was voided by the deck's check on the OTAs' bias current. The first
  run draws 1 uA from each bias's pbias, and the deck's own operating point is solved without it.

On the circuit of commit 64bd4b6 the bench gave 53.3, 54.6 and 52.5 deg at tt, ss_cold and
ff_hot, and 53.5 and 56.2 deg at ff and ss with 1.14 V and 85 C, INT3 in p1 the worst each time.

## Attempts

Each line adds MIM capacitors to vss on the frozen circuit of the bench (extracted OTA and
bias), worst of tt, ss_cold and ff_hot, all at ff_hot.

| vocm | vicm | Worst common-mode margin |
|---|---|---|
| none | 20 pF | 54.5 deg, missed |
| 5 pF | 5 pF | 55.6 deg |
| 8 pF | 8 pF | 56.9 deg |
| 10 pF | none | 56.8 deg |
| 10 pF | 5 pF | 57.2 deg |
| 10 pF | 10 pF | 57.3 deg |
| 20 pF | 20 pF | 57.9 deg |

vocm carries most of the effect, and 10 pF on vicm as well adds 0.5 to 0.7 deg at each corner.

## Fix

Each of vocm and vicm has eight 28.8 um cap_cmim units to vss in the bias block, 10 pF a net,
drawn in four rows under the block's vss strap (bias document, Layout).
The block grows from 125.3 by 80.2 um to 134.4 by 216.9 um. The margins on the extraction are in
the README and the datasheet.

With vocm and vicm this stiff, the wakeup deck's common-mode error at ready at ss_cold (0.28 mV)
and vicm's error at the release at tt (0.028 mV) fall below a thirtieth of their limits, which
signoff reads as a missing unit prefix, so the wakeup bench lists both figures as printed in mV.

Runs: `signoff sim signoff/cullalias.toml stability` and `signoff sim crossings/crossings.toml
stability` on commits 64bd4b6, 66d2808 and 81838e4, the attempts on copies of the deck of 64bd4b6
with the capacitors added, 2026-12-25.
