# Hosgain gain-cell eDRAM

Hosgain is a 256-bit gain-cell eDRAM macro of 16 rows by 16 columns on SKY130, the sample buffer of a wearable biosignal chip. It reads or writes one 16-bit word in every 20 ns cycle at 50 MHz and delivers a read word within 6 ns of the rising clock edge, from 1.62 V to 1.98 V and -40 C to 85 C. The clock and the sense reference VREF come from the chip. The cell is a three-transistor gain cell with a 3 um by 3 um MIM storage capacitor, in which a long standard-threshold write device keeps leakage off the storage node and a wide, long low-threshold read device gives read current from a stored 1 that has lost a threshold.

This cut of the design is the analog core on transistors, as hand-written SPICE, with one column drawn by a gdstk script: its cell, precharge, sense amplifier and write driver are extracted from their layouts and simulated so in every bench. A real-number SystemVerilog model of the macro (`model/`) takes every parameter from simulations of single blocks at the corner of its run, and gives the macro's read access and retention in Icarus. The refresh sequencer (`rtl/refresh_sequencer.sv`) is SystemVerilog on sky130_fd_sc_hd in front of the core. It takes one clock edge in fifteen to refresh the row under a 4-bit pointer, so every row is read and written back every 4.8 us at 50 MHz. Only its power-on reset stops that schedule, so a warm reset from the user never delays a refresh. It goes through the kit's stock OpenROAD flow in the build.

## Block diagram

