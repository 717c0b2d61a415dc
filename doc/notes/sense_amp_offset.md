# Sense amplifier offset

An early sizing (input pair 2/0.3, PMOS cross pair 2/0.15, intermediate devices 1/0.15) gave an offset sigma of 16.7 mV at tt over the 26 of 30 samples that measured, above the limit of 15 mV.

Two things caused it. The kit multiplies the threshold mismatch of nfet_01v8 by a geometry factor that grows at small sizes (about 1.4 for the 2/0.3 input pair and 2.4 for a 1/0.15 device). The minimum-length PMOS cross pair also reached the input with a sensitivity of 0.55 to 0.77 mV per mV, because it integrated its current imbalance while the intermediate devices still held lp and ln low.

A series source of 10 mV on the gate of each device in turn, in the offset testbench with 0.2 mV steps, gave every device's sensitivity, and the kit's mismatch formulas gave its sigma. After that, the input pair was set to 3/0.3, the intermediate devices (xm13, xm14) to 3/0.15, the NMOS cross pair to 1/0.25 and the PMOS cross pair to pfet_01v8_lvt 3/0.35. The sa_offset bench over 30 samples now gives 9.6 to 11.2 mV at the five corners, with sf_hot the worst.
