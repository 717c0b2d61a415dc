Design notes
============

The sizes of the macro come from the tables that ``design/characterise.py`` writes into ``design/tables``. The script sweeps the PDK's devices in ngspice at the five corners of the specification (tt, ss_cold, ff_hot, fs_cold, sf_hot) and writes gm/ID curves, the read current of the cell's read stack, the level that the write device stores in 8 ns, its leakage, and inverter delays. ``make tables`` writes them again, and ``make build`` checks that a fresh run gives the committed files. Every figure below was read from those tables, which come from the schematic-level models and no layout.

Cell
----

The cell is a 3T1C gain cell in which the write device and the read device have different thresholds. The write device MW is a standard-threshold nfet_01v8 of 0.42/0.5 um, whose long channel keeps subthreshold and DIBL leakage off the storage node. The read device MR is a wide, long nfet_01v8_lvt of 3/0.5 um. A narrow, short LVT device has almost the standard threshold in this PDK, so only the wide, long one gives the read current that a stored 1 of about 0.8 V needs at ss_cold. The read select MS (1/0.15 um) sits on the RBL side, so SN never sees the bitline swing. The storage capacitor CS is a 3 um by 3 um cap_mim_m3_1 (about 22 fF nominal) with its top plate on VSS.

.. list-table:: Read stack, MR 3/0.5 um under MS 1/0.15 um, RBL at VDD - 0.4 V, gate at 0.72 V
   :header-rows: 1

   * - Corner
     - Read current
   * - ss_cold
     - 20.2 uA
   * - fs_cold
     - 17.9 uA
   * - tt
     - 34.4 uA
   * - ff_hot
     - 47.8 uA
   * - sf_hot
     - 49.9 uA

The specification of the read path asks for at least 15 uA at the lowest written 1 at ss_cold (0.72 V). The ss_cold table gives 20.2 uA for 3/0.5 um at that gate voltage. The next smaller sizes in the table miss it (2/0.5 um gives 12.6 uA and 2/0.75 um gives 11.2 uA).

.. list-table:: Write device 0.42/0.5 um, stored 1 after 8 ns from 0 V, and leakage from a 1.3 V node with the gate at 0 V
   :header-rows: 1

   * - Corner
     - Level into 16 fF
     - Level into 25 fF
     - Leakage
   * - ss_cold
     - 0.811 V
     - 0.793 V
     - under 0.01 pA
   * - tt
     - 1.040 V
     - 1.019 V
     - 0.10 pA
   * - ff_hot
     - 1.261 V
     - 1.237 V
     - 4.5 pA
   * - sf_hot
     - 1.278 V
     - 1.254 V
     - 8.7 pA

The leakage is four orders of magnitude under the 0.25 nA that a 10 us hold allows, so retention does not size CS. A longer write device (0.42/0.8 um) leaks 15% less and stores the same level, which leaves room for the 40 us stretch row.

Read path
---------

Each column has one PMOS precharge device (1/0.15 um) and a double-tail sense latch whose NMOS input pair compares RBL with VREF. A read is inverting: a stored 1 pulls RBL down, so the latch reports a 1 when RBL is under VREF. The cycle is self-timed from the clock.

.. list-table:: Read sequence
   :header-rows: 1

   * - Step
     - Signal
     - Timing
   * - input registers
     - clkr
     - four inverters after CLK, then clock-to-q
   * - precharge released
     - PRE_B rises
     - with the read decode of the registers
   * - replica decode
     - RDEN rises
     - a replica flop (held reset through the low phase), a copy of a predecode gate, its driver and a row gate, then the enable gate
   * - fixed sense delay
     - SAE rises
     - seven long-channel inverters (0.42/0.5 and 0.84/0.5 um) and a two-stage driver after the replica
   * - wordline closed
     - RDEN falls
     - three inverters after SAE
   * - data to Q
     - QEN rises
     - four inverters after SAE, in user reads only
   * - precharge back on
     - PRE_B falls
     - seven inverters after SAE

The long-channel inverter into a load of one gate takes 293 ps (rise) and 160 ps (fall) at ss_cold, which sets the sense delay. The read_access bench measures the whole path.

Write path
----------

The write driver selects the data register or, in a refresh, the sensed bit DSA. A latch that is open only while WEN is high follows, then an inverter of 1/0.15 and 2/0.15 um drives WBL. WEN is the low phase of the clock in a write or refresh cycle. WREN, which opens WWL, rises two stages after WEN so that WBL has settled, and falls with WEN at the next rising edge. The register clock runs four stages behind CLK, so every write latch closes before any register output moves.

Drawn column
------------

