# Checkerboard misread with a 0.3 ns step limit

To bring the CPU of a whole CI run under its budget, the checkerboard's step limit was raised from 0.1 ns. With 0.3 ns, `signoff sim signoff/edram.toml checkerboard --corner ss_cold` read 504 of 512 bits: in the read of row 7 the eight columns holding 0 came out as 1, with their bitlines 229 mV above VREF at SAE. The same run with 0.1 ns and with 0.2 ns read all 512 bits.

Cause: steps of 0.3 ns across the latch's regeneration resolve the decision wrongly, as in the notes on the sense latch time step and on the retention hold step.

Tried first: a grid source with a corner every 0.1 ns from 0.5 ns before each read edge to 6 ns after it, as in the retention benches, with a 0.5 ns limit elsewhere. It read every bit but took as long as the 0.1 ns limit (14,200 time points against 14,700), since the solver stays near 0.1 ns through the busy cycles anyway.

Fix: the checkerboard and the workload run with a 0.2 ns limit. Both read all 512 bits at every corner where they were run: the checkerboard at all five, the workload at tt. The printed margins of these two benches come out up to 18 mV lower than with 0.1 ns, and the workload's supply current moved by 0.4%. read_access, which gives the access and margin rows, keeps 0.1 ns.

Later: the checkerboard and the workload also run with ngspice's bypass option, which reuses a device's last evaluation while its terminal voltages stay within the solver's tolerances. Side by side with `signoff sim`, the checkerboard read 512 bits at tt, ss_cold and ff_hot with and without it, with margins within 0.6 mV (219.5 against 219.6, 239.3 against 238.7, 227.5 against 227.5 mV), in 12 to 16% less CPU time; the workload at tt gave 208.45 uA against 208.38 uA in the CI run. The retention benches keep it off (see the note on the retention hold step).
