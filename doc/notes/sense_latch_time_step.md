# Sense latch resolved wrongly with a 0.2 ns step

The refresh bench at tt read a stored 0 of row 0, column 1 as a 1 and wrote the 1 back, although RBL stood 190 mV above VREF when SAE rose. The same deck with a 0.05 ns step read it correctly.

Cause: `tran 0.2n` lets ngspice take steps of up to 0.2 ns. One 0.13 ns step landed across the latch's regeneration, while the first stage had only begun to split, and the latch went the wrong way. The error is numerical, not a circuit fault.

Fix: every bench runs `tran 0.1n`, which resolved the same decision correctly and cost 7% more CPU time on this deck (26 s against 24.5 s). A finer step is worth checking again before a row is called met at its limit.

The memory benches sense inputs of 100 mV or more, where the 0.1 ns step was checked against 0.05 ns on read_access at ss_cold: the access time came out 2.2% longer (4.46 ns against 4.37 ns) and the margin 1.5% smaller (248 mV against 252 mV), so the coarser step errs on the safe side there. The offset bench decides inputs of a few millivolts and needs 50 ps (see the note on the sense amplifier bench time step).