One column is drawn by ``layout/column.py`` (gdstk) and assembled from its four leaves: the write driver at the bottom, the sense amplifier above it, 16 cells, a vss strap, and the precharge at the top. Every block is 4.6 um wide, and met2 tracks for vss, wbl, rbl, dsa and vdd run through the blocks by abutment. WWL and RWL are met1 rows across each cell, and the cells' met4 sheet over their capacitors comes down to the vss track in the strap. The cell is 4.6 um by 4.75 um, set by Magic's 1.34 um from met3 to a foreign capacitor (``doc/notes/cell_pitch_met3_to_capm.md``). Each leaf and the column pass DRC in both decks (the kit's KLayout deck ``sky130A_mr.drc`` and Magic's full rules) and LVS in ``signoff run signoff/leaves.toml`` and ``signoff run signoff/column.toml``, and every bench of ``signoff/edram.toml`` simulates the four extracted leaves. ``sky130A_mr.drc`` checks npc around a poly licon only inside areaid:core, so the bench ``poly_licon_npc`` of ``signoff/edram.toml`` runs the kit's rule licon.15 (npc encloses a poly licon by 0.1 um) alone on each drawn leaf and the column. The npc over the write driver's lower gate pads ends 0.1 um past the licon of the outermost pad, at 4.525 um (``doc/notes/write_driver_npc_enclosure.md``).

The input pair of the sense amplifier is a common-centroid row B A A B (A on inp, B on inn) with a dummy poly on field at each end, tied to the rail beside it; no dummy diffusion loads either drain. fn takes the two end strips, whose extra junction offsets fp's longer met2 run beside the vss and wbl tracks (extracted wiring 3.75 fF on fp and 3.67 fF on fn). inp reaches the inner gates from above and inn the outer gates from below, each over 0.3 um of met2 on the read bitline's x. The latch pairs are mirror-symmetric about the block's centre line. On the extracted latch, sa_offset gives a mean of 24.5 to 38.5 mV and a sigma of 7.3 to 9.9 mV over 30 samples at each of the five corners, in the sign-off run of the last clean-clone CI run (the README names it). Before the latch's WBL track became a port held at the idle write driver's level, the same bench gave 23 to 36 mV and 7.2 to 9.9 mV (``signoff sim signoff/edram.toml sa_offset --corner ...``, one corner at a time); the schematic gives 35 mV of mean at tt under the same loading. The mean is the one-sided kickback onto inp, which the macro's 10 kOhm read path carries too. The first drawing, with dummies tied to fp, had about 110 mV (``doc/notes/sense_amp_layout_offset.md``).

A read straight after a rewrite
-------------------------------

A cell that held a 1 keeps the node between MR and MS at 0 V. When it is rewritten with 0 and read at once, that node shares its charge with RBL as RWL rises. read_access prints the read-0 margin that this costs against its other read of 0 (``share_mv``). On the extracted cell, from ``signoff sim signoff/edram.toml read_access`` at the five corners:

.. list-table::
   :header-rows: 1

   * - corner
     - margin lost (mV)
     - worst margin of the run (mV)
   * - tt
     - 33.4
     - 229.0
   * - ss_cold
     - 36.3
     - 243.4
   * - ff_hot
     - 17.8
     - 219.2
   * - fs_cold
     - 40.5
     - 239.9
   * - sf_hot
     - 16.7
     - 221.2

The charge shared does not lengthen the access time, since the latch has decided before QEN rises, and rows 0, 5 and 15 are read at the same time after a rewrite at ss_cold (``doc/notes/read_access_worst_row.md``).

Smallest margin that reads
--------------------------

``make vref-sweep`` runs read_access with VREF raised toward the read-0 bitline, so that the read-0 margin at SAE shrinks while everything else stays. On the extracted leaves, with the sense amplifier's input pair drawn B A A B (``doc/notes/sense_amp_layout_offset.md``):

.. list-table::
   :header-rows: 1

   * - corner
     - VREF (V)
     - worst margin at SAE (mV)
     - result
   * - ff_hot
     - 1.68, 1.76, 1.82, 1.86
     - 216.1, 139.5, 82.5, 44.7
     - every bit read correctly
   * - ff_hot
     - 1.90
     - 7.0
     - every bit read correctly
   * - ss_cold
     - 1.32, 1.40, 1.46, 1.50
     - 240.8, 160.9, 100.9, 61.0
     - every bit read correctly
   * - ss_cold
     - 1.54
     - 21.1
     - every bit read correctly

So the macro still reads with 7.0 mV of margin at ff_hot and 21.1 mV at ss_cold, the last points of the sweep; no point of the sweep misread, so the margin at which it fails was not found. The read path's margin at SAE is not the offset bench's threshold: VREF here sits 80 mV below the supply, where the input pair works at another common mode than in the offset bench, and the bitline keeps moving after SAE. The first drawn latch, with dummies tied to fp, misread a 0 at VREF 1.86 V at ff_hot and 1.54 V at ss_cold, and read at 85.6 and 63.6 mV.

Input setup and hold
--------------------

