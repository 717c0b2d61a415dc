# Checkerboard slowed by the XSPICE devices

The checkerboard with the sequencer's RTL through d_cosim read all 512 bits at tt but took 1088 CPU seconds, against about 600 for the same deck with PWL sources on the core's pins. Over its first 130 ns it took 1292 time points and 273 rejected steps, against 896 and 60, and the old deck with one adc_bridge added on CLK took 1399 and 334.

Cause: ngspice lowers the transient truncation tolerance trtol from 7 to 1 as soon as the circuit holds any XSPICE device ("Reducing trtol to 1 for xspice 'A' devices" in the log), so the whole core is stepped as if under a ten times tighter error bound. The bridges' own delays made no difference.

Fix: `.option xtrtol=7` keeps trtol at 7, the value of every other bench, with the XSPICE devices present. The run at tt then read all 512 bits in 672 CPU seconds, with a margin of 220.5 mV.
