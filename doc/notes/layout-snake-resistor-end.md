# OTA layout: the kit's snake resistor was open at its last end

The first layout of the OTA drew the CMFB's degeneration and zero resistors with the kit's Magic
generator for a snake rppd (38 and 24 segments of 20 um). The kit's KLayout deck reported
Rppd.a, Rppd.b, Rppd.e, pSD.n and Sal.e at one end of each, and LVS found each resistor open.
The generator leaves 0.13 um of poly out between the body of the last segment and its end
contact, at every segment count tried (2 to 38), so Magic writes a salicide block over the gap
and extracts a body with both ends on the first terminal.

layout/ota.tcl now paints the missing poly, 0.28 um from the contact's centre as at the first
end, into the resistor's own cell. Painted in the top cell it closed the resistor but left the
salicide block 0.2 um too long (Sal.e), because Magic grows that layer cell by cell.

Magic also writes no EXTBlock (111/0) over rppd, which the kit's decks need to see a resistor.
scripts/gds_extblock.py adds it to the GDS after Magic, the resistor's poly grown by 0.18 um.

Figures from `signoff run signoff/ota.toml --only drc,lvs` on the working copy, 2026-12-23.