CE, WE, REF, A[3:0] and D[15:0] are each captured by a master-slave register on clkr, four inverters behind CLK. ``make setup-hold`` measures their setup and hold times against CLK on the whole transistor core with the drawn leaves extracted, as in the other whole-core benches, at the five corners, with ``signoff sim records/edram.toml setup_hold --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 5 --out build/setup_hold`` (``make setup-hold SETUP_HOLD_JOBS=5``). The inputs are driven through 500 Ohm with 0.2 ns edges and CLK through 200 Ohm, as in the memory benches. Each register must hold the new value after a setup edge and the old one after a hold edge by the end of the cycle, with no crossing of mid-supply beyond that change. ``benches/setup_hold.py`` bisects every pin at once, for a rising and a falling input, over 8 steps from +/-3 ns, so each figure is the passing side of a 0.023 ns bracket. Times are taken between the mid-supply crossings at the pins, and a negative setup means the input may still change after CLK rises.

.. list-table:: Setup and hold of every input pin against the rising edge of CLK (ns)
   :header-rows: 1

   * - Corner
     - Setup
     - Hold
     - CPU of ngspice (s)
   * - tt
     - -0.188
     - 0.258
     - 871
   * - ss_cold
     - -0.305
     - 0.399
     - 848
   * - ff_hot
     - -0.141
     - 0.188
     - 843
   * - fs_cold
     - -0.258
     - 0.305
     - 852
   * - sf_hot
     - -0.165
     - 0.211
     - 845
   * - worst, taken by the SDC
     - -0.141 (ff_hot)
     - 0.399 (ss_cold)
     -

Every pin passed and failed at the same offsets in every step at each corner, since all 23 registers are the same flop on the same clkr and every pin sees the same driver and load, so one row stands for CE, WE, REF, A[3:0] and D[15:0] alike. Hold is worst at ss_cold, where the insertion delay of clkr is longest, and setup is worst at ff_hot. The figures at ss_cold and ff_hot repeat those of the earlier run at those two corners to the last digit. The sequencer's constraints (``flow/constraint.sdc``) take the worst of the five corners for every output to the macro.

Real-number model
-----------------

``model/edram_model.sv`` is the macro with the pins of ``edram_core``, written as its equations. Each storage node is a real. A write sets it to the written level of its data when WWL closes, and between accesses it leaks toward its write bitline at dV/dt = I_leak(V, WBL) / C_SN, with I_leak interpolated from the leakage table at the node's present level. A read integrates dV_RBL/dt = -I_read(V_SN, V_RBL) / C_RBL from RWL's rise to SAE. The latch then compares RBL with VREF and decides in t0 + tau ln(VDD / abs(V_RBL - VREF)), with t0 and tau for each polarity, and Q follows in a user read at the later of the decision plus the DSA-to-Q delay and QEN plus the QEN-to-Q delay. A bit whose node has moved so far that its read no longer crosses VREF reads wrong, so retention comes out of a run. ``model/run_model.py`` compiles the model with its parameters in Icarus and runs it on the operations of a bench (``model/model_tb.sv``), and ``model/edram_params.py`` writes the parameter include.

Every parameter is simulated at the corner of the run by ``model/characterisation.py``, each from a block with its real load, on the extracted leaves and the schematics of the control blocks:

.. list-table:: Model parameters and the block simulation that sets each
   :header-rows: 1

   * - Parameter
     - Block simulation
   * - t_rwl, t_sae, t_qen (CLK to RWL, SAE, QEN), t_wbl (CLK fall to WBL), t_wwl_close (CLK to WWL fall)
     - timing_control, row_decoder and 16 wordline drivers, 16 cells on the row and on column 0's WBL, 16 data registers, write drivers, sense amplifiers and precharges as SAE's load; a write of 0, a read, a write of 1 and an idle cycle on row 15
   * - v_one, v_zero
     - the same deck, SN of the written cell 2 ns after the edge that closes each write; the write of 1 starts from the written 0
   * - read current against SN and RBL
     - the extracted cell with RWL high, SN forced, DC sweeps of SN (50 mV steps) and RBL (100 mV steps)
   * - leakage against SN, WBL at 0 and at VDD
     - the extracted cell with both wordlines at 0 and RBL at VDD, SN forced and swept, gmin lowered to 1e-15 S because the default 1 pA/V would swamp a current of picoamperes
   * - C_SN
     - the extracted cell charged by 3 uA, charge over the swing from v_zero to v_one
   * - C_RBL
     - an idle ``edram_column`` discharged by 20 uA, charge over the swing from VDD to VREF - 0.3 V
   * - decision t0 and tau, DSA to Q, QEN to Q
     - 16 idle columns sharing VREF through 1 kOhm and the core's 17 x 17 um MIM capacitor, RBL set 10 to 300 mV either side of VREF, one SAE edge with the slope of the timing deck, a fit over the right decisions; two columns open QEN 2 ns after SAE

The command bench ``model`` in ``signoff/edram.toml`` does this at each corner, runs the model on read_access's operations and on a retention run, and prints ``access_ns``, ``margin_mv`` and ``retention_us``. The retention run writes 0x5555 into rows 0 to 14 and 0xAAAA into row 15, which leaves every write bitline opposite to the data of rows 0 to 14, stops the clock and reads every row at 122 checkpoints from 1 us, each 1.1 times the last, up to 102 ms. At tt the bench also runs read_access on the transistor core once and prints ``access_error_pct``. The bench writes no file that another reads, so a second bench that needs the parameters calls the characterisation code itself.

