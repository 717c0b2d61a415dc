read bitline restore by the precharge device

* supply and precharge enable
vsup vdd 0 {vdd}
vpre pre_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
rpre pre_src pre_b 500

* bitline of 16 cells and the latch input, left at 0 V by a read of 1s
xdut pre_b rbl vdd 0 rbl_precharge
crbl rbl 0 40f
.ic v(rbl)=0

.control
set num_threads=1
save v(pre_b) v(rbl)
tran 5p 4n
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pre_b) v(rbl)
.endc
.end
