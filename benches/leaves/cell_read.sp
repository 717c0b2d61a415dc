gain cell read current after a write of 1 and of 0

vsup vdd 0 {vdd}

* write 1, read, write 0, read; wbl goes opposite once each write closes
vwbl wbl_src 0 pwl(0 0 1n 0 1.2n {vdd} 11n {vdd} 11.2n 0 30n 0 30.2n {vdd})
rwbl wbl_src wbl 500
vwwl wwl_src 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0 17n 0 17.2n {vdd} 25n {vdd} 25.2n 0)
rwwl wwl_src wwl 500
vrwl rwl_src 0 pwl(0 0 12n 0 12.2n {vdd} 14n {vdd} 14.2n 0 27n 0 27.2n {vdd} 29n {vdd} 29.2n 0)
rrwl rwl_src rwl 500

* read bitline held at the precharge level, so i(vrbl) is the cell current
vrbl rbl 0 {vdd}
xdut wwl rwl wbl rbl vdd 0 edram_cell

.control
set num_threads=1
save v(wwl) v(rwl) i(vrbl)
tran 0.1n 31n
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(wwl) v(rwl) i(vrbl)
.endc
.end
