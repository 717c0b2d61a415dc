# Reset stopped the refresh

The first sequencer had one synchronous reset. It cleared the outputs, held the slot counter and sent the row pointer back to row 0. A reset of one edge at cycle 478 leaves a row 480 cycles (9.6 us) without a refresh, almost twice the 5 us of the specification, and no row was refreshed at all while RST_N stayed low. `sequencer_bench` passed, because its checker restarted every row's timer at the reset while it still expected the data written before it.

Cause: the refresh schedule, which keeps the contents alive, sat behind the same reset as the user's interface. The bench was then written to fit the design's behaviour rather than the 5 us that the data needs.

Fix: two resets. POR_N gives the slot counter, the pointer, READY and the outputs their first state once, at power-on, when the contents are undefined anyway. RST_N is a warm reset that clears only the user side (no request is taken, the write data loads 0), while the counter and pointer run on and READY follows the counter at every edge. `sequencer_bench` now starts every row's timer at the power-on reset only, ends warm resets on each of the 15 slot phases, holds one for more than 100 cycles, reads back after each reset words written before it, and checks READY at reset edges too. A copy of the RTL with the old reset fails it on the refresh gap (`tests/test_sequencer_bench.py`).
