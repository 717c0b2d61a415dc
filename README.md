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

Every figure below comes from the schematic (no block is drawn yet), with the PDK's models, junction areas on every device and estimated wire loads in the leaf blocks. They were printed by the whole `signoff run signoff/edram.toml` described under "Sign-off run" below.

RESULTS_TABLE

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

CPU_TABLE

## Documents

- `doc/design_notes.rst`: how the sizes follow from the characterisation tables.
- `doc/design_review.rst`: the findings of the plan's review and the run that covers each.
- `doc/notes/`: design failures met on the way, with cause and fix.
