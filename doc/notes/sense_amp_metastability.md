# Sense amplifier regeneration at ss_cold

With a standard pfet_01v8 cross pair, the latch resolved small inputs very slowly at ss_cold. A 2 mV input took 1.07 ns from sae to dsa and a 1 mV input took 1.5 ns. In the sa_offset bench, decisions within about 1.5 mV of the threshold had not finished when sae fell, so dsa kept its previous value and the two ramp directions gave thresholds up to 2.9 mV apart.

At ss and -40 C the pfet_01v8 cross pair has a threshold of about 1.02 V and the nfet_01v8 cross pair about 0.75 V. Their sum is above the 1.62 V supply, so at its metastable point the latch runs in weak inversion with almost no gain.

The cross pair (xm9, xm10) is now pfet_01v8_lvt 3/0.35, with a threshold of about 0.50 V there. A 2 mV input now takes 0.48 ns and a 100 mV input at most 0.28 ns at ss_cold, and over 30 samples the two ramp thresholds lie within about 1 mV, the step of the ramp.
