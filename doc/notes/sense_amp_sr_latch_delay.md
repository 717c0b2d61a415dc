# Sense amplifier SR latch delay

With a NAND SR latch behind the two latch output inverters, sae to dsa took 373 ps for a rising and 415 ps for a falling dsa at ss_cold with a 100 mV input, against a target of about 350 ps.

A falling dsa went through two NAND delays after lpb, and each NAND had a stacked NMOS pull-down at 1.62 V and -40 C.

The NAND pair was replaced by set and clear devices on dsa and dsab (xm19 to xm22), driven by lnb, lp, lpb and ln, with a minimum-size cross-coupled keeper. Every transition now needs one gate after the latch, and the keeper holds dsa through the reset phase. This alone gave 355 ps and 343 ps, and with the latch tail widened to 4 um and the cross pair to 2 um the delay fell to 262 ps and 246 ps.