From ``signoff sim signoff/edram.toml model --corner tt`` and the 85 C points of ``make model-records`` (the extracted leaves with the control blocks from their schematics):

.. list-table:: Model parameters and figures at the corners of the model bench
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
     - sf_hot
   * - t_rwl, t_sae, t_qen (ns)
     - 1.162, 2.271, 2.896
     - 0.854, 1.743, 2.249
     - 0.973, 2.025, 2.563
   * - v_one, v_zero (V)
     - 0.995, -0.010
     - 1.214, 0.011
     - 1.227, 0.005
   * - C_SN, C_RBL (fF)
     - 32.9, 37.3
     - 30.7, 36.2
     - 33.9, 35.7
   * - decision t0, tau for a 1 (ns)
     - 0.275, 0.020
     - 0.209, 0.016
     - 0.231, 0.019
   * - leakage of a written 1, WBL at 0 (pA)
     - 0.09
     - 4.4
     - 8.6
   * - model access (ns)
     - 3.130
     - 2.427
     - 2.761
   * - model retention (ms)
     - over 102
     - 4.39
     - 2.73

The model's read access at tt is 3.130 ns against 3.249 ns from read_access on the transistors in the same run, 3.7% under. Q of a read moves at QEN plus its output delay at every corner, because the latch has decided before QEN rises. The model's ``margin_mv`` is the distance of RBL from VREF at SAE from the cell's read current alone, close to the full 300 mV for a read 0. The transistor core loses 60 to 85 mV more of a read 0 to the latch's kickback and to charge shared from a rewritten cell, so read_access's ``rbl_margin_mv`` stays the sign-off figure of the margin. A stored 0 does not limit retention, because above about 50 mV its node leaks to the substrate faster than WBL at VDD charges it. A 1 fails when its node falls to about 0.57 V at ff_hot, where its read current no longer pulls RBL 300 mV down by SAE.

Retention of the model against temperature at 1.98 V, from ``make model-records`` (``signoff sim signoff/edram.toml model --corner ff_hot,sf_hot --at temp=-40,0,27,55,85``); the 85 C points are the sign-off's own corners:

.. list-table:: Model retention at 1.98 V (ms)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 27 C
     - 55 C
     - 85 C
   * - ff_hot models
     - over 102
     - over 102
     - over 102
     - 20.2
     - 4.39
   * - sf_hot models
     - over 102
     - over 102
     - 52.3
     - 11.4
     - 2.73

"Over 102" means no bit failed by the last checkpoint. The datasheet states a retention of 1 ms at 1.98 V and 85 C, which leaves a factor of 2.7 at sf_hot, the worse of the two. The 10 us and 40 us holds of the retention benches are signed off on the transistors. The model of a retention run takes about 4 s of CPU.

The planted fault ``tests/faults/sense_delay_stage_long.patch`` draws the first stage of the fixed sense delay with 5 um of length in place of 0.5 um. SAE then comes 3.6 ns later at tt and the model's read access is 6.71 ns, over the 6 ns of the row ``model_access``, while it stays under at ff_hot (4.80 ns) and sf_hot (5.51 ns) in a run of the patched copy at the three corners. model_agreement cannot see it, because the model follows the timing block.

Known limits of this cut
------------------------

The falling edge of WWL pushes SN down through MW's gate charge. At ff_hot a stored 0 settles at about -65 mV and a stored 1 loses a similar step, in the retention run at ff_hot. This is over the 30 mV coupling budget of the plan. It costs read margin only on a stored 1 and no row fails on it. A larger CS or a shorter write device would reduce it.

When SAE fires on a read 0, RBL floats at VDD and dips by about 300 mV as the latch's first stage discharges through the input device's channel capacitance (``doc/plots/read_cycle.png``, tt). The dip comes after the decision has started and the latch resolves correctly at every corner, but it eats into a read 0 that the latch resolves slowly. Isolating the input pair from RBL, or keeping RBL precharged through a weak device during evaluation, would remove it.

Refresh sequencer
-----------------

The refresh sequencer (``rtl/refresh_sequencer.sv``) sits between the user and the core on the same clock. A slot counter runs from 0 to 14, and the edge at slot 14 is a refresh slot: the output registers load CE and REF set, WE clear and A from a 4-bit row pointer, and the pointer steps. Every row is therefore refreshed once in 240 cycles, 4.8 us at 50 MHz. READY is low for the cycle that ends on a refresh slot, and the user keeps its request on its pins until the next edge takes it. Every output comes from a register, so the core sees a request one clock after the user, and its inputs move only after a rising edge, where the flow holds them past the core's hold time.

Two synchronous resets split the state. The power-on reset (POR_N) gives the slot counter, the row pointer, READY and the outputs to the core their first state, and the core's contents are undefined after it. The warm reset (RST_N) clears only what faces the user: no request is taken at an edge where it is low, and the write data registers load 0. The slot counter and the pointer keep counting through a warm reset, and READY follows the slot counter at every edge, so the refresh runs on and no row waits longer than 4.8 us across a warm reset. Either reset must be held for one edge at least.

