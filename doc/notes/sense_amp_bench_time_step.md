# Sense amplifier testbench time step

With `.tran` left at a 0.1 ns step, the sa_offset testbench gave wrong decisions a few millivolts from the threshold. In one run the threshold lay at 7.6 mV and an input of 10 mV still came out as a 1, and some samples showed three flips in one ramp.

The solver took steps of up to 0.1 ns through the first few hundred picoseconds of each decision, where the latch integrates differences of a millivolt.

The transient now runs on a 50 ps step, which gave the same decisions as a 20 ps step and takes about 4.3 s of CPU a sample. Even then, decisions within a fraction of a millivolt of the threshold can alternate with the previous decision, so each threshold is taken from the share of each decision across the ramp rather than from a single flip.
