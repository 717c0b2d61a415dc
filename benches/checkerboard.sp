checkerboard and its inverse written and read back at 50 MHz

.include benches/stim/checkerboard.inc
.include netlist/edram_core.spice
.include netlist/edram_column.spice
.include benches/bench_load.spice

* refresh sequencer, its rtl in icarus
* the macro captures at the rising edge and holds each input 0.399 ns after it, and its setup
* limit lies 0.141 ns after the next edge; a 5 ns output delay moves the sequencer's outputs
* where the pwl benches move their inputs, 4.6 ns clear of the hold time and 15 ns before setup
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/refresh_sequencer.vvp"] delay=5n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
aseq_in [clk por_n rst_n req we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15]
+ [clk_bit por_n_bit rst_n_bit req_bit we_bit addr0_bit addr1_bit addr2_bit addr3_bit din0_bit din1_bit din2_bit din3_bit din4_bit din5_bit din6_bit din7_bit din8_bit din9_bit din10_bit din11_bit din12_bit din13_bit din14_bit din15_bit] to_logic
aseq [clk_bit por_n_bit rst_n_bit req_bit we_bit addr0_bit addr1_bit addr2_bit addr3_bit din0_bit din1_bit din2_bit din3_bit din4_bit din5_bit din6_bit din7_bit din8_bit din9_bit din10_bit din11_bit din12_bit din13_bit din14_bit din15_bit]
+ [ready_bit ce_bit we_core_bit ref_core_bit a0_bit a1_bit a2_bit a3_bit d0_bit d1_bit d2_bit d3_bit d4_bit d5_bit d6_bit d7_bit d8_bit d9_bit d10_bit d11_bit d12_bit d13_bit d14_bit d15_bit] sequencer
aseq_out [ce_bit we_core_bit ref_core_bit a0_bit a1_bit a2_bit a3_bit d0_bit d1_bit d2_bit d3_bit d4_bit d5_bit d6_bit d7_bit d8_bit d9_bit d10_bit d11_bit d12_bit d13_bit d14_bit d15_bit]
+ [ce_drv we_core_drv ref_core_drv a0_drv a1_drv a2_drv a3_drv d0_drv d1_drv d2_drv d3_drv d4_drv d5_drv d6_drv d7_drv d8_drv d9_drv d10_drv d11_drv d12_drv d13_drv d14_drv d15_drv] to_pin
rout_ce ce_drv ce 500
rout_we_core we_core_drv we_core 500
rout_ref_core ref_core_drv ref_core 500
rout_a0 a0_drv a0 500
rout_a1 a1_drv a1 500
rout_a2 a2_drv a2 500
rout_a3 a3_drv a3 500
rout_d0 d0_drv d0 500
rout_d1 d1_drv d1 500
rout_d2 d2_drv d2 500
rout_d3 d3_drv d3 500
rout_d4 d4_drv d4 500
rout_d5 d5_drv d5 500
rout_d6 d6_drv d6 500
rout_d7 d7_drv d7 500
rout_d8 d8_drv d8 500
rout_d9 d9_drv d9 500
rout_d10 d10_drv d10 500
rout_d11 d11_drv d11 500
rout_d12 d12_drv d12 500
rout_d13 d13_drv d13 500
rout_d14 d14_drv d14 500
rout_d15 d15_drv d15 500

* supply and reference
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rvref vref_in vref 1k

xcore clk ce we_core ref_core a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref vdd 0 edram_core

* next stage on every q
xload0 q0 vdd 0 bench_load
xload1 q1 vdd 0 bench_load
xload2 q2 vdd 0 bench_load
xload3 q3 vdd 0 bench_load
xload4 q4 vdd 0 bench_load
xload5 q5 vdd 0 bench_load
xload6 q6 vdd 0 bench_load
xload7 q7 vdd 0 bench_load
xload8 q8 vdd 0 bench_load
xload9 q9 vdd 0 bench_load
xload10 q10 vdd 0 bench_load
xload11 q11 vdd 0 bench_load
xload12 q12 vdd 0 bench_load
xload13 q13 vdd 0 bench_load
xload14 q14 vdd 0 bench_load
xload15 q15 vdd 0 bench_load

.control
set num_threads=1
save v(clk) v(xcore.sae) v(vref) v(q0) v(xcore.xcol0.rbl) v(q1) v(xcore.xcol1.rbl) v(q2) v(xcore.xcol2.rbl) v(q3) v(xcore.xcol3.rbl) v(q4) v(xcore.xcol4.rbl) v(q5) v(xcore.xcol5.rbl) v(q6) v(xcore.xcol6.rbl) v(q7) v(xcore.xcol7.rbl) v(q8) v(xcore.xcol8.rbl) v(q9) v(xcore.xcol9.rbl) v(q10) v(xcore.xcol10.rbl) v(q11) v(xcore.xcol11.rbl) v(q12) v(xcore.xcol12.rbl) v(q13) v(xcore.xcol13.rbl) v(q14) v(xcore.xcol14.rbl) v(q15) v(xcore.xcol15.rbl)
* a 0.2 ns step limit: this bench counts correct bits, and its printed margin comes
* out 16 mV below to 6 mV above that of a 0.1 ns limit at tt; read_access keeps
* 0.1 ns for the margin and access rows. A 0.3 ns limit misread 8 bits at ss_cold
* bypass lets ngspice reuse a device's last evaluation while its terminal voltages stay
* within the solver's tolerances, as most of the array's cells do in any cycle: at tt, ss_cold and
* ff_hot it read the same 512 bits with margins within 0.6 mV and took 12 to 16% less cpu
* ngspice tightens trtol from 7 to 1 wherever an xspice device is present, which took the run
* at tt from about 11 to 18 cpu minutes; xtrtol keeps the core's truncation tolerance at that
* of every other bench, and the sequencer's outputs reach it as bridge ramps with breakpoints
.option bypass=1 xtrtol=7
tran 0.2n $&tstop
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xcore.sae) v(vref) v(q0) v(xcore.xcol0.rbl) v(q1) v(xcore.xcol1.rbl) v(q2) v(xcore.xcol2.rbl) v(q3) v(xcore.xcol3.rbl) v(q4) v(xcore.xcol4.rbl) v(q5) v(xcore.xcol5.rbl) v(q6) v(xcore.xcol6.rbl) v(q7) v(xcore.xcol7.rbl) v(q8) v(xcore.xcol8.rbl) v(q9) v(xcore.xcol9.rbl) v(q10) v(xcore.xcol10.rbl) v(q11) v(xcore.xcol11.rbl) v(q12) v(xcore.xcol12.rbl) v(q13) v(xcore.xcol13.rbl) v(q14) v(xcore.xcol14.rbl) v(q15) v(xcore.xcol15.rbl)
.endc
.end