The 16 registers of the write data are clocked through the kit's integrated clock gate (``sky130_fd_sc_hd__dlclkp_1``), whose enable is a taken write or either reset. Its latch is open while CLK is low, so its output cannot glitch, and half the registers rest in reads, refreshes and idle cycles. OpenSTA times the gate's GATE pin as a setup and hold check against CLK (see Flow below).

Logic simulation
~~~~~~~~~~~~~~~~

The command bench ``sequencer_bench`` (``benches/sequencer_bench.py``) runs ``rtl/refresh_sequencer.sv`` in Icarus, with the kit's functional Verilog of its cells for the clock gate, and the real-number model as its macro, in the testbench ``rtl/tb/sequencer_tb.sv``. The model's parameters are characterised at the corner of the run by the model bench's own code, and the row ``sequencer_bench`` judges the run at tt. A power-on reset of two edges (RST_N low with it) starts the run. A seeded random user then obeys READY and keeps a request on its pins while READY is low. Its 4,000 cycles contain writes and reads of random rows, a write and a read of one row twice back to back, requests for the row whose refresh slot comes next (which reach the macro one edge after its refresh), idle cycles, and 18 warm resets. The first warm reset lasts one edge. The next fifteen each end on one of the fifteen phases of the slot counter, taken from the refreshes that the testbench sees at the macro, and one of them is held for more than 100 cycles. The last two have random lengths. Random requests stay on the pins during a reset, a request is put on the pins in the cycle after each release, and that first request reads the row written last before the reset. The testbench checks at every edge, reset edges included:

- every read word, on Q just before the next edge, against a reference memory kept across every warm reset,
- that each operation at the macro's pins is the request taken at the edge before, so that none is lost or run twice, and that no request is taken at an edge with RST_N low,
- that READY was low in exactly the cycle before each refresh at the macro, that a refresh reaches the macro every 15 edges from the power-on reset on, and that the rows are refreshed in order,
- that D at the macro is 0 after a warm reset until the next taken write,
- that no row goes longer than 241 cycles (4.82 us) without a refresh. Every timer starts at the power-on reset and none restarts at a warm reset. The bound is the first refresh of row 15, 16 slots and the edge into the macro after the power-on reset; after that every row is refreshed every 240 cycles.

Every miss adds one to ``failures``. The model's retention is milliseconds and the traffic rewrites every row often, so a missed refresh is seen by the order and timer checks, not by a read. A run that missed one of its cases fails too: a slot phase with no release on it, no reset of 100 cycles, no read after a reset of a row written before it, no held request, no read of a row just refreshed, no back-to-back pair on one row or no idle cycle.

The reset test ``sequencer_reset`` (``benches/sequencer_reset.py``, ``rtl/tb/sequencer_reset_tb.sv``) runs the RTL alone. Every input is unknown from the start, and POR_N is low for the first edge only, with RST_N still unknown. Random requests follow, with REQ, WE, ADDR and DIN left unknown wherever the sequencer ignores them. A warm reset holds edges 29 to 33, across the cycle with READY low and the refresh slot at edge 31, with REQ, WE, ADDR and DIN unknown during it, and traffic follows it again. Every output bit is sampled 1 ns after each of the 70 edges and 1 ns before the next. At every rising edge the testbench also checks that the enable of every clock gate in the RTL is 0 or 1. Icarus takes a change from 0 to x on a gated clock as a rising edge, so a register behind a gate whose enable is unknown at the first edge would load the reset value in simulation although no reset reaches it. The script finds the instances of the kit's clock gates in the RTL, writes one check for each enable pin, and fails where the gate ``write_data_gate`` is absent or the count of checks is not one per gate and edge. The locked figure ``unknown_outputs`` is the sum of the unknown output bits and the unknown enables.

From ``signoff sim signoff/edram.toml sequencer_bench --corner tt`` and ``signoff sim signoff/edram.toml sequencer_reset``:

