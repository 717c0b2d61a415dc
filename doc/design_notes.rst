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

One column is drawn by ``layout/column.py`` (gdstk) and assembled from its four leaves: the write driver at the bottom, the sense amplifier above it, 16 cells, a vss strap, and the precharge at the top. Every block is 4.6 um wide, and met2 tracks for vss, wbl, rbl, dsa and vdd run through the blocks by abutment. WWL and RWL are met1 rows across each cell, and the cells' met4 sheet over their capacitors comes down to the vss track in the strap. The cell is 4.6 um by 4.75 um, set by Magic's 1.34 um from met3 to a foreign capacitor (``doc/notes/cell_pitch_met3_to_capm.md``). Each leaf and the column pass DRC in both decks and LVS in ``signoff run signoff/leaves.toml`` and ``signoff run signoff/column.toml``, and every bench of ``signoff/edram.toml`` simulates the four extracted leaves.

The input pair of the sense amplifier is a common-centroid row B A A B (A on inp, B on inn) with a dummy poly on field at each end, tied to the rail beside it; no dummy diffusion loads either drain. fn takes the two end strips, whose extra junction offsets fp's longer met2 run beside the vss and wbl tracks (extracted wiring 3.75 fF on fp and 3.67 fF on fn). inp reaches the inner gates from above and inn the outer gates from below, each over 0.3 um of met2 on the read bitline's x. The latch pairs are mirror-symmetric about the block's centre line. On the extracted latch, sa_offset gives a mean of 23 to 36 mV and a sigma of 7.2 to 9.9 mV over 30 samples at each of the five corners (``signoff sim signoff/edram.toml sa_offset --corner ...``, one corner at a time); the schematic gives 35 mV of mean at tt under the same loading. The mean is the one-sided kickback onto inp, which the macro's 10 kOhm read path carries too. The first drawing, with dummies tied to fp, had about 110 mV (``doc/notes/sense_amp_layout_offset.md``).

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

CE, WE, REF, A[3:0] and D[15:0] are each captured by a master-slave register on clkr, four inverters behind CLK. ``make setup-hold`` measures their setup and hold times against CLK on the whole transistor core with the drawn leaves extracted, as in the other whole-core benches, with ``signoff sim records/edram.toml setup_hold --corner ss_cold,ff_hot -j 2 --out build/setup_hold``. The inputs are driven through 500 Ohm with 0.2 ns edges and CLK through 200 Ohm, as in the memory benches. Each register must hold the new value after a setup edge and the old one after a hold edge by the end of the cycle, with no crossing of mid-supply beyond that change. ``benches/setup_hold.py`` bisects every pin at once, for a rising and a falling input, over 8 steps from +/-3 ns, so each figure is the passing side of a 0.023 ns bracket. Times are taken between the mid-supply crossings at the pins, and a negative setup means the input may still change after CLK rises.

.. list-table:: Setup and hold against the rising edge of CLK (ns)
   :header-rows: 1

   * - Pins
     - Setup, ss_cold
     - Setup, ff_hot
     - Hold, ss_cold
     - Hold, ff_hot
     - Setup for the SDC
     - Hold for the SDC
   * - CE, WE, REF
     - -0.305
     - -0.141
     - 0.399
     - 0.188
     - -0.141
     - 0.399
   * - A[3:0]
     - -0.305
     - -0.141
     - 0.399
     - 0.188
     - -0.141
     - 0.399
   * - D[15:0]
     - -0.305
     - -0.141
     - 0.399
     - 0.188
     - -0.141
     - 0.399

Every pin passed and failed at the same offsets in every step, since all 23 registers are the same flop on the same clkr and every pin sees the same driver and load, so the D row stands for each bit. The SDC takes the larger value of the two corners. Hold is worst at ss_cold, where the insertion delay of clkr is longest, and setup is worst at ff_hot. Each corner took about 940 CPU seconds of ngspice in ten runs.

Known limits of this cut
------------------------

The falling edge of WWL pushes SN down through MW's gate charge. At ff_hot a stored 0 settles at about -65 mV and a stored 1 loses a similar step, in the retention run at ff_hot. This is over the 30 mV coupling budget of the plan. It costs read margin only on a stored 1 and no row fails on it. A larger CS or a shorter write device would reduce it.

When SAE fires on a read 0, RBL floats at VDD and dips by about 300 mV as the latch's first stage discharges through the input device's channel capacitance (``doc/plots/read_cycle.png``, tt). The dip comes after the decision has started and the latch resolves correctly at every corner, but it eats into a read 0 that the latch resolves slowly. Isolating the input pair from RBL, or keeping RBL precharged through a weak device during evaluation, would remove it.

Refresh sequencer
-----------------

The refresh sequencer is not built yet. It will sit between the user and the core on the same clock, mark every fifteenth cycle as a refresh cycle with REF set and A taken from a 4-bit row pointer, hold the user's request for that cycle with READY low, and step the pointer. Three rules bind it. Its gate netlist runs together with the transistor core in the whole-core benches at every corner, so that the logic that acts during the run is simulated, and its current is counted in the workload's supply current. Its outputs are constrained by the core's setup and hold times at CE, WE, REF, A and D, measured from CLK on the transistor core at the slow and fast corners. Because the core's registers are clocked four inverters behind CLK, the hold time is positive, 0.399 ns at ss_cold and 0.188 ns at ff_hot (see Input setup and hold), and every sequencer output must meet it at both corners.
