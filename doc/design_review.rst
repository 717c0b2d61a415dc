Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by working concrete cases through it by hand from the PDK's model files and published device tables. No simulation was run for the review itself. The table keeps each finding with its failing case, its severity, the fix that went into the design and the run that now covers it. A second reading of the plan added S1 and S2, and a reading of the first cut of the circuit, run on patterns that are not the project's own, added C1 to C3. A reading of the drawn column added D1 to D3, a reading of the plan for the model and the refresh sequencer added M1 to M6, and a reading of the landed sequencer, its flow and its benches added E1 to E5.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A short, narrow nfet_01v8_lvt read device (0.42/0.15) has a threshold of about 0.76 V at ss_cold, against a stored 1 near 0.8 V. It sinks 1 to 3 uA, so RBL falls only about 0.1 V before the latch fires and the 1 reads as 0. A refresh then writes the 0 back.
     - high
     - MR is nfet_01v8_lvt W 3 um, L 0.5 um, sized from the ss_cold read-current table (20.2 uA at a 0.72 V gate, see ``design/tables/read_current_ss_cold.csv``). MS is 1 um wide.
     - read_access and read_margin at every corner, refresh at every corner, the read-current table of ``design/characterise.py``
   * - R2
     - WBL follows the data and select registers, which the rising edge updates while the same edge closes WWL. A 0.1 ns overlap moves SN by about 0.2 V, so a write of 1s followed by a refresh of that row, or two writes of opposite words, loses the 1.
     - high
     - A latch in every write driver is open only while WEN is high. WREN rises two stages after WEN and falls with it. The register clock runs four stages behind CLK, so every write latch is closed before a register output moves.
     - checkerboard at every corner; the workload bench writes 1s to row 0 and refreshes it in the next cycle, and writes opposite words to rows 6 and 7 back to back
   * - R3
     - WBL switching after PRE_B has released RBL and before RWL rises couples 1 to 7 fF onto a floating 40 fF RBL, a step of 45 to 290 mV.
     - high
     - The write latch of R2 holds WBL through every read phase.
     - read_access prints ``wbl_move_mv``, the largest WBL movement between PRE_B rising and SAE; read_margin
   * - R4
     - An RDEN timed from the clock alone opens the previous row's RWL on a released RBL while the decoder still selects it. A stored 1 there discharges RBL at about 3 mV/ps at ff_hot.
     - high
     - RDEN comes from a replica decode path: a flop held reset through the low phase, a copy of a predecode gate, driver and row gate, then the enable gates. The enable gate itself is the guard.
     - read_access reads a row of 0s straight after a row of 1s, with every address bit changing, at every corner
   * - R5
     - Sixteen latches firing together pull 30 to 70 fC from VREF, which has about 100 fF of its own. Through a bench source above about 250 ohm VREF sags more than a read 1's margin.
     - high
     - A cap_mim_m3_1 of 17 um by 17 um (about 0.6 pF) decouples VREF inside the macro. The latch is a double-tail latch with its input pair isolated from the regenerating nodes.
     - checkerboard and read_access at every corner, both with VREF through 1 kOhm and all 16 latches on it
   * - R6
     - Q was the SR latch that every SAE writes, so a refresh in the cycle after a user read replaced Q with the refreshed row.
     - medium
     - A Q latch per bit is loaded only in user reads (QEN is gated by the user-read decode). DSA stays on the SR latch for the write-back.
     - q_hold row on the workload bench (Q checked at the end of every refresh cycle against the last user read)
   * - R7
     - The offset row ran at tt only, while the input pair's overdrive is lowest at ss_cold.
     - medium
     - The sa_offset row holds at all five corners over 30 samples each.
     - sa_offset at every corner
   * - R8
     - The CPU budget of CI left out the stretch runs, the offset runs, the model and the flow, and underestimated the whole-core runs.
     - medium
     - Holds run with a 500 ns step limit, only the needed nodes are saved, and the README keeps a table of CPU minutes from the logs of a whole run.
     - the CPU table in the README
   * - R9
     - The kit's sf section is fast NMOS with slow PMOS and fs the reverse, against the comment in its library file, so the old sf_cold corner was not the slow-cell case.
     - medium
     - The corners are fs_cold (slow NMOS) and sf_hot (fast NMOS). Retention holds at ff_hot and sf_hot.
     - the locked corners; retention at sf_hot
   * - R10
     - An SN landing in met3 beside each capacitor must keep 1.34 um from it, which grows the cell.
     - low
     - SN is the met3 bottom plate and the top plate goes to a VSS sheet in met4 (the MIM's top plate is the first terminal in the netlist).
     - DRC of the drawn cell and column in both decks (the cell pitch became 4.75 um, see the notes)
   * - R11
     - The retention budget used 20 fF and the nominal write device.
     - low
     - The budget is restated at 0.25 nA for 10 us. The characterisation gives 4.5 pA at ff_hot and 8.7 pA at sf_hot for the write device at 1.3 V.
     - retention at ff_hot and sf_hot over 30 samples
   * - R12
     - The write window is about 8 ns, not 10, and CS is largest at ss_cold.
     - low
     - The written 1 is checked after the real window with CS at the ss_cold corner's capacitance.
     - read_access prints ``stored1_v`` (0.78 V at ss_cold, over the 0.72 V the read device is sized for)
   * - S1
     - Refresh ran only in the workload bench at tt, and every refreshed row there was either overwritten or never read again, so a refresh that wrote back the data register, inverted data, the previous DSA, or nothing at all still gave 512 correct bits.
     - high
     - The workload reads rows 0 to 3 straight after their refresh and before any rewrite. A refresh bench on two columns starts four rows at decayed levels (a 1 at 0.45 VDD, a 0 at 0.25 V) in mixed data, refreshes them at every corner, requires each node back within 30 mV of a fresh 1 or under 50 mV, and reads the words back with the data register holding a different word.
     - refresh_restore row at every corner; the planted fault that wires the refresh path to the data register
   * - S2
     - The refresh sequencer and the transistor core are never simulated together, and the core states no setup or hold time. A sequencer output that moves 0.4 ns after the clock at ff_hot would reach registers whose clock runs about four stages behind CLK.
     - high
     - The core's setup (-0.141 ns) and hold (0.399 ns) are measured at ss_cold and ff_hot (``make setup-hold``), and the flow's SDC holds every output to the core to them at its slow and fast corners. Every output comes from a register and the reset is synchronous, so the outputs move only after a rising edge. The workload runs the routed gates with the core at tt and counts their current, and the checkerboard runs the RTL through d_cosim with the core at every corner.
     - ``sequencer_hold`` and ``sequencer_setup`` from the flow, against the core's setup and hold at all five corners (``make setup-hold``); the workload (function_typical, supply_current), whose routed gates drive the core directly, at tt in CI and at ss_cold and ff_hot in its records (``make workload-records``). The checkerboard runs the sequencer with the core at every corner, but its d_cosim moves the outputs 5 ns after the edge, so it shows their function and not their hold or setup at the core.
   * - C1
     - A row read as 1, written with 0 and read again at once leaves the node between the read device and the read select at 0 V, and that node shares its charge with RBL when RWL rises. At ff_hot the read-0 bitline sat 164 mV above VREF at SAE, against the 181 mV that read_access reported as its worst, because no bench read a row straight after its own rewrite.
     - medium
     - read_access reads row 5 as 1s, rewrites it with 0s and reads it at once, and prints ``share_mv``, the read-0 margin that the rewritten cell loses against the other reads of 0. The checkerboard reads every row of its inverse pattern straight after its own write. The design notes give the cost at each corner.
     - read_margin at every corner on the extracted cell; checkerboard at every corner
   * - C2
     - The offset bench loaded INP and INN alike, while in the macro INN sits on the 0.6 pF VREF capacitor and INP is RBL with its precharge device, which dips by about 250 mV after SAE on a read of 0.
     - low
     - The offset bench drives INP through 10 kOhm onto 40 fF with the precharge device held off, and INN through 1 kOhm onto the kit's 0.6 pF capacitor. A VREF sweep of read_access (``make vref-sweep``) finds the smallest margin that still reads.
     - sa_offset at every corner on the extracted latch, whose ramp now spans plus and minus 100 mV to hold the loading's systematic offset of 24 to 39 mV; the VREF sweep in the design notes
   * - C3
     - The same routine comment stood on every device of the row decoder and the delay line.
     - low
     - Each leaf gives a reason once, on the first device of a repeated group, and leaves its copies bare.
     - reading of ``cells/``
   * - D1
     - A track that only crosses a leaf was no port of it, so each leaf's extraction left it floating. The cell's VDD track in met2 coupled 0.23 fF to SN and 0.15 fF to RBL, and the sense amplifier's WBL track 0.88 fF to fp, 0.28 fF to fn and 0.53 fF to QEN. The whole core held 256 floating islands where the column has a driven supply and bitline.
     - low
     - Every crossing track is a port of its leaf, in the layout's labels and in the schematic's ports: VDD on the cell, WBL on the sense amplifier, and VSS on the precharge, whose new substrate tap under the VSS track replaces the untied substrate. The column netlist and the leaf benches follow (``doc/notes/leaf_through_tracks.md``).
     - LVS and the block benches of ``signoff/leaves.toml`` and ``signoff/column.toml``, with no extracted net outside the ports and device terminals; every row of ``signoff/edram.toml`` run again on the new extraction in CI
   * - D2
     - ``make signoff`` ran only the models configuration, so the drawn blocks' DRC, LVS and extracted rows were not in it.
     - low
     - ``make signoff`` runs every configuration in ``signoff/`` except the limits file, as CI does.
     - reading of the Makefile
   * - D3
     - A memory-test pattern read row 15 straight after writing 0s over its 1s and took 5.07 ns at ss_cold, against the 4.94 ns that read_access reported as its worst.
     - medium
     - No row change. At read_access's solver settings the rewrite-and-read takes 4.926 ns at ss_cold on rows 0, 5 and 15 alike, whether row 15 held 1s or 0s before, so neither its place nor its history costs time. The 5.07 ns comes back on read_access's own rows with the checkerboard's 0.2 ns step limit and bypass (5.073 ns). read_access keeps rows 5 and 10, whose address change in both directions is the slowest seen (``doc/notes/read_access_worst_row.md``).
     - read_access at every corner; the ss_cold runs of the note
   * - M1
     - A model fault planted in a drawn leaf's schematic moves nothing, because its extraction is what runs, and a slip that the model follows moves model and transistors together, so model_agreement cannot catch it.
     - high
     - The fault is a slip in ``timing_control``, which runs from its schematic: the first stage of the sense delay drawn 5 um long in place of 0.5 um. The model's read access at tt becomes 6.71 ns, over the 6 ns of the row ``model_access``, and stays under it at ff_hot and sf_hot.
     - the fault entry ``sense_delay_stage_long`` in ``signoff/edram.toml``, run by CI
   * - M2
     - The model bench at three corners with a transistor read at each, the flow run twice and the sequencer's gates at five corners would take the whole run past 200 CPU minutes.
     - high
     - The model bench runs at tt, ff_hot and sf_hot, and runs the transistor read at tt only. The flow runs once, in ``make build``, and the bench ``sequencer_flow`` reads that run's reports. The checkerboard runs the sequencer's RTL through d_cosim at its five corners, and only the workload (tt) runs its routed gates as transistors.
     - the CPU table of the README, from the last CI run
   * - M3
     - The model keeps a bit for milliseconds and random traffic rewrites every row often, so a bench or a 1 ms record with the refresh switched off still reads every word correctly.
     - medium
     - ``sequencer_bench`` checks the order of the refreshed rows and a timer on every row, so a missed refresh fails it without a misread. The planted fault ``pointer_skips_row_15`` gives 15 failures and no misread. The long record ``make sequencer-records`` writes every row once and then only reads for three times the model's own retention, once with the sequencer refreshing and once with the refresh held off in a patched copy, which misreads.
     - ``sequencer_bench`` and its fault in CI; the long record in the design notes
   * - M4
     - A reset in the middle of traffic sends the pointer back to row 0, so a row just ahead of the old pointer waits up to 9.3 us, and a bench that checks 5 us across the reset fails a correct sequencer.
     - medium
     - Every row's timer restarts at the reset edge, with a bound of 241 cycles (4.82 us, one refresh period and one slot), and the README and the design notes state the longer wait after a reset.
     - superseded by E1, which removes the longer wait: a warm reset no longer stops the refresh, and no timer restarts at it
   * - M5
     - A sequencer bench with no corner has no lawful source for the model's parameters, since benches share no results and the model takes no typed-in constants.
     - medium
     - ``sequencer_bench`` runs at tt and calls the model's characterisation code itself, on the same blocks that it lists in ``cell``.
     - ``sequencer_bench`` in CI
   * - M6
     - The hold time was to be taken at ff_hot only, but the clock's insertion delay inside the macro is longest at ss_cold.
     - low
     - Setup and hold are measured at ss_cold and ff_hot, and the larger of the two corners is kept for each pin. Hold is 0.399 ns at ss_cold against 0.188 ns at ff_hot. E5 extends the record to all five corners, which leave both figures unchanged.
     - the setup and hold table of the design notes, from ``make setup-hold``
   * - E1
     - A reset held the slot counter and sent the row pointer back to row 0, so no row was refreshed while RST_N was low, and after a one-edge reset at cycle 478 a row went 480 cycles (9.6 us) without a refresh. ``sequencer_bench`` restarted every row's timer at a reset but still expected the data written before it, so it could not see this.
     - high
     - POR_N, a power-on reset, gives the slot counter, the pointer, READY and the outputs their first state. RST_N is a warm reset that clears only the user side (no request taken, write data to 0), while the counter and pointer run on and READY follows the counter at every edge. ``sequencer_bench`` starts every row's timer at the power-on reset only, ends 15 warm resets on the 15 slot phases, holds one for 110 cycles, puts a request on the pins in the cycle after each release, checks READY at reset edges too, and reads back after each warm reset the row written last before it (``doc/notes/sequencer_warm_reset_refresh_gap.md``).
     - ``sequencer_bench`` in CI (0 failures, 18 warm resets, longest gap 241 cycles from the power-on reset); ``tests/test_sequencer_bench.py``, where copies with the old reset, a pointer sent back by the warm reset, READY set in reset or a request taken in reset each fail
   * - E2
     - The write data's clock gate was a loose latch and an AND gate, whose glitch safety rested on two separate leaves of the clock tree, and no gating check was shown.
     - medium
     - The RTL instantiates the kit's integrated clock gate ``sky130_fd_sc_hd__dlclkp_1``, simulated from the kit's functional Verilog in Icarus and d_cosim. The flow reports the setup and hold slack of the paths that end at its GATE pin at the slow and fast corners and stops where it finds no gate or no path. The user's input budget follows from those paths: 16.5 ns after the mean clock arrival, a setup time of 3.5 ns, stated in the README.
     - rows ``sequencer_gate_setup`` (0.542 ns, slow) and ``sequencer_gate_hold`` (0.567 ns, fast) of ``sequencer_flow``; ``tests/test_flow_report.py``
   * - E3
     - The reset test passed a sequencer whose write data registers had no reset: the clock gate's enable was unknown at the first edge, and Icarus took the unknown gated clock as a rising edge and loaded 0.
     - medium
     - ``sequencer_reset`` counts an unknown enable at any kit clock gate at any rising edge in ``unknown_outputs``, with every output bit. It starts from every input unknown with the power-on reset alone and puts a warm reset with unknown requests in the middle of traffic. The slip of leaving the reset term out of the gate's enable is the planted fault ``write_data_reset_left_out``, and the pointer fault is remade against the new RTL (``doc/notes/sequencer_reset_unknown_enable.md``).
     - ``sequencer_reset`` and the fault ``write_data_reset_left_out`` in CI (128 unknown output bits in the patched copy); ``tests/test_sequencer_bench.py``, where an enable unknown only at the power-on edge fails on the enable check alone
   * - E4
     - The routed layout of the sequencer had no DRC, and its antenna, slew, capacitance and fanout checks were not shown.
     - low
     - The flow runs the kit's KLayout deck (front end, back end and grid, one thread) on the final GDS and ``check_antennas`` on the final database, and counts slew, capacitance and fanout violations at both corners against a fanout limit of 10 set in the constraints. ``sequencer_flow`` prints each and fails where a report is missing or garbled (``doc/notes/flow_klayout_report_path.md``, ``doc/notes/sequencer_fanout_delay_cells.md``).
     - rows ``sequencer_drc``, ``sequencer_antenna``, ``sequencer_slew``, ``sequencer_capacitance`` and ``sequencer_fanout`` of ``sequencer_flow``, each 0; ``tests/test_flow_report.py``
   * - E5
     - The checkerboard's d_cosim moves the sequencer's outputs 5 ns after the edge, so it cannot show the hold of the sequencer's outputs at the core that S2 named as covered by it.
     - low
     - S2's coverage is corrected. The core's setup and hold are measured at all five corners, and the constraints take the worst of the five for every output to the core (setup -0.141 ns at ff_hot, hold 0.399 ns at ss_cold). The workload, whose routed gates drive the core directly, is recorded at ss_cold and ff_hot outside CI.
     - the five-corner setup and hold table and the workload records of the design notes (``make setup-hold``, ``make workload-records``); ``sequencer_setup`` and ``sequencer_hold`` of the flow
