# Choice of the model's planted fault

The planted fault for the model has to be a slip in a block that runs from its schematic (timing_control, wordline_driver, row_decoder or dff) and has to leave the bench running, since a crash is no catch. Each candidate below was run as a patched copy through the model's characterisation at tt, ff_hot and sf_hot, and through the model where the characterisation finished.

| Slip | Effect on the blocks | Model |
|---|---|---|
| WREN gated by the first inverter after WEN in place of the second | WREN is a glitch of one inverter delay and WWL never opens | characterisation stops, no WWL edge to measure |
| the WWL pull-down's gate on the read NAND's output (copy of the RWL driver's line) | WWL and its pull-down fight in the write, WWL reaches only 0.43 to 0.47 V | characterisation stops, no WWL edge to measure |
| the second PMOS of the write NAND on RDEN (copy of the read NAND) | the two NMOS win the fight, WWL reaches the supply | no change |
| SAE taken four long stages early (d3 for d7) | SAE 0.43 ns early at ff_hot | retention 10% shorter, access shorter, no row fails |
| WWL pull-up drawn 1.5 um long | WWL still reaches the supply within the window | no change |
| first stage of the sense delay drawn 5 um long in place of 0.5 um | SAE 2.4 to 3.6 ns late | access 6.71 ns at tt, 4.80 at ff_hot, 5.51 at sf_hot |

The model's margin and retention move little under timing slips: a fresh 1 pulls RBL 300 mV down in about 0.05 ns, and the level at which a 1 fails depends on the sense time only through the steep read current of a low node. The written level moves retention strongly, but every slip in the write path that was tried either left WWL at the supply or stopped the write altogether. The last slip of the table became the fault, aimed at the row `model_access` (6 ns, the specification's read access), which it fails at tt only.
