read access, bitline margin and write bitline movement of the macro

.include benches/stim/read_access.inc
.include netlist/edram_core.spice
.include netlist/edram_column.spice
.include benches/bench_load.spice

* supply and reference
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rvref vref_in vref 1k

xcore clk ce we ref a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vref vdd 0 edram_core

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
save v(clk) v(xcore.sae) v(xcore.pre_b) v(vref) i(vsup) v(q0) v(xcore.xcol0.rbl) v(xcore.xcol0.wbl) v(xcore.xcol0.xcell5.sn) v(q1) v(xcore.xcol1.rbl) v(xcore.xcol1.wbl) v(xcore.xcol1.xcell5.sn) v(q2) v(xcore.xcol2.rbl) v(xcore.xcol2.wbl) v(xcore.xcol2.xcell5.sn) v(q3) v(xcore.xcol3.rbl) v(xcore.xcol3.wbl) v(xcore.xcol3.xcell5.sn) v(q4) v(xcore.xcol4.rbl) v(xcore.xcol4.wbl) v(xcore.xcol4.xcell5.sn) v(q5) v(xcore.xcol5.rbl) v(xcore.xcol5.wbl) v(xcore.xcol5.xcell5.sn) v(q6) v(xcore.xcol6.rbl) v(xcore.xcol6.wbl) v(xcore.xcol6.xcell5.sn) v(q7) v(xcore.xcol7.rbl) v(xcore.xcol7.wbl) v(xcore.xcol7.xcell5.sn) v(q8) v(xcore.xcol8.rbl) v(xcore.xcol8.wbl) v(xcore.xcol8.xcell5.sn) v(q9) v(xcore.xcol9.rbl) v(xcore.xcol9.wbl) v(xcore.xcol9.xcell5.sn) v(q10) v(xcore.xcol10.rbl) v(xcore.xcol10.wbl) v(xcore.xcol10.xcell5.sn) v(q11) v(xcore.xcol11.rbl) v(xcore.xcol11.wbl) v(xcore.xcol11.xcell5.sn) v(q12) v(xcore.xcol12.rbl) v(xcore.xcol12.wbl) v(xcore.xcol12.xcell5.sn) v(q13) v(xcore.xcol13.rbl) v(xcore.xcol13.wbl) v(xcore.xcol13.xcell5.sn) v(q14) v(xcore.xcol14.rbl) v(xcore.xcol14.wbl) v(xcore.xcol14.xcell5.sn) v(q15) v(xcore.xcol15.rbl) v(xcore.xcol15.wbl) v(xcore.xcol15.xcell5.sn)
tran 0.1n $&tstop
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xcore.sae) v(xcore.pre_b) v(vref) i(vsup) v(q0) v(xcore.xcol0.rbl) v(xcore.xcol0.wbl) v(xcore.xcol0.xcell5.sn) v(q1) v(xcore.xcol1.rbl) v(xcore.xcol1.wbl) v(xcore.xcol1.xcell5.sn) v(q2) v(xcore.xcol2.rbl) v(xcore.xcol2.wbl) v(xcore.xcol2.xcell5.sn) v(q3) v(xcore.xcol3.rbl) v(xcore.xcol3.wbl) v(xcore.xcol3.xcell5.sn) v(q4) v(xcore.xcol4.rbl) v(xcore.xcol4.wbl) v(xcore.xcol4.xcell5.sn) v(q5) v(xcore.xcol5.rbl) v(xcore.xcol5.wbl) v(xcore.xcol5.xcell5.sn) v(q6) v(xcore.xcol6.rbl) v(xcore.xcol6.wbl) v(xcore.xcol6.xcell5.sn) v(q7) v(xcore.xcol7.rbl) v(xcore.xcol7.wbl) v(xcore.xcol7.xcell5.sn) v(q8) v(xcore.xcol8.rbl) v(xcore.xcol8.wbl) v(xcore.xcol8.xcell5.sn) v(q9) v(xcore.xcol9.rbl) v(xcore.xcol9.wbl) v(xcore.xcol9.xcell5.sn) v(q10) v(xcore.xcol10.rbl) v(xcore.xcol10.wbl) v(xcore.xcol10.xcell5.sn) v(q11) v(xcore.xcol11.rbl) v(xcore.xcol11.wbl) v(xcore.xcol11.xcell5.sn) v(q12) v(xcore.xcol12.rbl) v(xcore.xcol12.wbl) v(xcore.xcol12.xcell5.sn) v(q13) v(xcore.xcol13.rbl) v(xcore.xcol13.wbl) v(xcore.xcol13.xcell5.sn) v(q14) v(xcore.xcol14.rbl) v(xcore.xcol14.wbl) v(xcore.xcol14.xcell5.sn) v(q15) v(xcore.xcol15.rbl) v(xcore.xcol15.wbl) v(xcore.xcol15.xcell5.sn)
.endc
.end
