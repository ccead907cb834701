# Clkgen: drivers sized for four times their load, and two unused lines

The phase drivers were sized for 1.5 ns edges into 0.5 pF, and the clkgen bench loaded every
line with 0.5 pF. The macro loads them far less. Charged through a gate ramp at tt, a top-plate
NMOS (2 um by 0.13 um) takes 3 fF, and a transmission gate takes 10 fF on its NMOS and 6 fF on
its PMOS. Outside clkgen this gives the loads below, each with the 50 fF of wire that
cullalias.spice estimates.

| Line | Gates | Load outside clkgen |
|---|---|---|
| p1, p2 | six top-plate NMOS | 70 fF |
| p1d, p2d | 15 and 16 transmission-gate NMOS | 0.22 pF |
| p1db, p2db | 15 and 16 transmission-gate PMOS | 0.15 pF |

So p1 and p2 switched in about 0.4 ns, and every internal stage of clkgen, built from
minimum-length devices with a few femtofarads of load, switched in under 0.1 ns. The circuit
needs none of that at 500 kHz. The true complements p1b and p2b drove no load at all, since
every transmission gate takes the delayed complements p1db and p2db.

The fix:
- p1b and p2b and their drivers are gone (12 devices, 49 left).
- The drivers are sized for their real loads (1 um and 0.5 um on p1 and p2, 2 um and 1 um on
  p1d and p2d, 1.5 um on the complements), and the bench loads the lines as in the table.
- Every stage ahead of the drivers (clock input, the two NOR latches, the phase and delay
  inverters) has a 1 um channel, so that no internal node switches in less than about a
  nanosecond. The note on clock-edge stalls gives the reason.

The clkgen bench after the change:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nonoverlap_ns | 15.02 | 15.96 | 14.43 |
| delay_ns | 11.97 | 12.58 | 11.67 |
| gap_ns | 3.05 | 3.38 | 2.75 |
| edge_ns | 1.21 | 1.43 | 1.05 |
| comp_edge_ns | 0.97 | 1.20 | 0.83 |
| comp_sleep_drop_mv | 0 | 0 | 0 |

The non-overlap grew from about 9 ns to 15 ns and the delay of p1d behind p1 from 7.6 to 9.0 ns
to 11.7 to 12.6 ns. Both still take under 2 % of each 1 us phase.

Runs: clkgen at tt, ss_cold and ff_hot (signoff sim, 2026-12-23, working tree on f9b7e2a).