.. list-table:: Sequencer benches
   :header-rows: 1

   * - Figure
     - Value
   * - ``sequencer_bench.failures``
     - 0
   * - words read and checked
     - 1,591
   * - requests taken, refreshes
     - 2,958, 266
   * - warm resets, slot phases released on
     - 18, 15 of 15
   * - longest and shortest warm reset
     - 110 and 1 cycles
   * - reads after a reset of a row written before it
     - 18
   * - requests on the pins during a reset, requests held by READY into a reset
     - 182, 9
   * - longest time of a row without a refresh
     - 4.82 us (241 cycles, row 15 after the power-on reset)
   * - CPU of ``sequencer_bench``
     - 70.2 s (13.7 s of Icarus, the rest the characterisation's ngspice)
   * - ``sequencer_reset.unknown_outputs``
     - 0 (0 output bits of 3,360 sampled, 0 enables of 70 checked)
   * - CPU of ``sequencer_reset``
     - 0.11 s

The planted fault ``tests/faults/pointer_skips_row_15.patch`` wraps the row pointer at ``last_slot`` (14), the end of the slot count, in place of row 15, so row 15 is never refreshed. In a patched copy the bench gives ``failures = 18`` at tt: seventeen refreshes of row 0 where row 15 was next, and row 15 overdue once, with no misread. Its longest time without a refresh is 80.08 us, and the run took 75.3 CPU seconds.

The planted fault ``tests/faults/write_data_reset_left_out.patch`` leaves the reset term out of the clock gate's enable, so neither reset clocks the write data registers. In a patched copy the reset test gives ``unknown_outputs = 128``: D is unknown in 8 samples from the power-on reset to the first write. A copy whose enable keeps only the warm reset term is unknown at the power-on edge; there Icarus loads 0 through the unknown gated clock and no output bit is unknown, and only the enable check fails it (``unknown_enables = 1``, in ``tests/test_sequencer_bench.py``).

In front of the core
~~~~~~~~~~~~~~~~~~~~

In the workload and the checkerboard the benches drive the sequencer's user side, and every CE, WE, REF, A and D of the core comes from the sequencer. POR_N and RST_N are low together for the first edge, and each request stays on the pins through a cycle with READY low. The core then captures an unknown word at the power-on edge, an idle cycle at the next, and from the third edge on the user's operations with a refresh in every fifteenth slot, which ``tests/test_sequencer_schedule.py`` checks on the RTL against the committed stimulus.

The workload (tt) runs the routed netlist as transistors. ``benches/gate_netlist.py`` turns the flow's Verilog and SPEF into one subcircuit of the kit's cells, with each net's total capacitance from the SPEF as one capacitor to ground, and the sequencer's supplies on the bench's VDD, so its current is part of ``idd_ua``. Every kit cell that the netlist uses is listed in ``signoff/edram.toml`` with ``parasitics = "c"``, so that it is simulated from the kit's layout, extracted, because the kit's SPICE has no junction areas. A test fails when that list and the built netlist differ.

The checkerboard (every corner) runs the RTL in Icarus through d_cosim, with the kit's functional Verilog of the clock gate. Its outputs pass through dac_bridges with 0.2 ns edges and 500 ohm, as the other benches drive the core, 5 ns after each rising edge (the d_cosim delay), where those benches move their inputs. That is 4.6 ns after the core's hold time and about 15 ns before its setup limit, so the checkerboard checks the function of the sequencer and the core together but cannot show the timing between them. The hold and setup of the sequencer's outputs at the core are shown by the flow's timing against the core's own setup and hold at the five corners, and on transistors by the workload, whose routed gates drive the core directly, at tt in CI and at ss_cold and ff_hot in the records below. ngspice tightens its truncation tolerance whenever an XSPICE device is present, so the deck keeps it at the other benches' value with ``xtrtol`` (``doc/notes/checkerboard_xspice_trtol.md``).

The routed gates' timing at the core is shown on transistors at the corners where it is tightest by ``make workload-records``, outside CI: ``signoff sim signoff/edram.toml workload --corner ss_cold,ff_hot -j 2 --out build/workload_records``, on the final routed netlist, which took 18.9 minutes of wall time. At ss_cold the clock of the core's input registers is latest against the sequencer's outputs (the core's hold of 0.399 ns), and at ff_hot the sequencer's cells are fastest.

.. list-table:: Workload with the routed sequencer, outside CI
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - bits read correctly
     - 512 of 512
     - 512 of 512
     - 512 of 512
   * - Q held through each refresh cycle (``q_hold_errors``)
     - 0
     - 0
     - 0
   * - average supply current (uA)
     - 265.87
     - 228.37
     - 352.94
   * - smallest bitline margin (mV)
     - 224.51
     - 231.28
     - 234.67
   * - CPU of ngspice (s)
     - 1,107
     - 1,112
     - 1,120

The tt column is a run of the same deck on the same netlist (``signoff sim signoff/edram.toml workload --corner tt``), which CI repeats. The supply current's limit of 300 uA is the specification's at typical (1.8 V, 27 C) alone, which the tt run meets. At ff_hot (1.98 V, 85 C) the current is 352.94 uA. The limit does not apply there, but ``signoff sim`` prints the row as missed at that corner. Against 269.14 uA with the first cut's latch and AND gate, the tt current with the kit's clock gate and the fanout repair is 265.87 uA.

Long reads through the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sequencer-records`` runs the bench ``sequencer_records`` of ``records/edram.toml`` at ff_hot and sf_hot (``signoff sim records/edram.toml sequencer_records --corner ff_hot,sf_hot -j 2 --out build/sequencer_records``). At each corner ``benches/sequencer_records.py`` characterises the model, runs the model bench's retention run for the model's own retention, and then runs the sequencer testbench for three times that retention. Every row is written once with a seeded random word, and the user then only reads, one row every 16 cycles in turn, so that each row is read about once in its refresh period. Every read word is checked. The same run is repeated on a copy of the RTL patched with ``records/refresh_held_off.patch``, in which each refresh slot still takes READY low but leaves CE and REF low. The two runs go side by side. A read costs about 8 ms of CPU in Icarus, which is why the user does not read in every cycle.

