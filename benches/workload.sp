seeded random words with refresh cycles at 50 MHz, read back and supply current

.include benches/stim/workload.inc
.include netlist/edram_core.spice
.include netlist/edram_column.spice
.include benches/bench_load.spice
.include build/flow/refresh_sequencer.spice

* supply and reference
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rvref vref_in vref 1k

* refresh sequencer, routed gates on the core's supply
xseq clk por_n rst_n req we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ ready ce we_core ref_core a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd 0 refresh_sequencer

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
save v(clk) v(xcore.sae) v(vref) i(vsup) v(q0) v(xcore.xcol0.rbl) v(q1) v(xcore.xcol1.rbl) v(q2) v(xcore.xcol2.rbl) v(q3) v(xcore.xcol3.rbl) v(q4) v(xcore.xcol4.rbl) v(q5) v(xcore.xcol5.rbl) v(q6) v(xcore.xcol6.rbl) v(q7) v(xcore.xcol7.rbl) v(q8) v(xcore.xcol8.rbl) v(q9) v(xcore.xcol9.rbl) v(q10) v(xcore.xcol10.rbl) v(q11) v(xcore.xcol11.rbl) v(q12) v(xcore.xcol12.rbl) v(q13) v(xcore.xcol13.rbl) v(q14) v(xcore.xcol14.rbl) v(q15) v(xcore.xcol15.rbl)
* a 0.2 ns step limit: at tt it moved the average supply current by 0.4% against a
* 0.1 ns limit (208.4 against 207.5 uA) and took a quarter less cpu; the printed
* margin comes out 18 mV lower, and read_access keeps 0.1 ns for the margin rows
* bypass, as in the checkerboard: at tt the average supply current moved from 208.38 to
* 208.45 uA, with the same bits and q_hold figures
.option bypass=1
tran 0.2n $&tstop
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xcore.sae) v(vref) i(vsup) v(q0) v(xcore.xcol0.rbl) v(q1) v(xcore.xcol1.rbl) v(q2) v(xcore.xcol2.rbl) v(q3) v(xcore.xcol3.rbl) v(q4) v(xcore.xcol4.rbl) v(q5) v(xcore.xcol5.rbl) v(q6) v(xcore.xcol6.rbl) v(q7) v(xcore.xcol7.rbl) v(q8) v(xcore.xcol8.rbl) v(q9) v(xcore.xcol9.rbl) v(q10) v(xcore.xcol10.rbl) v(q11) v(xcore.xcol11.rbl) v(q12) v(xcore.xcol12.rbl) v(q13) v(xcore.xcol13.rbl) v(q14) v(xcore.xcol14.rbl) v(q15) v(xcore.xcol15.rbl)
.endc
.end
