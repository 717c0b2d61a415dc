# Reference loading in the model's decision deck

The latch's decision time for the model is taken from idle columns whose read bitline starts a set difference away from VREF and one SAE edge for all of them. The first deck fed VREF to twelve columns through the bench's 1 kOhm without the core's MIM capacitor. Every 1 at 10, 30 and 60 mV under VREF was decided as a 0 at tt.

## Cause

When SAE fires, the first stage of every latch pulls its inputs down through the input devices' channel charge. With no capacitor on VREF the twelve latches pulled the shared reference down by about 140 mV within 0.3 ns, far more than the differences under test, so the latches compared RBL with a reference that had already moved. In the core, VREF carries a 17 x 17 um MIM capacitor (about 0.6 pF), and the kickback of the 16 latches on it is common mode.

## Fix

The deck carries the core's MIM capacitor on VREF, and its 14 decision columns with two late-QEN columns make the 16 latches that fire together in the core. The differences inside the latch's own offset (a mean of 24 to 39 mV) may still go either way, so only right decisions are fitted, at least three of each polarity, and a wrong decision at 100 mV or more stops the bench.
