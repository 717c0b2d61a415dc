# Retention reads corrupted by the coarse hold step

The first whole sign-off run failed the retention row: 14 of 60 samples at ff_hot and sf_hot read one or two bits wrong after the 10 us hold. In the failing sample the storage nodes had lost only 2 mV, and RBL stood 185 mV above VREF when SAE rose, yet DSA came out as 1.

Cause: the hold runs with a 20 ns step limit so that a sample stays short, and that limit also applied during the reads after the hold. Steps of several tenths of a nanosecond across the latch's regeneration resolved the decision wrongly, as in the note on the sense latch time step. The printed margins were also about 50 mV low, because RBL was interpolated between coarse points.

Fix: the stimulus of the hold benches has a grid source with a corner every 0.1 ns from 0.5 ns before to 4 ns after each read edge, which holds the solver's step down there and leaves the hold coarse. The same sample then read every bit correctly with a 231 mV margin, and 19 samples at ff_hot passed at 228 to 245 mV, about 41 s of CPU time each.

Later, to bring a whole CI run's CPU down, the grid corners were set 0.25 ns apart and the hold's step limit raised from 20 ns to 500 ns. ngspice cuts its step after each corner to a tenth of the distance to the next and then at most doubles it, so a 0.1 ns grid had held the steps at 0.003 to 0.05 ns, finer than any bench needs; at 0.25 ns they run from about 0.025 to 0.13 ns. On one 10 us sample at ff_hot the storage nodes moved through the hold by the same amounts with either limit (within 1 uV). With `signoff sim` at four samples: retention at ff_hot and sf_hot and retention_40us at ff_hot read every bit, in about 2,100 time points a sample against 3,400 and 4,900 before, and the printed margins came out 1 to 7 mV below those of the finer grid (265 to 280 mV).

The retention benches do not use ngspice's bypass option, which the checkerboard and the workload use. On one retention sample at ff_hot it took 29% off the analysis time, but each stored 0 rose by 14 to 16% less through the 10 us hold (2.6 to 5.4 mV against 3.1 to 6.4 mV over the eight rows), which would make the figure this bench exists for optimistic.
