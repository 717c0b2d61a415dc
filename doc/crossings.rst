Crossings
=========

The corners of the specification pair slow devices with cold and low supply, and fast devices with hot and high supply. The crossings below take the other ends of the supply and temperature ranges, and the resistor and capacitor corners against the transistor corner, with VREF at VDD - 0.3 V for each supply. Each block's shortest bench runs once at each crossing, with three fixed-seed mismatch samples, outside CI:

.. code-block:: sh

   make crossings

which runs ``signoff sim crossings/edram.toml read_access refresh sa_offset retention --corner ... --samples 3``. The configuration ``crossings/edram.toml`` includes ``signoff/edram.toml`` and adds the six corners. Every figure comes from the schematic of the control, decoder and wordline blocks with the four drawn leaves of the column extracted (cell, precharge, sense amplifier and write driver).

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - process, supply, temperature
     - read access (ns)
     - read margin (mV)
     - stored 1 (V)
     - refresh errors
     - retention errors (3 samples)
     - sense-amplifier offset (mV, 3 samples)
   * - ss_cold_high_vdd
     - ss, 1.98 V, -40 C
     - 3.07
     - 201.7
     - 1.086
     - 0
     - 0
     - 16.5 to 28.6
   * - ff_hot_low_vdd
     - ff, 1.62 V, 85 C
     - 3.41
     - 238.6
     - 0.899
     - 0
     - 0
     - 20.9 to 22.9
   * - fs_hot_low_vdd
     - fs, 1.62 V, 85 C
     - 3.99
     - 236.5
     - 0.815
     - 0
     - 0
     - 16.2 to 18.1
   * - sf_cold_low_vdd
     - sf, 1.62 V, -40 C
     - 4.39
     - 238.9
     - 0.856
     - 0
     - 0
     - 14.3 to 25.3
   * - ss_cold_passives_low
     - ss, 1.62 V, -40 C, resistors and capacitors low
     - 4.94
     - 239.5
     - 0.774
     - 0
     - 0
     - 14.5 to 18.5
   * - ff_hot_passives_high
     - ff, 1.98 V, 85 C, resistors and capacitors high
     - 2.45
     - 214.4
     - 1.206
     - 0
     - 0
     - 27.2 to 31.2

Every block worked at every crossing, and every figure that was measured meets its row. The mismatch samples stayed inside the same limits: the worst read margin was 198.2 mV (ss_cold_high_vdd) and the longest access 5.10 ns (ss_cold_passives_low), every refresh and retention sample read every bit, and every offset threshold lies inside the bench's ramp of plus and minus 100 mV. Three samples give no useful sigma, so the offset row itself is judged at the five corners of the specification in CI.

Every column comes from one run on 2026-12-25, after the input pair of the drawn latch was redrawn (``doc/notes/sense_amp_layout_offset.md``) and with the retention benches' 0.25 ns grid and 500 ns hold step (``doc/notes/retention_hold_step.md``). It was started with the command of ``make crossings`` at six jobs in place of two, ``signoff sim crossings/edram.toml read_access refresh sa_offset retention --corner <the six crossings> --samples 3 -j 6 --out build/crossings_new``, and exited 0 with all 84 runs finished. Against the run before the redraw, the read margins came out about 3 mV lower at every crossing and the access times within 0.01 ns.
