# npc around the write driver's poly licons

The kit's rule licon.15 asks npc to enclose every licon on poly by 0.1 um. The write driver's lower gate pads share one npc rectangle, whose right end `layout/column.py` sets from the outermost of them, the wenb pad at x = 4.34 um: half a licon (0.085 um) plus 0.1 um, so the npc ends at 4.525 um. That is 0.075 um inside the column's edge and 0.275 um from the npc of a column abutted on the right, where npc.2 asks 0.27 um.

Cause: with the npc ended at a fixed 4.45 um, it enclosed that pad's licon by 0.025 um, one licon.15 error in the write driver and the same one in the column. The kit's deck that the sign-off runs on drawn blocks, `sky130A_mr.drc`, checks npc around a poly licon only inside areaid:core (licon.6, 0.045 um), and Magic's full rules do not check it either: `signoff run signoff/leaves.toml --only drc` passes on that layout.

Fix: the npc's end follows the pad, as above; the extracted write driver (`signoff extract signoff/leaves.toml write_driver`) is the same netlist, byte for byte, with either end. The bench `poly_licon_npc` (`benches/poly_licon_npc.py`, which runs the one rule of `benches/poly_licon_npc.drc` in KLayout) checks every drawn leaf and the column, the row `drawn_poly_licon_npc` of `signoff/edram.toml` holds them at 0 errors, and the planted fault `tests/faults/write_driver_npc_short.patch` puts the fixed end back, which that row must catch.
