# Retention reads corrupted by the coarse hold step

The first whole sign-off run failed the retention row: 14 of 60 samples at ff_hot and sf_hot read one or two bits wrong after the 10 us hold. In the failing sample the storage nodes had lost only 2 mV, and RBL stood 185 mV above VREF when SAE rose, yet DSA came out as 1.

Cause: the hold runs with a 20 ns step limit so that a sample stays short, and that limit also applied during the reads after the hold. Steps of several tenths of a nanosecond across the latch's regeneration resolved the decision wrongly, as in the note on the sense latch time step. The printed margins were also about 50 mV low, because RBL was interpolated between coarse points.

Fix: the stimulus of the hold benches has a grid source with a corner every 0.1 ns from 0.5 ns before to 4 ns after each read edge, which holds the solver's step down there and leaves the hold coarse. The same sample then read every bit correctly with a 231 mV margin, and 19 samples at ff_hot passed at 228 to 245 mV, about 41 s of CPU time each.
