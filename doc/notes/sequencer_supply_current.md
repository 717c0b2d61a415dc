# Sequencer over the supply-current budget

With the stock flow's routed sequencer in front of the core, the workload at tt read all 512 bits but drew 318.89 uA, over the 300 uA of the supply-current row, against 208.79 uA for the core alone. The sequencer took 110 uA.

Cause: the stock netlist had 179 cells. Its clock tree was five clkbuf_16 driving 32 registers that all clocked every cycle, 16 of them only recirculating the write data through a mux, and a clkdlybuf4s15_1 sat on every one of the 46 ports. Run alone on the kit's SPICE cells at tt under the workload's stimulus, it drew 75.8 uA from 100 ns to 1.4 us: 30.3 uA in the clock tree, 23.3 uA in the registers, 8.3 uA in the port buffers and 13.9 uA in the other gates.

Fix, in three steps, each run alone the same way from 100 to 800 ns:
- ports left unbuffered and a tree of clkbuf_4: 55.6 uA;
- the write data's 16 registers clocked through a latch-based gate only on a taken write or in reset, with the user inputs' budget cut from 10 to 8 ns, so that REQ and WE reach the gate's latch before it opens: 44.4 uA;
- a tree of clkbuf_2: 40.3 uA (13.2 uA of clock tree, 19.5 uA of registers, 7.6 uA of other gates).

With the extracted kit cells in the workload at tt, the second netlist drew 270.13 uA and the committed third 269.14 uA in all, each with 512 bits correct (`signoff sim signoff/edram.toml workload --corner tt`).

The latch and AND gate were later replaced by the kit's integrated clock gate, whose enable need only settle before the rising edge, so the user inputs' budget was set again from the paths into its GATE pin (16.5 ns). With that netlist the workload at tt drew 265.87 uA.
