# Systematic offset of the drawn sense amplifier

With the latch loaded as in the macro (inp through 10 kOhm onto 40 fF and the precharge device, inn on the 0.6 pF reference capacitor), the schematic latch has a mean offset of 35 mV at tt and a sigma of 10.8 mV over 30 samples. The first drawn latch had a mean offset of about 110 mV at tt, with a sigma of 9.5 mV. That run used a ramp of plus and minus 150 mV, since the threshold lay outside the bench's ramp of plus and minus 50 mV.

Cause: the input pair's row was D A B B A D, and its end dummies had gate, source and drain on fp, the only tie that LVS drops as a shorted device. The extraction then put about 2.2 um2 of junction and 14 um of perimeter on fp against 0.44 um2 on fn. fp also carried 1.2 fF more wiring, from its met2 run beside the vss and wbl tracks, where fn has only the vdd track. The preamp discharges fp and fn from the supply at rates set by these loads, so the imbalance read as an offset.

Fix, in three steps, each measured with `signoff sim signoff/edram.toml sa_offset --corner tt` (30 samples, ramp of plus and minus 150 mV in a scratch copy):
- Dummy poly on field at each end, 0.075 um off the diffusion, tied to the rail beside it, with no dummy diffusion. The row became A B B A. Mean 52.8 mV, sigma 8.9 mV. fp still had both end strips (1.16 um2 of junction with the reset device, against 0.73 um2 on fn) and the longer wiring.
- Widening fn's middle strip from 0.29 to 0.6 um moved the mean only to 47.8 mV, so that trim was dropped.
- The row became B A A B: fn takes the two end strips and the longer met1, fp the middle strip, so the end strips' extra junction offsets fp's longer met2 run. inp comes to the inner gates from above and inn to the outer gates from below, both on the read bitline's x, each over 0.3 um of met2. Extracted wiring is now 3.75 fF on fp and 3.67 fF on fn. Mean 29.7 mV, sigma 7.9 mV, which is below the schematic's 35 mV under the same loading.

After the fix, over 30 samples a corner on the extracted latch: the means are 23 to 36 mV and the sigmas 7.2 to 9.9 mV (sf_hot the worst), with single samples from 6.5 to 58 mV. The bench's ramp was widened to plus and minus 100 mV in the same 100 steps (2 mV a step), so that every sample's threshold lies inside it. The block's decision bench (100 mV on either side of the reference through 10 kOhm) decides correctly at all five corners.
