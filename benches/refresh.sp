refresh of decayed rows on two columns, restored levels and read back

.include benches/stim/refresh.inc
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

* power-on with the chip deselected, so no write wordline opens before the first edge
.ic v(xcore.xctl.xce.s)={vdd}

* decayed starting levels, column 0 holds 1 0 1 0 and column 1 the inverse
.ic v(xcore.xcol0.xcell0.sn)={0.45*vdd} v(xcore.xcol1.xcell0.sn)=0.25
.ic v(xcore.xcol0.xcell1.sn)=0.25 v(xcore.xcol1.xcell1.sn)={0.45*vdd}
.ic v(xcore.xcol0.xcell2.sn)={0.45*vdd} v(xcore.xcol1.xcell2.sn)=0.25
.ic v(xcore.xcol0.xcell3.sn)=0.25 v(xcore.xcol1.xcell3.sn)={0.45*vdd}

.control
set num_threads=1
save v(clk) v(xcore.sae) v(vref) v(q0) v(q1) v(xcore.xcol0.rbl) v(xcore.xcol1.rbl) v(xcore.xcol0.xcell0.sn) v(xcore.xcol1.xcell0.sn) v(xcore.xcol0.xcell1.sn) v(xcore.xcol1.xcell1.sn) v(xcore.xcol0.xcell2.sn) v(xcore.xcol1.xcell2.sn) v(xcore.xcol0.xcell3.sn) v(xcore.xcol1.xcell3.sn) v(xcore.xcol0.xcell8.sn) v(xcore.xcol1.xcell8.sn)
tran 0.1n $&tstop
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(xcore.sae) v(vref) v(q0) v(q1) v(xcore.xcol0.rbl) v(xcore.xcol1.rbl) v(xcore.xcol0.xcell0.sn) v(xcore.xcol1.xcell0.sn) v(xcore.xcol0.xcell1.sn) v(xcore.xcol1.xcell1.sn) v(xcore.xcol0.xcell2.sn) v(xcore.xcol1.xcell2.sn) v(xcore.xcol0.xcell3.sn) v(xcore.xcol1.xcell3.sn) v(xcore.xcol0.xcell8.sn) v(xcore.xcol1.xcell8.sn)
.endc
.end
