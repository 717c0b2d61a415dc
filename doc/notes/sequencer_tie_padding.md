# Tie cell padding stopped the sequencer's detailed placement

The first run of `make flow` stopped at detailed placement with DPL-0039: the padding of conb_1 named no master.

Cause: `flow/tie_padding.tcl` passed `[get_lib_cells */sky130_fd_sc_hd__conb_1]` to `set_placement_padding -masters`. With the slow and fast corners loaded, that returns one Liberty cell for each library, and the placer matches masters of the database by name, not Liberty cells.

Fix: the padding names the master `sky130_fd_sc_hd__conb_1` itself. The routed sequencer has no conb_1, so the padding does not move any cell of it today, but it stays for any change of the RTL that ties a pin.
