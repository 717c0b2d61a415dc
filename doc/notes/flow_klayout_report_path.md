# KLayout DRC wrote no report and exited 0

The first DRC run of the routed sequencer in the kit's KLayout deck exited 0 and left no report. The deck resolves a relative report path against the folder of the GDS, not the working folder, and KLayout exits 0 where it cannot write the report.

Fix: `flow/run.sh` passes the GDS and the report as absolute paths, and `flow/flow_report.py` fails where the report is missing, garbled, or lacks its deck, top cell or rule groups. A second trap is the block's pins: the flow writes them on the pin datatype alone, which the deck does not read as metal, so `flow/drc_pins.py` copies them to the drawing datatype in a run-time copy before the DRC. The deck found 0 errors with and without that copy.
