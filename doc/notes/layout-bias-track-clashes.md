# Bias layout: gate risers met drops twice

The wire check of layout/bias.tcl refused the first layout. In the channel above the core row
the gate risers on nbias ended 0.18 um below the drops of the small NMOS sources onto vss, whose
track was the next one up. An empty track between the two now leaves 0.68 um.

The same check refused the layout of the no_startup fault. The rows are centred on the axis, so
removing the three start-up devices moved every other device of the two short rows, and the PMOS
drains of leg and leg_b came down beside the cascodes' risers on vcn. The fault patch now leaves
the devices' places empty, so the rest stays where it is drawn, and the patched layout passes the
kit's DRC and LVS against the patched schematic (150 devices).

Figures from the CLASH lines of build/layout/bias.log (make layout-bias) and from `signoff run
signoff/bias.toml --only drc,lvs` on a patched copy of commit ac32579, 2026-12-24.
