# Reset test passed unreset write data

The reset test passed a copy of the sequencer whose write data registers had no reset term in their clock gate's enable. At the first edge the enable was unknown, so the gated clock went from 0 to x, and Icarus takes that as a rising edge. The registers loaded the reset value of their D input and no output bit was unknown, while in silicon the gate would not have opened and D would have stayed at its power-up value.

Cause: the test looked only at the outputs, and RTL simulation resolves an unknown clock in the register's favour.

Fix: `sequencer_reset` also checks the enable of every kit clock gate in the RTL at every rising edge, and counts an enable that is not 0 or 1 in `unknown_outputs`. Its script finds the gates in the RTL and fails where the expected gate is missing or the count of checks is short. The test now starts from every input unknown with the power-on reset alone (RST_N unknown) and puts a warm reset with unknown requests in the middle of traffic. The enable with only the warm reset term is unknown at the power-on edge and fails the test with no unknown output bit; the enable with no reset term at all leaves D unknown until the first write, which the planted fault `write_data_reset_left_out` shows.
