.subckt rbl_precharge pre_b rbl vdd
xmp rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ restores 40 fF of rbl in under 1 ns
.ends
