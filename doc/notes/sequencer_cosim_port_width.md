# Sequencer wrapper one input short in the checkerboard

The checkerboard runs the refresh sequencer's RTL through d_cosim, with a wrapper that gives it one input vector and one output vector. In a first run of the sequencer and its bridges alone, ngspice printed `mismatched XSPICE/co-simulator input counts: 24/23` and went on.

Cause: the wrapper's input vector was declared 23 bits wide for the 24 nodes of the deck (CLK, RST_N, REQ, WE, four address and sixteen data bits), so DIN15 never reached the RTL. d_cosim only warns about the difference.

Fix: the input vector is 24 bits wide. `tests/test_sequencer_schedule.py` now checks both vectors against the nodes of the deck's d_cosim instance, and drives the wrapper in Icarus in the deck's node order to check that the outermost address and data bits arrive.