```
   CLK  POR_N RST_N REQ WE ADDR[3:0]   DIN[15:0]          READY
    |     |         |                      |                 ^
    |   +-v---------v----------------------v-----------------+--+
    +-->| refresh_sequencer (sky130_fd_sc_hd)                   |
    |   | slot counter, one refresh edge in 15, 4-bit row       |
    |   | pointer, registered outputs, power-on and warm resets |
    |   +---+------------------------------------+--------------+
    |       | CE WE REF A[3:0]                   | D[15:0]
    |   +---v------------------+  clkr        +--v------------------------+
    +-->| timing_control       |------------->| 16 data registers (dff)   |
   CLK  | input registers      |              +-------------+-------------+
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

The figures below come from the PDK's models with junction areas on every device, and those of the model from the real-number model with parameters simulated from the blocks in the same run. The four leaves of the column (`edram_cell`, `rbl_precharge`, `sense_amp`, `write_driver`) are simulated from their extracted layouts (Magic, capacitance only), and the row decoder, wordline drivers, control and registers from their schematics with estimated wire loads. In the workload the sequencer runs as its routed gate netlist on the kit's cells, each extracted from the kit's layout, with the routed nets' capacitance from the flow, and in the checkerboard as its RTL through d_cosim. The sign-off tool prints such rows as "met on the schematic", because some blocks are still schematics. The table is the `spec` table of the whole `signoff run signoff/edram.toml` in the last `.ci/run` on a clean clone of commit 9d3253a on 2026-12-26, which exited 0 with SIGNOFF PASS for `edram`, `leaves` and `column` and an empty `signoff/pending`. Against the CI run of d834b24, the npc over the write driver's lower gate pads now encloses every poly licon by 0.1 um, which leaves the extracted write driver the same netlist, and the last row (the kit's rule licon.15 on the drawn blocks) is new. Every other figure of the table is the same as in that run. "Where" is the corner (and Monte Carlo sample) of the worst figure. "Least" and "Greatest" span every corner and sample run for the row. The rows of the sequencer's reset and flow are judged once, under the name of the typical corner: the reset test has no corner, the flow's slack and limit rows take the worse of its slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, and the DRC and antenna rows read the one routed layout. The licon.15 row reads the one drawn GDS of each leaf and of the column.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole macro, seeded random words in 16 writes and 16 reads twice over, alternating at 50 MHz with refresh cycles, all 512 bits correct | at least 512 | 512 | bits | tt | 512 | 512 | met, column leaves and sequencer cells extracted |
| whole macro, checkerboard then its inverse, writes and reads alternating at 50 MHz, all 512 bits correct | at least 512 | 512 | bits | tt | 512 | 512 | met, column leaves extracted, sequencer RTL through d_cosim |
| clock to latched data, worst of a 0 and a 1, column extracted once drawn | at most 6 | 4.9429 | ns | ss_cold | 2.4514 | 4.9429 | met, column leaves extracted |
| read bitline distance from the reference when the latch fires, worst of a 0 and a 1 | at least 100 | 217.31 | mV | ff_hot | 217.31 | 241.26 | met, column leaves extracted |
| input offset of the sense amplifier, untrimmed, extracted latch once drawn | at most 15 | 9.9257 | mV | sf_hot, sigma of 30 samples | 7.3257 | 9.9257 | met, latch extracted |
| both states read correctly after a 10 us hold with the write bitline at the opposite value and the wordlines idle | at most 0 | 0 | bits | ff_hot sample 1 | 0 | 0 | met, column leaves extracted |
| as retention, after a 40 us hold | at most 0 | 0 | bits | ff_hot sample 1 | 0 | 0 | met, column leaves extracted (stretch) |
| average supply current over the workload run, refresh running | at most 300 | 265.87 | uA | tt | 265.87 | 265.87 | met, column leaves and sequencer cells extracted |
| read access of the real-number model against the transistors | at most 15 | 3.6611 | % | tt | 3.6611 | 3.6611 | met, model from extracted leaves and schematic control |
| self-checking bench of the refresh sequencer around the macro model | at most 0 | 0 |  | tt | 0 | 0 | met, RTL around the model characterised from extracted leaves and schematic control |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met, RTL with the kit's clock gate model, clock gate enables counted too |
| routing violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met, routed netlist of the flow |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | 0.5421 | ns | tt | 0.5421 | 0.5421 | met, routed netlist of the flow, slow and fast Liberty |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1409 | ns | tt | 0.1409 | 0.1409 | met, routed netlist of the flow, slow and fast Liberty |
| rows starting from decayed levels are refreshed back to written levels and read correctly before any rewrite | at most 0 | 0 | bits | tt | 0 | 0 | met, column leaves extracted |
| Q at the end of each refresh cycle still holds the last user read | at most 0 | 0 | bits | tt | 0 | 0 | met, column leaves extracted |
| a written 1 on the storage node after the write window, at least the gate voltage the read device is sized for | at least 0.72 | 0.75508 | V | fs_cold | 0.75508 | 1.2276 | met, column leaves extracted |
| read access of the real-number model, the specification's limit on read access | at most 6 | 3.1299 | ns | tt | 2.4272 | 3.1299 | met, model from extracted leaves and schematic control |
| time from a write until the first bit of the model reads wrong, every write bitline held opposite to its column's data | at least 1000 | 2726.4 | us | sf_hot | 2726.4 | 4390.9 | met, model from extracted leaves and schematic control |
| worst setup slack from GATE to CLK of the write data's clock gate over the slow and fast corners, 5% derate | at least 0 | 0.5421 | ns | tt | 0.5421 | 0.5421 | met, routed netlist of the flow, slow and fast Liberty |
| worst hold slack from GATE to CLK of the write data's clock gate over the slow and fast corners, 5% derate | at least 0 | 0.5667 | ns | tt | 0.5667 | 0.5667 | met, routed netlist of the flow, slow and fast Liberty |
| front-end, back-end and grid errors of the routed block's GDS in the kit's KLayout deck | at most 0 | 0 | errors | tt | 0 | 0 | met, routed layout of the flow |
| nets of the routed block that break the kit's antenna rules (check_antennas on the final database) | at most 0 | 0 | nets | tt | 0 | 0 | met, routed layout of the flow |
| pins over their Liberty slew limit at the worse of the slow and fast corners | at most 0 | 0 | pins | tt | 0 | 0 | met, routed netlist of the flow |
| pins over their Liberty capacitance limit at the worse of the slow and fast corners | at most 0 | 0 | pins | tt | 0 | 0 | met, routed netlist of the flow |
| pins that drive more than the fanout limit of 10 set in flow/constraint.sdc, at the worse of the slow and fast corners | at most 0 | 0 | pins | tt | 0 | 0 | met, routed netlist of the flow |
| licons on poly that npc encloses by less than 0.1 um in the drawn leaves and column, the kit's rule licon.15 | at most 0 | 0 | errors | tt | 0 | 0 | met, drawn GDS of the four leaves and the column |

The model bench runs at tt, ff_hot and sf_hot. Its read access is 3.130 ns at tt against 3.249 ns from read_access on the transistor core in the same bench, and its retention at 1.98 V and 85 C is 4.39 ms with the kit's ff models and 2.73 ms with its sf models, against the 1 ms that the datasheet will state. At tt no bit failed within the last checkpoint of 102 ms. The parameters at each corner, the retention from -40 C to 85 C (`make model-records`) and the planted fault that the row `model_access` catches are in `doc/design_notes.rst`. The rows from the clock gate's slack down are the project's own, not the specification's. The workload with the routed sequencer is also recorded at ss_cold (512 bits, 228.37 uA) and ff_hot (512 bits, 352.94 uA, where the specification sets no current limit) outside CI (`make workload-records`, in `doc/design_notes.rst`).

The drawn blocks are judged alone in `signoff/leaves.toml` and `signoff/column.toml` (same CI run), each on its own extracted netlist at the five corners:

| Block | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| `edram_cell` | read current into a bitline held at the supply, after a write of 1 | at least 15 uA | 26.5 uA | fs_cold | met, extracted |
| `rbl_precharge` | 40 fF bitline restored from 0 V to within 50 mV of the supply | at most 1 ns | 0.764 ns | ss_cold | met, extracted |
| `sense_amp` | wrong decisions with the bitline 100 mV on either side of VREF | at most 0 | 0 | all corners | met, extracted |
| `write_driver` | write enable to the write bitline at 90% of its swing | at most 1 ns | 0.794 ns | ss_cold | met, extracted |
| `edram_column` | a 1 and a 0 written and read back in the cell farthest from the sense amplifier | at most 0 bits | 0 | all corners | met, extracted |

Every leaf and the column pass DRC in the kit's KLayout deck `sky130A_mr.drc` and in Magic's full rules, and LVS. That deck checks npc around a licon on poly only inside areaid:core, so the bench `poly_licon_npc` runs the kit's rule licon.15 (npc encloses a poly licon by 0.1 um) alone on every drawn leaf and the column, in the row `drawn_poly_licon_npc` of `signoff/edram.toml` (`doc/notes/write_driver_npc_enclosure.md`). The sense amplifier's input pair is drawn B A A B with poly-only dummies at its ends, so that neither drain carries extra junction (`doc/notes/sense_amp_layout_offset.md`). Its extracted latch has a mean offset of 24.5 to 38.5 mV at the five corners, the one-sided kickback of the macro's loading (35 mV for the schematic at tt), and a sigma of 7.3 to 9.9 mV over 30 samples. A VREF sweep (`make vref-sweep`, in `doc/design_notes.rst`) still reads every bit with 7.0 mV of margin at ff_hot and 21.1 mV at ss_cold, the last points of the sweep.

## Layout

`make layout` runs `layout/column.py`, which writes the GDS of each leaf and of `edram_column` into `build/layout/` (never committed). Areas are the `CELL.area_um2` figures of the sign-off run:

| block | size (um) | area (um2) |
|---|---|---|
| `edram_cell` | 4.6 x 4.75 | 21.85 |
| `rbl_precharge` | 4.6 x 2.9 | 13.50 |
| `sense_amp` | 4.6 x 22.75 | 104.63 |
| `write_driver` | 4.6 x 5.97 | 27.12 |
| `edram_column` (16 bits) | 4.6 x about 109 | 500.82 |

The array of cells holds 45,800 bits per square millimetre (one bit in 21.85 um2), and the drawn column, with its periphery, 31,900 (16 bits in 500.82 um2). `doc/plots/edram_column.png` and `doc/plots/sense_amp.png` are drawn from the GDS by `doc/plots/layout.py` (`make plots`).

## Quick start

The machine needs ngspice (with its XSPICE code models and the `ivlng` library of d_cosim), Icarus Verilog (`iverilog` and `vvp`, version 12 or later for its SystemVerilog reals), Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with NumPy, make and patch, and the project's sign-off command `signoff` on the PATH, with the SKY130 PDK under `$PDK_ROOT`. Each command below installs the Python packages it uses.

| task | command |
|---|---|
| run the main job, the whole-core workload at the typical corner | `make workload` |
| pass the tests | `make test` |

`make setup` installs pytest and gdstk at pinned versions, `make layout` draws the column, and `make sequencer-netlist` runs the sequencer's flow (`make flow`, about 80 CPU seconds) and converts its routed netlist for ngspice. `make workload` runs both first, since the drawn leaves are simulated from their layouts and the sequencer from its routed gates. `make test` builds the sequencer's netlist too, and runs the tests of the project's own scripts (stimulus, measurement, characterisation, the model and its runner, the setup and hold search, the sequencer's schedule, benches and flow report, the netlist converter, the licon.15 bench). `make build` runs the flow and compiles the sequencer's RTL for d_cosim (`make sequencer-cosim`). `make signoff` runs the whole sign-off, and `.ci/run` runs the tests and then `signoff run` on every configuration in `signoff/`. `make crossings`, `make vref-sweep`, `make setup-hold` and `make sequencer-records` (both in `records/edram.toml`), `make workload-records` and `make model-records` run outside CI, and their results are recorded in the documents with the command that made them.

## Sign-off

`signoff` is a tool that the project needs and does not contain. It judges three configurations: `signoff/leaves.toml` and `signoff/column.toml` hold the drawn blocks (DRC, LVS, extraction and one bench each), and `signoff/edram.toml` holds the macro. It judges the benches of `signoff/edram.toml` (the transistor benches and the model bench) against the locked limits of the specification in `signoff/edram.limits.toml`, at the corners tt, ss_cold, ff_hot, fs_cold and sf_hot, with 30 fixed-seed mismatch samples where a row asks for them. Only a run whose last line is SIGNOFF PASS is signed off. A run whose last line is SIGNOFF OPEN has every failure listed in `signoff/pending`, which CI prints.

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
| `edram_model` | `model/edram_model.sv` | real-number model of the macro, its parameters written by `model/edram_params.py` from `model/characterisation.py` |
| `refresh_sequencer` | `rtl/refresh_sequencer.sv` | slot counter, row pointer, registered outputs to the macro, write data behind the kit's clock gate; routed by `flow/run.sh` |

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

CE, WE, REF, A and D are captured at the rising edge of CLK by registers whose clock runs four inverters behind CLK. A read runs while CLK is high and a write, or the write-back of a refresh, while CLK is low. The inputs of every bench change 5 ns after a rising edge and stay still for 15 ns. On the whole transistor core every input has a setup time of -0.141 ns and a hold time of 0.399 ns against CLK, the largest of the five corners (`make setup-hold`, table in `doc/design_notes.rst`).

## Refresh sequencer

| pin | direction | function |
|---|---|---|
| CLK | in | the macro's clock |
| POR_N | in | power-on reset, synchronous, active low: starts the refresh schedule |
| RST_N | in | warm reset, synchronous, active low: clears the user side only |
| REQ | in | a request in this cycle |
| WE | in | 1 writes DIN, 0 reads into Q |
| ADDR[3:0] | in | row address |
| DIN[15:0] | in | write data |
| READY | out | a request in this cycle is taken at the coming edge |

Every input (POR_N, RST_N, REQ, WE, ADDR and DIN) has a setup time of 3.5 ns before the rising edge of CLK at the sequencer's registers and must hold 0.2 ns after it. The setup time is set by the paths into the enable of the write data's clock gate, RST_N the worst of them, at the slow corner of the flow (`doc/design_notes.rst`, Flow). At the slow corner's clock latency of 1.17 ns that is about 2.3 ns before CLK rises at the pin. READY settles within 10 ns of the rising edge.

The slot counter makes one edge in fifteen a refresh slot. At that edge the sequencer loads the macro's inputs with CE and REF set and A from its row pointer, and steps the pointer. READY is low in the cycle that ends on a refresh slot, and the user keeps its request on its pins until the next edge, which takes it. A request is taken at an edge where POR_N, RST_N, READY and REQ are high, and reaches the macro one edge later, since every output to the macro comes from a register.

One edge with POR_N low sets the slot counter and the row pointer to 0, sets READY and clears every output. The macro's contents are undefined after it, and the first refresh slot is the 15th edge after it. An edge with RST_N low takes no request and loads 0 into the write data, and nothing else: the slot counter and the pointer keep counting and READY keeps falling before each refresh slot, so the refresh goes on through a warm reset of any length, and the user's data survive it. Every row is refreshed every 240 cycles (4.8 us), and within 241 cycles of the power-on reset.

The benches run the sequencer in three views:

| bench | view of the sequencer | corners |
|---|---|---|
| `sequencer_bench` | RTL in Icarus around the real-number model | tt |
| `sequencer_reset` | RTL alone in Icarus | none |
| `sequencer_flow` | the reports of the stock OpenROAD flow run in the build | slow and fast Liberty |
| `workload` | the routed gate netlist on the kit's cells as transistors, extracted from the kit's layout, with the routed nets' capacitance, on the macro's supply | tt |
| `checkerboard` | RTL in Icarus through ngspice's d_cosim, its outputs through 500 ohm with 0.2 ns edges | all five |
| `refresh`, `read_access`, `retention` | none, the bench drives the macro's pins | all five |

## Benches

| bench | circuit | prints |
|---|---|---|
| `checkerboard` | the sequencer's RTL through d_cosim and the whole core, checkerboard then its inverse in all rows, writes and reads alternating, refreshes from the sequencer | `bits_correct`, `margin_mv` |
| `workload` | the sequencer's routed gates and the whole core on one supply, seeded random words, a refresh in every 15 cycles from the sequencer | `bits_correct`, `idd_ua`, `q_hold_errors`, `margin_mv` |
| `sequencer_bench` | the sequencer's RTL around the real-number model, characterised at tt, a power-on reset, then seeded random traffic with 18 warm resets ending on every slot phase | `failures`, `reads_checked`, `release_phases_covered`, `longest_refresh_gap_us` |
| `sequencer_reset` | the sequencer's RTL alone from unknown inputs, a power-on reset edge, traffic, a warm reset with unknown requests, traffic | `unknown_outputs` (unknown output bits and clock gate enables) |
| `sequencer_flow` | the reports of the sequencer's flow in the build | `route_violations`, `setup_slack_ns`, `hold_slack_ns`, `gate_setup_slack_ns`, `gate_hold_slack_ns`, `drc_errors`, `antenna_violations`, `slew_violations`, `capacitance_violations`, `fanout_violations` |
| `read_access` | whole core, a row of 1s and a row of 0s that differ in every address bit, read in turn, then the row of 1s rewritten with 0s and read at once | `access_ns`, `rbl_margin_mv`, `wbl_move_mv`, `stored1_v`, `share_mv` |
| `retention`, `retention_40us` | two columns, eight rows of 1s and 0s held with the write bitlines opposite and the clock stopped | `bit_errors`, `margin_mv` |
| `refresh` | two columns, four rows starting at decayed levels in mixed data, refreshed and read back | `refresh_errors`, `restore_mv`, `margin_mv` |
| `sa_offset` | sense amplifier alone, loaded as in the macro, slow differential ramp in both directions | `offset_mv` |
| `model` | the blocks simulated alone for the model's parameters, then the model in Icarus on read_access's operations and a retention run; at tt also read_access on the transistor core | `access_ns`, `margin_mv`, `retention_us`, `access_error_pct` (tt) |
| `cell_read` | the cell alone, written through its write device and read into a bitline held at the supply | `one_ua`, `zero_ua` |
| `precharge` | the precharge device restoring 40 fF from 0 V | `restore_ns` |
| `sa_decide` | sense amplifier alone, bitline 100 mV under, over, then under VREF | `decide_ns`, `errors` |
| `wbl_drive` | write driver alone into 25 fF, a write of 1, d toggling with the latch closed, a write of 0 | `settle_ns`, `hold_mv` |
| `column_far` | the drawn column alone, a 1 and a 0 written and read in row 15 | `bit_errors`, `margin_mv` |
| `poly_licon_npc` | the GDS of every drawn leaf and the column, the kit's rule licon.15 alone in KLayout (`benches/poly_licon_npc.drc`) | `errors`, and `BLOCK_errors` and `BLOCK_poly_licons` for each block |

Every bench drives its inputs through 500 ohm with 0.2 ns edges, CLK through 200 ohm and VREF through 1 kOhm, and loads every Q with 10 fF and a minimum inverter. In the checkerboard and the workload those inputs are the sequencer's user side (POR_N and RST_N low for the first edge, then requests held through each cycle with READY low), and the macro's CE, WE, REF, A and D come from the sequencer: in the workload straight from its gates, in the checkerboard from d_cosim through the same 500 ohm and 0.2 ns edges, 5 ns after each rising edge. The macro sees a request one edge after the user, so both benches run two cycles longer than their operations. The stimulus of the memory benches is written by `benches/stimulus.py` into `benches/stim/` (generated files, committed beside their generator) and the figures are computed from the saved waveforms by `benches/memory_post.py`, and those of the block benches by `benches/leaf_post.py`.

## CPU time

Every deck records the CPU seconds of its own ngspice process with `benches/cpu_time.py` (`cpu_seconds.txt` in its run folder), the model and sequencer benches record those of their ngspice and Icarus children, `poly_licon_npc` those of its KLayout runs, and `python3 benches/cpu_table.py build/signoff/edram` sums them after a sign-off run. The table below was summed from the last CI run above (commit 9d3253a), in which `signoff` ran its decks in parallel on the machine's eight cores. The whole `.ci/run` took 53.4 minutes of wall time and 318.4 CPU minutes (18,850 s user and 253 s system, from `/usr/bin/time` around `.ci/run`). That is over the 200 CPU minutes that CI may take on two cores, and it is not met on this host. The column "before" is the CI run of d834b24 (191.6 CPU minutes for the whole `.ci/run`), on another host. The decks did not change between the two runs, and on this run's host the unchanged decks took 164.0 CPU minutes against 91.1 (read_access, refresh, retention, retention_40us, sa_offset and the model), 1.8 times as long, the checkerboard 1.57 times and the workload 1.52 times. The workload's one run took 29.5 CPU minutes here and 32.7 in the CI run of bce8a6d on the same host, so its bench sets a run limit of 60 minutes in place of the sign-off's default of 30. The CPU time of the same deck also moves by about a fifth with the machine's load, so a figure near the budget should be read with that spread.

| bench | runs | CPU minutes | before |
|---|---|---|---|
| checkerboard | 5 | 94.7 | 60.5 |
| model | 3 | 7.3 | 5.2 |
| poly_licon_npc | 1 | 0.3 | not run |
| read_access | 5 | 17.6 | 10.9 |
| refresh | 5 | 5.1 | 2.8 |
| retention | 60 | 71.3 | 36.2 |
| retention_40us | 30 | 32.7 | 20.4 |
| sa_offset | 150 | 30.0 | 15.6 |
| sequencer_bench | 1 | 2.6 | 1.5 |
| sequencer_flow | 1 | 0.0 | 0.0 |
| sequencer_reset | 1 | 0.0 | 0.0 |
| workload | 1 | 29.5 | 19.4 |
| block benches of `leaves` and `column` | 25 | 0.6 | 0.3 |
| total | 288 | 291.7 | 172.8 |

The planted faults reran their benches for 2.1 minutes (`pointer_skips_row_15`, 1.6 before), 4.4 minutes (`refresh_writes_data`, 2.7 before), 9.7 minutes (`sense_delay_stage_long`, 7.5 before), under a second (`write_data_reset_left_out`) and 0.3 minutes of KLayout (`write_driver_npc_short`, new). The flow in the build took 2.1 CPU minutes (124.8 s, of which 9.0 s for the KLayout DRC, `build/flow/time.txt`). The rest is the tests (191 s of wall time for 502 tests), DRC, LVS and extraction, and Icarus in the model and sequencer benches.

The sequencer's share in this run is the workload's gates, the checkerboard's d_cosim, the sequencer's three benches, its two faults and the flow. The licon.15 bench and its fault add 0.6 CPU minutes of KLayout, about 3.5 s for each GDS that they read.

## Documents

- `doc/design_notes.rst`: how the sizes follow from the characterisation tables, the real-number model and its parameters, and the setup and hold times of the inputs.
- `doc/design_review.rst`: the findings of the plan's review and the run that covers each.
- `doc/crossings.rst`: the crossings of supply, temperature and passives, and what each block did there.
- `doc/notes/`: design failures met on the way, with cause and fix.
