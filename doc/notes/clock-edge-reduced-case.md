# Clock-edge stop: the reduced case

tests/cases/clock_edge_stop.sp holds seven sg13g2_dfrbpq_1 flops in a shift chain, fed by
tiehi, with the clock through one buf_1 and en through another, under the supply ramp, clock
source and options that the whole-circuit decks used. With the kit's psp103.osdi it stops at
128 ns at tt with "Timestep too small" (step 1.25e-19 s, "trouble with node clk"), in the
supply ramp. The whole gate netlist of the sequencer stops at the same time under the same
sources. Each cell of the case alone runs through.

The cause is in the device model, not in the circuit or the step control. The kit's PSP103
Verilog-A reads its terminal voltages with no Newton limiting, so one large Newton step on a
weakly held node (a flop's internal stack node while the supply ramps) drives a device far out
of range and the solve diverges. ngspice then cuts the step and retries from the diverged
iterate, so no step size recovers and no option set cures it. The same Verilog-A with
`$limit` on Vgs, Vds, Vsb and the two junction voltages (sim/psp103-limit.patch, built by
`make psp103`) runs the case to its end at 30 us.

tests/test_clock_edge_stop.py runs both: the case must still stop with the kit's model, and must
run through with the limited build. tests/test_psp103_limited.py shows that the limited build
gives the kit model's ids, gm, gds, gmb, cgg, cgd, cdd and cjd to 6 digits on an NMOS and a PMOS
at six bias points, at tt and ss_cold.

Runs: pytest of both files on 2026-12-23.
