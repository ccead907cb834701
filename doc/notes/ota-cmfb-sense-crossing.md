# OTA: the CMFB sense pair leaves saturation when fast and hot at 1.14 V

At the ff_hot_low crossing (ff, 85 C, 1.14 V, bcs passives) the ota_op bench misses
ota_saturation with -29.9 mV. The worst device is the sense transistor on the high output
(xsense_a at +0.3 V differential, xsense_b at -0.3 V). At +0.3 V its gate (outp) is at 0.718 V
and its source (deg_a1) follows at 0.533 V, because the fast, hot NMOS needs only 0.185 V of Vgs
there. Its drain (cm_error) sits one PMOS diode below the 1.14 V supply, at 0.635 V, which leaves
0.103 V of Vds against a Vdsat of 0.133 V. At +-0.2 V the margin is 7.9 mV. At ff_hot the supply
is 0.18 V higher and the margin is 21.7 mV, and at ss_cold the larger Vgs keeps it at 28.3 mV.

The CMFB therefore senses the full-scale swing out of saturation at this crossing, and the twice
full-scale overload more so. No fix is made here, because the OTA is being redesigned. The row
stays missed at that crossing until `make crossings` passes on the new cell.

Runs: ota_op at ff_hot_low (`make crossings`, 2026-12-23, commit 50eef77), and the same run folder
rerun in ngspice with each point's worst device and node voltages printed. ota_op at ff_hot and
ss_cold from `signoff sim crossings/crossings.toml ota_op` on the same day and circuit.

On the cell of commit 5589998 the sense transistor keeps 18.3 mV at ff_hot_low, and the worst
device there is the input pair at 16.7 mV. The wider header of that cell drops 7 mV instead of
11 mV, which lifts cm_ref by the difference (see the note on the output stacks at 1.14 V).
Runs: `make crossings` at commit 5589998 (2026-12-23) and a scratch operating-point deck built
from an ota_op run folder at that crossing with the netlist of that commit.
