.subckt edram_core clk ce we ref a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vref vdd vss
* control and row path
xctl clk ce we ref a0 a1 a2 a3 ra0 ra0b ra1 ra1b ra2 ra2b ra3 ra3b clkr pre_b rden sae qen wen wren sel vdd vss timing_control
xdec ra0 ra0b ra1 ra1b ra2 ra2b ra3 ra3b rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15 vdd vss row_decoder
xwl0 rowb0 rden wren rwl0 wwl0 vdd vss wordline_driver
xwl1 rowb1 rden wren rwl1 wwl1 vdd vss wordline_driver
xwl2 rowb2 rden wren rwl2 wwl2 vdd vss wordline_driver
xwl3 rowb3 rden wren rwl3 wwl3 vdd vss wordline_driver
xwl4 rowb4 rden wren rwl4 wwl4 vdd vss wordline_driver
xwl5 rowb5 rden wren rwl5 wwl5 vdd vss wordline_driver
xwl6 rowb6 rden wren rwl6 wwl6 vdd vss wordline_driver
xwl7 rowb7 rden wren rwl7 wwl7 vdd vss wordline_driver
xwl8 rowb8 rden wren rwl8 wwl8 vdd vss wordline_driver
xwl9 rowb9 rden wren rwl9 wwl9 vdd vss wordline_driver
xwl10 rowb10 rden wren rwl10 wwl10 vdd vss wordline_driver
xwl11 rowb11 rden wren rwl11 wwl11 vdd vss wordline_driver
xwl12 rowb12 rden wren rwl12 wwl12 vdd vss wordline_driver
xwl13 rowb13 rden wren rwl13 wwl13 vdd vss wordline_driver
xwl14 rowb14 rden wren rwl14 wwl14 vdd vss wordline_driver
xwl15 rowb15 rden wren rwl15 wwl15 vdd vss wordline_driver

* data registers
xdr0 clkr d0 vss dr0 drb0 vdd vss dff
xdr1 clkr d1 vss dr1 drb1 vdd vss dff
xdr2 clkr d2 vss dr2 drb2 vdd vss dff
xdr3 clkr d3 vss dr3 drb3 vdd vss dff
xdr4 clkr d4 vss dr4 drb4 vdd vss dff
xdr5 clkr d5 vss dr5 drb5 vdd vss dff
xdr6 clkr d6 vss dr6 drb6 vdd vss dff
xdr7 clkr d7 vss dr7 drb7 vdd vss dff
xdr8 clkr d8 vss dr8 drb8 vdd vss dff
xdr9 clkr d9 vss dr9 drb9 vdd vss dff
xdr10 clkr d10 vss dr10 drb10 vdd vss dff
xdr11 clkr d11 vss dr11 drb11 vdd vss dff
xdr12 clkr d12 vss dr12 drb12 vdd vss dff
xdr13 clkr d13 vss dr13 drb13 vdd vss dff
xdr14 clkr d14 vss dr14 drb14 vdd vss dff
xdr15 clkr d15 vss dr15 drb15 vdd vss dff

* columns
xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr0 vref q0 vdd vss edram_column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr1 vref q1 vdd vss edram_column
xcol2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr2 vref q2 vdd vss edram_column
xcol3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr3 vref q3 vdd vss edram_column
xcol4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr4 vref q4 vdd vss edram_column
xcol5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr5 vref q5 vdd vss edram_column
xcol6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr6 vref q6 vdd vss edram_column
xcol7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr7 vref q7 vdd vss edram_column
xcol8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr8 vref q8 vdd vss edram_column
xcol9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr9 vref q9 vdd vss edram_column
xcol10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr10 vref q10 vdd vss edram_column
xcol11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr11 vref q11 vdd vss edram_column
xcol12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr12 vref q12 vdd vss edram_column
xcol13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr13 vref q13 vdd vss edram_column
xcol14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr14 vref q14 vdd vss edram_column
xcol15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 
+ pre_b sae qen wen sel dr15 vref q15 vdd vss edram_column

* reference decoupling
xcref vss vref sky130_fd_pr__cap_mim_m3_1 w=17 l=17   $ about 0.6 pF, 16 x c_rbl, so latch kickback on vref is common mode
.ends
