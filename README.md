# Hosgain gain-cell eDRAM

Hosgain is a 256-bit gain-cell eDRAM macro of 16 rows by 16 columns on SKY130, the sample buffer of a wearable biosignal chip. It reads or writes one 16-bit word in every 20 ns cycle at 50 MHz and delivers a read word within 6 ns of the rising clock edge, from 1.62 V to 1.98 V and -40 C to 85 C. The clock and the sense reference VREF come from the chip. The cell is a three-transistor gain cell with a 3 um by 3 um MIM storage capacitor, in which a long standard-threshold write device keeps leakage off the storage node and a wide, long low-threshold read device gives read current from a stored 1 that has lost a threshold.

This cut of the design is the analog core on transistors, as hand-written SPICE, working at every corner of the specification. The refresh sequencer, the real-number model and the drawn column are not built yet and stand in `signoff/pending`.

## Block diagram

```
        CLK CE WE REF A[3:0]                        D[15:0]
              |                                        |
   +----------v-----------+  clkr        +-------------v-------------+
   | timing_control       |------------->| 16 data registers (dff)   |
   | input registers      |              +-------------+-------------+
   | replica decode path  |  PRE_B SAE QEN WEN SEL     |
   | fixed sense delay    |----------------------+     |
   +---+-------------+----+                      |     |
       | RA[3:0]     | RDEN WREN                 |     |
   +---v---------+ +-v----------------+  RWL  +--v-----v-------------------------+
   | row_decoder |-> wordline_driver  |------>| 16 x edram_column                |
   | 2-bit pre-  | | x16              |  WWL  |   16 x edram_cell (3T1C)         |
   | decode, NAND| +------------------+------>|   rbl_precharge, sense_amp,      |
   +-------------+                            |   write_driver                   |
                                              +--+----------------------+--------+
                                                 |                      |
                              VREF --+-- 0.6 pF MIM                  Q[15:0]
```

## Results

Every figure below comes from the schematic (no block is drawn yet), with the PDK's models, junction areas on every device and estimated wire loads in the leaf blocks. The table is the `spec` table printed by the whole `signoff run signoff/edram.toml` (see "Sign-off" below), run from a clean clone under `.ci/run` on 2026-12-24, which ended in SIGNOFF OPEN: every row built is met on the schematic, and the six rows marked "not measured" belong to the real-number model and the refresh sequencer, which are not built yet and stand in `signoff/pending`. "Where" is the corner (and Monte Carlo sample) of the worst figure; "Least" and "Greatest" span every corner and sample run for the row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro, seeded random words in 16 writes and 16 reads twice over, alternating at 50 MHz with refresh cycles, all 512 bits correct | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| whole macro, checkerboard then its inverse, writes and reads alternating at 50 MHz, all 512 bits correct | at least 512 | 512 | bits | tt | 512 | 512 | met on the schematic |
| clock to latched data, worst of a 0 and a 1, column extracted once drawn | at most 6 | 4.4637 | ns | ss_cold | 2.2391 | 4.4637 | met on the schematic |
| read bitline distance from the reference when the latch fires, worst of a 0 and a 1 | at least 100 | 180.69 | mV | ff_hot | 180.69 | 247.88 | met on the schematic |
| input offset of the sense amplifier, untrimmed, extracted latch once drawn | at most 15 | 11.153 | mV | sf_hot, sigma of 30 samples | 9.6239 | 11.153 | met on the schematic |
| both states read correctly after a 10 us hold with the write bitline at the opposite value and the wordlines idle | at most 0 | 0 | bits | ff_hot sample 1 | 0 | 0 | met on the schematic |
| as retention, after a 40 us hold | at most 0 | 0 | bits | ff_hot sample 1 | 0 | 0 | met on the schematic (stretch) |
| average supply current over the workload run, refresh running | at most 300 | 174.39 | uA | tt | 174.39 | 174.39 | met on the schematic |
| read access of the real-number model against the transistors | at most 15 |  | % |  |  |  | not measured |
| self-checking bench of the refresh sequencer around the macro model | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing violations after detailed route | at most 0 |  |  |  |  |  | not measured |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| rows starting from decayed levels are refreshed back to written levels and read correctly before any rewrite | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Q at the end of each refresh cycle still holds the last user read | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| a written 1 on the storage node after the write window, at least the gate voltage the read device is sized for | at least 0.72 | 0.7666 | V | fs_cold | 0.7666 | 1.2427 | met on the schematic |

## Quick start

The machine needs ngspice, Python 3.11 with NumPy, make and patch, and the project's sign-off command `signoff` on the PATH, with the SKY130 PDK under `$PDK_ROOT`. Each command below installs the Python packages it uses.

| task | command |
|---|---|
| run the main job, the whole-core workload at the typical corner | `make workload` |
| pass the tests | `make test` |

