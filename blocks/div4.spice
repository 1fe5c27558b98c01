* div4
.subckt div4 clk out vdd vss

* two-stage Johnson counter, 50% duty at a quarter of the clock
XF1 clk back vss vss vdd vdd first sky130_fd_sc_hd__dfxtp_1
XF2 clk first vss vss vdd vdd second back sky130_fd_sc_hd__dfxbp_1
* smallest kit flops, clock to output well inside the 1.67 ns period at ss_hot

* output buffer
XB1 second vss vss vdd vdd out sky130_fd_sc_hd__buf_4
* sharp edges into the detector's NAND inputs, the logic's clock and about 10 fF of route
Cw_out out vss 10f

* wire loads between the flops
Cw_back back vss 1.5f
Cw_first first vss 1f
Cw_second second vss 1f
.ends div4
