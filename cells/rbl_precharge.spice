.subckt rbl_precharge pre_b rbl vdd vss
xmp rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ restores 40 fF of rbl from 0 v in under 1 ns at ss_cold
.ends
