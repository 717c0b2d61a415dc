# Fanout repair with delay cells, and an untimed power-on reset

With the power-on reset added, the flow's floorplan log warned that one input port had no input delay: POR_N was not among the constrained user inputs, so its 31 loads were untimed and dropped out of every slack without a failure. The kit's Liberty also sets no fanout limit, so the fanout check had nothing to judge.

Fix, first step: POR_N joined the user inputs in the constraints, the constraints set a fanout limit of 10, and the corner report stops on any warning of `check_setup`. Against the limit, POR_N (31 loads), RST_N (19) and one internal net (13) were over, and the flow's repair buffered them with the kit's delay cells, three clkdlybuf4s15_1 in a row on POR_N, about 2.8 ns at the slow corner.

Fix, second step: the delay cells (clkdlybuf4s*, dlygate4sd*, dlymetal6s*) are on the flow's list of cells not to use, so the repair uses plain buffers (nine buf_1 and one buf_6). Setup at the slow corner then keeps 0.542 ns and hold at the fast corner 0.141 ns, with no slew, capacitance or fanout violation.

OpenROAD crashed with signal 11 in its fanout check when `sta::max_fanout_violation_count` was called before any fanout report, and that count takes no corner, so the report counts the violators of `report_check_types -corner` at each corner instead.
