# Read access of row 15 after a rewrite

A memory-test pattern read row 15 straight after writing 0s over its 1s and took 5.07 ns at ss_cold, while read_access gave 4.94 ns as its worst. read_access writes row 5 with 1s and row 10 with 0s, reads them in turn, then rewrites row 5 with 0s and reads it at once. The question was whether the 0.12 ns comes from row 15's place (the decode of address 1111, or the cell farthest from the sense amplifier) or from its data history.

## Runs

Each variant is a copy of `benches/read_access.sp` that includes its own stimulus, written by `benches/stimulus.py` with `read_access_ops()` replaced, and read by `benches/memory_post.py` with the same replacement. The copies sat in `build/rowvar/` with a configuration there that includes `signoff/edram.toml`, and each was run as `signoff sim build/rowvar/rowvar.toml BENCH --corner ss_cold --out build/rowvar/run_NAME`. The committed bench was run as `signoff sim signoff/edram.toml read_access --corner ss_cold --out build/runs/base_ss_cold`. Times are from the rising clock to the last Q at mid-supply.

| sequence | rewritten read (ns) | worst read (ns) |
|---|---|---|
| rows 5 and 10, row 5 rewritten (read_access) | 4.926 | 4.944 (row 10) |
| rows 15 and 0, row 15 rewritten | 4.926 | 4.926 |
| rows 0 and 15, row 0 rewritten | 4.926 | 4.926 |
| rows 0 and 15, row 15 rewritten with 0s over 0s | 4.926 | 4.926 |
| rows 15 and 0 with row 0 written first, row 15 rewritten | 4.925 | 4.925 |
| as above, with column 0 alone rewritten to 0 | 4.907 | 4.917 |
| rows 5 and 10, 0.2 ns step limit and bypass | 5.073 | 5.073 |
| rows 15 and 0 with row 0 written first, 0.2 ns step limit and bypass | 5.009 | 5.032 |

The same sequence gives the same rewritten read on rows 0, 5 and 15 to within 2 ps, and row 15 gives the same time whether it held 1s or 0s before the rewrite. Neither the place nor the history of row 15 costs the 0.12 ns.

## Cause

A read 0 reaches Q when QEN rises, four inverters after SAE, and SAE is timed by the replica path rather than by the selected row. With read_access's solver settings the bitline of a read 0 sat at least 240 mV above VREF at SAE in every run above, so the latch has decided before QEN rises. The row's decode, the cell's place and the 36 mV that a rewritten cell shares with the bitline (`share_mv`) therefore do not reach the access time. What moves it, by up to 25 ps, is the address change of the cycle. SAE and Q come later when the address registers switch in both directions at once, so the reads between rows 5 and 10 (two bits rising and two falling) are the slowest seen, and those between rows 15 and 0 (all four bits the same way) are faster.

The 5.07 ns is reproduced on read_access's own sequence by the solver settings of the checkerboard and workload decks, a 0.2 ns step limit with ngspice's bypass. These put SAE about 0.1 ns later and give 5.073 ns. Unless the memory test ran with read_access's 0.1 ns limit and without bypass, its 0.12 ns comes from the solver and not from the macro. The same settings also left 1.12 V as the stored 1 of row 15 (0.80 V with read_access's settings), so figures other than bits read should not be compared between those decks and read_access.

A first write to row 15 is a further hazard for a bench. With the pins of that write from time 0, the operating point already holds about 1.1 V on row 15's nodes, so `stored1_v` read 1.094 V in place of the 0.77 V that a write leaves.

## Fix

read_access keeps rows 5 and 10, which give the slowest reads at both solver settings, and its stimulus says why. Moving the rewrite to row 15 (with row 0 written first) was run at ss_cold and tt and would have weakened two rows of the specification at ss_cold:

| corner | rows | access_ns | rbl_margin_mv | share_mv | stored1_v |
|---|---|---|---|---|---|
| ss_cold | 5 and 10 | 4.944 | 240.8 | 36.9 | 0.769 |
| ss_cold | 15 and 0 | 4.925 | 240.5 | 39.4 | 0.799 |
| tt | 5 and 10 | 3.252 | 226.0 | 31.8 | 0.995 |
| tt | 15 and 0 | 3.232 | 226.3 | 40.5 | 0.979 |

The rows 5 and 10 were run as `signoff sim signoff/edram.toml read_access --corner ss_cold --out build/runs/base_ss_cold` and `--corner tt --out build/runs/base_tt`, and the rows 15 and 0 in the same way with the stimulus changed, into `build/runs/new_ss_cold` and `build/runs/new_tt`.
