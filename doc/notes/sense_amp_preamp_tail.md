# Sense amplifier preamp tail

The first cut of `sense_amp` decided wrongly with a 100 mV input at ss_cold (1.62 V, -40 C). With inp 100 mV above inn, dsa came out 1.

The preamp tail (xm3) was 2 um wide and emptied fp and fn in about 50 ps, before the latch tail had turned on. By the time the latch regenerated, both intermediate devices (xm13, xm14) were off, and the decision was set by gate-drain coupling from fp and fn into lp and ln rather than by the input.

The tail was narrowed to 0.7 um. fp and fn now fall over about 150 ps, so their difference still steers lp and ln while the latch starts, and every corner decides correctly.
