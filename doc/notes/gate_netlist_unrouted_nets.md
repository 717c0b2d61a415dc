# Converter refused the routed netlist's unused half-adder outputs

The first conversion of the routed sequencer failed with `2 nets have no parasitics in the SPEF: _102_ _103_`.

Cause: both nets are the SUM outputs of half adders (`sky130_fd_sc_hd__ha_1`) whose carries alone are used. A net on one pin has no wire, so the extraction writes it in the name map but gives it no `*D_NET`. The converter asked for parasitics on every net that touches a pin.

Fix: `benches/gate_netlist.py` asks for parasitics only on nets with two or more connections (pins and ports), and leaves a one-pin net without a capacitor. A net that joins two pins and is missing from the SPEF still fails.
