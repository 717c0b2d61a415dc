.subckt edram_cell wwl rwl wbl rbl vdd vss
* storage
xmw wbl wwl sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ standard vt and long l cut subthreshold and dibl leakage off sn
xcs vss sn sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ about 22 fF, holds wordline coupling on sn under 30 mV

* read stack
xmr x sn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ wide, long lvt: over 15 uA from a 0.72 V gate at ss_cold
xms rbl rwl x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ select on the rbl side keeps sn off the bitline swing
.ends