From ``make sequencer-records`` on the RTL with the power-on and warm resets and the kit's clock gate, which took 12.1 minutes of wall time and 1,705 CPU seconds (``/usr/bin/time``). The two earlier cuts of the RTL gave the same counts and times of misread; the words of the first misread differ, since the testbench's power-on reset moves its seeded traffic:

.. list-table:: Reads for three times the model's retention
   :header-rows: 1

   * - Figure
     - ff_hot
     - sf_hot
   * - model retention from the retention run
     - 4.39 ms
     - 2.73 ms
   * - length of the run
     - 658,640 cycles (13.17 ms)
     - 408,964 cycles (8.18 ms)
   * - words read and checked in each run
     - 41,163
     - 25,559
   * - refreshing: refreshes, misread words
     - 43,909, 0
     - 27,264, 0
   * - refreshing: longest time of a row without a refresh
     - 4.82 us
     - 4.82 us
   * - held off: misread words
     - 24,922
     - 15,702
   * - held off: first misread
     - 4.67 ms, row 4 read 0x8079 for 0xA8FB
     - 2.82 ms, row 10 read 0x5050 for 0x59D2
   * - CPU: characterisation and retention run
     - 51 s
     - 51 s
   * - CPU and wall time: refreshing run
     - 672 s, 672 s
     - 465 s, 465 s
   * - CPU and wall time: held-off run
     - 272 s, 272 s
     - 187 s, 187 s
   * - CPU: whole bench
     - 995 s
     - 703 s

With the sequencer refreshing, no word read wrong at either corner in three times the model's retention. With the refresh held off, the first misread comes a little after the model's own retention, because the write bitlines here hold the last word written, not the opposite of every stored bit as in the retention run. From then on every row reads wrong but row 15, whose bits sit under write bitlines that still hold its own word. Times are from the start of the run, whose writes end by 0.4 us. The held-off runs also fail every refresh check, as they must.

Flow
~~~~

``make flow`` takes ``rtl/refresh_sequencer.sv`` through the kit's OpenROAD flow (ORFS, platform sky130hd) with ``flow/run.sh`` and ``flow/config.mk``, in ``build/flow``, and ``make build`` runs it. The flow times and repairs two corners in one session. The slow corner reads ``sky130_fd_sc_hd__ss_n40C_1v60``, the library nearest below the core's ss_cold supply of 1.62 V at -40 C. The fast corner reads ``sky130_fd_sc_hd__ff_n40C_1v95``, the nearest below 1.98 V. At that supply the cells are faster at -40 C than at 100 C under light loads, so hold is timed on the quickest cells in the kit, which covers the core's ff_hot too. Timing repair keeps a margin of 0.1 ns on setup and on hold. After the clock tree is built, ``flow/post_cts.tcl`` reads the constraints again, so that the user's port budgets follow the tree, and then repairs timing.

Three settings of the flow are chosen for the supply current, which the workload counts with the core's. The ports are left unbuffered (``DONT_BUFFER_PORTS``), the clock tree is built of clkbuf_2 (``CTS_BUF_LIST``), and the cells are placed at 50% utilisation, so that the clock wires stay short. The stock flow first gave 179 cells, with a clkdlybuf4s15_1 on every port and five clkbuf_16 in the tree, and the sequencer drew 110 uA in the workload at tt. Each routed netlist was also run alone in a scratch ngspice deck on the kit's SPICE cells (no layout extraction) at tt, under the workload's user-side stimulus, with a supply of its own for each kind of cell. The stock netlist drew 75.8 uA from 100 ns to 1.4 us (30.3 uA in the clock tree, 23.3 uA in the registers, 8.3 uA in the port buffers, 13.9 uA in the other gates). With these settings and the write data behind the first cut's latch and AND gate, the netlist drew 40.3 uA from 100 to 800 ns (13.2, 19.5, none and 7.6 uA). The kit's clock gate and the fanout repair replaced that netlist (below), and its current is measured again only as part of the workload's.

The stock reports give one slack for both corners. The script therefore times each corner again from the final database and its SPEF with the committed constraints (``flow/corner_report.tcl`` and ``flow/sta_checks.tcl``), and writes ``build/flow/corners.rpt``, ``build/flow/antenna.rpt`` and ``build/flow/cells.rpt``. At each corner it reports the worst setup and hold slack of the block, the worst setup and hold slack of the paths that end at the GATE pin of every kit clock gate (OpenSTA times that pin as a setup and hold check against CLK, not as an inferred gating check), and the pins over their slew, capacitance and fanout limits. The run stops where it finds no clock gate, a gate with no path into GATE, a limit that is not set at a corner, or any warning of ``check_setup`` (a port without a delay, for example). ``check_antennas`` runs on the final database. The kit's KLayout deck (``sky130A_mr.drc``, front end, back end and grid rules, one thread) then checks the final GDS. The deck reads metal from its drawing datatype, and the flow writes the block's pins on the pin datatype alone, so ``flow/drc_pins.py`` copies them to the drawing datatype in a run-time copy first. The script leaves the routed netlist without power pins in ``build/flow/refresh_sequencer.v`` and its parasitics in ``build/flow/refresh_sequencer.spef``, which the workload reads, once every report has been read.

