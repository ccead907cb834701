# Bias layout: the finger merge stopped at the divider's dummies

The divider row ends in two dummy units on each side, with both ends on vss. The kit's LVS drops
such shorted resistors, so the schematic does not list them, but scripts/merge_fingers.py passed
every device other than a MOS through to the renaming step, which found no schematic device for
them and stopped make extract-bias ("no device of the schematic has these nets and sizes: X30 vss
vss vss rppd"). The merge now drops a resistor with both ends on one net, as it drops shorted MOS
dummies, and counts it with them: 81 fingers in, 32 devices out and 8 dummies dropped for the
bias. The OTA's merged netlist came out the same, byte for byte.

The renaming step matches a resistor by its two nets. Every inner node of the divider's chains is
therefore labelled in the layout with its schematic name (top_1 to leg_bot_8), or the 119 units
could not be told apart.

Figures from make extract-bias, and from scripts/merge_fingers.py rerun on the OTA's extraction,
on the working copy of commit 1f9a0fa, 2026-12-24.