`make test` runs the tests of the project's own scripts (stimulus, measurement, characterisation). `make signoff` runs the whole sign-off, and `.ci/run` runs the tests and then `signoff run` on every configuration in `signoff/`.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It judges the benches of `signoff/edram.toml` against the locked limits of the specification in `signoff/edram.limits.toml`, at the corners tt, ss_cold, ff_hot, fs_cold and sf_hot, with 30 fixed-seed mismatch samples where a row asks for them. Only a run whose last line is SIGNOFF PASS is signed off. A run whose last line is SIGNOFF OPEN has every failure listed in `signoff/pending`, which CI prints.

## Blocks

| block | file | function |
|---|---|---|
| `edram_cell` | `cells/edram_cell.spice` | write device, storage capacitor, read device and read select |
| `rbl_precharge` | `cells/rbl_precharge.spice` | PMOS holding RBL at VDD while PRE_B is low |
| `sense_amp` | `cells/sense_amp.spice` | double-tail latch against VREF, SR latch (DSA), Q latch loaded in user reads only |
| `write_driver` | `cells/write_driver.spice` | data or DSA select, write latch open only in the write window, WBL inverter |
| `row_decoder` | `cells/row_decoder.spice` | 2-bit predecoders and a NAND per row |
| `wordline_driver` | `cells/wordline_driver.spice` | one row's RWL and WWL drivers |
| `timing_control` | `cells/timing_control.spice` | clock phases, input registers, replica decode path, sense delay, read and write enables |
| `dff` | `cells/dff.spice` | transmission-gate flop with a reset on its slave, used for every register and the replica |
| `edram_column` | `netlist/edram_column.spice` | 16 cells, precharge, sense amplifier and write driver |
| `edram_core` | `netlist/edram_core.spice` | the macro |
| `edram_pair` | `netlist/edram_pair.spice` | the macro cut to two columns, for the retention and refresh benches |

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 50 MHz, 50% duty |
| CE | in | the cycle does something |
| WE | in | 1 writes D, 0 reads into Q |
| REF | in | refresh: read the row, then write the sensed word back |
| A[3:0] | in | row address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next user read |
| VREF | in | sense reference, VDD - 0.3 V |
| VDD, VSS | supply | 1.62 V to 1.98 V |

CE, WE, REF, A and D are captured at the rising edge of CLK by registers whose clock runs four inverters behind CLK. A read runs while CLK is high and a write, or the write-back of a refresh, while CLK is low. The inputs of every bench change 5 ns after a rising edge and stay still for 15 ns. The core's setup and hold times are not characterised yet.

## Benches

| bench | circuit | prints |
|---|---|---|
| `checkerboard` | whole core, checkerboard then its inverse in all rows, writes and reads alternating | `bits_correct`, `margin_mv` |
| `workload` | whole core, seeded random words, a refresh cycle in every 15 with rows in order | `bits_correct`, `idd_ua`, `q_hold_errors`, `margin_mv` |
| `read_access` | whole core, a row of 1s and a row of 0s that differ in every address bit, read in turn | `access_ns`, `rbl_margin_mv`, `wbl_move_mv`, `stored1_v` |
| `retention`, `retention_40us` | two columns, eight rows of 1s and 0s held with the write bitlines opposite and the clock stopped | `bit_errors`, `margin_mv` |
| `refresh` | two columns, four rows starting at decayed levels in mixed data, refreshed and read back | `refresh_errors`, `restore_mv`, `margin_mv` |
| `sa_offset` | sense amplifier alone, slow differential ramp in both directions | `offset_mv` |

Every bench drives its inputs through 500 ohm with 0.2 ns edges, CLK through 200 ohm and VREF through 1 kOhm, and loads every Q with 10 fF and a minimum inverter. The stimulus of the memory benches is written by `benches/stimulus.py` into `benches/stim/` (generated files, committed beside their generator) and the figures are computed from the saved waveforms by `benches/memory_post.py`.

## CPU time

Every deck records the CPU seconds of its own ngspice process with `benches/cpu_time.py` (`cpu_seconds.txt` in its run folder), and `python3 benches/cpu_table.py build/signoff/edram` sums them after a sign-off run. The table below was summed from the same CI run as the results, in which `signoff` ran its decks in parallel, at a load of about eight on the machine's eight cores.

| bench | runs | CPU minutes |
|---|---|---|
| checkerboard | 5 | 59.8 |
| read_access | 5 | 6.3 |
| refresh | 5 | 2.3 |
| retention | 60 | 46.3 |
| retention_40us | 30 | 30.4 |
| sa_offset | 150 | 9.8 |
| workload | 1 | 12.8 |
| total | 256 | 167.7 |

A whole-core run (checkerboard at one corner, or the workload) took 11.7 to 12.8 CPU minutes, under 15 minutes. A retention sample took 37 to 54 CPU seconds (a 40 us sample 49 to 69 s) with the machine fully loaded, while the same ff_hot sample took 20 CPU seconds run alone; so under a full CI load some 10 us samples run past the 45 s aimed for. The hold itself is cheap (about 530 of a sample's 3400 time points, with the 20 ns step limit): most of a sample's time goes into its eight write and eight read cycles.

## Documents

- `doc/design_notes.rst`: how the sizes follow from the characterisation tables.
- `doc/design_review.rst`: the findings of the plan's review and the run that covers each.
- `doc/notes/`: design failures met on the way, with cause and fix.
