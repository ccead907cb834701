# Clock generator layout: the mirrored half had no devices

The clock generator draws every phase 2 device as the mirror image of its phase 1 twin. The
first script placed the twin with the generator at the same place as the original and then
flipped it. Magic refuses a cell that would lie on an identical copy of itself ("I'm going to
forget about the new copy"), so no twin was placed. The label look-ups of the missing twins
then returned the box of the previous command without an error, and the script went on to draw
the right half's strips, gates and tracks at the mirrored places. The GDS that it wrote held
the wiring of both halves and the devices of the left half only, which the picture of the layout
and the instance list of the GDS showed before any check ran.

The script now places each twin 200 um to the right of its original, flips it there and moves
it onto the mirrored place. A flipped device with one finger has its drain strip on the right,
so its strips are wired with drain and source exchanged.

With the fix, the kit's DRC deck reports no violation, LVS matches 51 devices and 10 ports, and
every device layer of the cell (diffusion, poly, implants, wells and the capacitors) is its own
mirror image about the axis. Only wiring differs within 12 um of the axis, where the clk and
clk_b, p1d and p2d tracks cross and the clk, run and header devices stand.

Runs: Magic on layout/clkgen.tcl before commit 9167128, and `signoff run signoff/clkgen.toml`
on commit 9167128 (SIGNOFF PASS).
