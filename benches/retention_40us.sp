retention of both states on two columns after a 40 us hold with the write bitlines opposite

.include benches/stim/retention_40us.inc
.include netlist/edram_pair.spice
.include netlist/edram_column.spice
.include benches/bench_load.spice

* supply and reference
vsup vdd 0 {vdd}
vref_src vref_in 0 {vref}
rvref vref_in vref 1k

xcore clk ce we ref a0 a1 a2 a3 d0 d1 q0 q1 vref vdd 0 edram_pair
xload0 q0 vdd 0 bench_load
xload1 q1 vdd 0 bench_load

.control
set num_threads=1
save v(clk) v(xcore.sae) v(vref) v(q0) v(q1) v(xcore.xcol0.rbl) v(xcore.xcol1.rbl) v(xcore.xcol0.xcell0.sn) v(xcore.xcol1.xcell0.sn) v(xcore.xcol0.xcell1.sn) v(xcore.xcol1.xcell1.sn) v(xcore.xcol0.xcell2.sn) v(xcore.xcol1.xcell2.sn) v(xcore.xcol0.xcell3.sn) v(xcore.xcol1.xcell3.sn) v(xcore.xcol0.xcell4.sn) v(xcore.xcol1.xcell4.sn) v(xcore.xcol0.xcell5.sn) v(xcore.xcol1.xcell5.sn) v(xcore.xcol0.xcell6.sn) v(xcore.xcol1.xcell6.sn) v(xcore.xcol0.xcell7.sn) v(xcore.xcol1.xcell7.sn)
* a coarse step limit through the hold keeps a sample short: the storage nodes move by
* millivolts a microsecond there, and a 500 ns limit gives the same levels as 20 ns
tran 0.1n $&tstop 0 500n
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xcore.sae) v(vref) v(q0) v(q1) v(xcore.xcol0.rbl) v(xcore.xcol1.rbl) v(xcore.xcol0.xcell0.sn) v(xcore.xcol1.xcell0.sn) v(xcore.xcol0.xcell1.sn) v(xcore.xcol1.xcell1.sn) v(xcore.xcol0.xcell2.sn) v(xcore.xcol1.xcell2.sn) v(xcore.xcol0.xcell3.sn) v(xcore.xcol1.xcell3.sn) v(xcore.xcol0.xcell4.sn) v(xcore.xcol1.xcell4.sn) v(xcore.xcol0.xcell5.sn) v(xcore.xcol1.xcell5.sn) v(xcore.xcol0.xcell6.sn) v(xcore.xcol1.xcell6.sn) v(xcore.xcol0.xcell7.sn) v(xcore.xcol1.xcell7.sn)
.endc
.end
