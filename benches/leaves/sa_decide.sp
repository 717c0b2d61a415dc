sense amplifier decision time with 100 mV on either side of the reference

* the bitline sits 100 mV under vref (a read of 1), over it, then under it again
.param period=5n
vsup vdd 0 {vdd}
vsae sae_src 0 pulse(0 {vdd} 1n 100p 100p {period/2} {period})
rsae sae_src sae 1k
vqen qen_src 0 pulse(0 {vdd} 1.3n 100p 100p 1.5n {period})
rqen qen_src qen 1k
vinp inp_src 0 pwl(0 {vref-0.1} 3.8n {vref-0.1} 4n {vref+0.1} 8.8n {vref+0.1} 9n {vref-0.1})
rinp inp_src inp 10k
cinp inp 0 40f
xpre vdd inp vdd 0 rbl_precharge
vinn inn_src 0 {vref}
rinn inn_src inn 1k
xcref 0 inn sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* write bitline, held by the idle write driver
vwbl wbl 0 0
xsa sae qen inp inn dsa q wbl vdd 0 sense_amp

* next stages: write driver select on dsa, q wire and buffer input
xdl1 dsa_load dsa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2 dsa_load dsa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cq q 0 10f
xql1 q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xql2 q_load q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
save v(sae) v(inp) v(inn) v(dsa)
tran 10p 16n
shell python3 $ROOT/benches/cpu_time.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(sae) v(inp) v(inn) v(dsa)
.endc
.end