The bench ``sequencer_flow`` (``flow/flow_report.py build/flow``) reads the reports of that run, and never runs the flow itself. It prints the worst setup and hold slack over the two corners, the same for the clock gate's GATE pin, the larger corner's count of slew, capacitance and fanout violations, the antenna violations (which must agree with the log's count) and the DRC errors summed over the markers of KLayout's report, whose deck, top cell and rule groups it checks. The detailed router's count of violations must agree with its log. A report that is missing, garbled or short of a corner fails the bench.

The constraints in ``flow/constraint.sdc`` time the clock CLK at 20 ns with a 5% derate, early and late, on cells and nets. The kit's Liberty sets no fanout limit, so the constraints set one of 10.

.. list-table:: Port constraints of the sequencer
   :header-rows: 1

   * - Ports
     - Max delay (ns)
     - Min delay (ns)
     - From
     - Reason
   * - POR_N, RST_N, REQ, WE, ADDR, DIN
     - 16.5
     - 0.2
     - mean clock arrival at the registers
     - The user's registers are on the same tree, and their outputs move no earlier than a clock-to-Q. The clock gate takes its enable at the rising edge, so REQ and WE need settle only by its setup time. 16.5 ns is the latest input delay at which every input path meets setup at the slow corner (17.04 ns, set by RST_N into GATE), less a margin of 0.1 ns and rounded down to 0.5 ns. The user's setup time is therefore 3.5 ns before the rising edge of CLK at the registers.
   * - READY
     - 10.0
     - -0.1
     - mean clock arrival at the registers
     - The user's logic has the second half of the cycle, and its registers hold for under 0.1 ns.
   * - CE, WE_CORE, REF_CORE, A, D
     - -0.141
     - -0.399
     - CLK at the port
     - The core's setup time is -0.141 ns (ff_hot) and its hold time 0.399 ns (ss_cold), the largest of the five corners in each case (see Input setup and hold). The core's CLK is driven from the clock source, not from the sequencer's tree.

The user's inputs are driven by a buf_2 and READY is loaded with 10 fF. Each output to the core carries 5 fF. Every one of these pins of the core drives the D pin of one master-slave register (``cells/dff.spice``), which loads it with 3.9 fF (the charge drawn over a 1.8 V step with the master open, in an ngspice transient at tt). The remainder is left for the wire.

At 16.5 ns the input paths of the slow corner keep these setup slacks: RST_N 0.542 ns (into GATE), POR_N 0.973 ns (into an A register), REQ 1.877 ns and WE 1.915 ns (into GATE), ADDR about 2.56 ns and DIN about 2.78 ns (into their registers). Counted from CLK at the port, the user's 3.5 ns is about 2.3 ns at the slow corner, whose tree has a latency of 1.17 ns, and 3.1 ns at the fast corner (0.40 ns). The hold of the inputs keeps at least 0.227 ns of slack at the fast corner.

.. list-table:: Routed sequencer, one run of ``make flow``
   :header-rows: 1

   * - Figure
     - Slow (ss, 1.60 V, -40 C)
     - Fast (ff, 1.95 V, -40 C)
   * - setup slack (ns)
     - 0.542 (RST_N into GATE)
     - 2.696 (the same path)
   * - hold slack (ns)
     - 0.248 (DIN[10] into its register)
     - 0.141 (the READY register to its port)
   * - GATE setup slack (ns)
     - 0.542 (RST_N)
     - 2.696 (RST_N)
   * - GATE hold slack (ns)
     - 1.309 (WE)
     - 0.567 (WE)
   * - slew, capacitance and fanout violations
     - 0, 0, 0
     - 0, 0, 0

The same run gave 0 routing violations, 0 antenna nets and 0 errors in the kit's KLayout deck. It took 76.6 s of CPU (70.7 s for the flow, 5.9 s for the DRC) and 65.8 s of wall time on two threads, and a second run of the same settings gave the same figures. The worst pins keep 0.62 ns of slew slack and 0.02 pF of capacitance slack at the slow corner, and the most loaded buffer drives exactly the 10 pins of the fanout limit. The netlist contains 118 cells: 32 dfxtp_1 registers, the dlclkp_1 clock gate, 11 clkbuf_2 in the clock trees, 10 buffers from the fanout repair (nine buf_1 and one buf_6, mostly on the reset nets) and 64 other gates, in 1,191 um2 of cells on a die of 2,449 um2. The 27 tap cells and 177 fill cells of the layout are left out of the netlist. Without the fanout limit the fanout check could not run, and with it the repair first buffered POR_N (31 loads), RST_N (19) and one internal net (13) with the kit's delay cells, three of them in a row on POR_N, so those cells are excluded from repair (``doc/notes/sequencer_fanout_delay_cells.md``).
