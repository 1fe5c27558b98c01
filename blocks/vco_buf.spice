* vco_buf
.subckt vco_buf inp inn clk ibias vdd vss

* bias input
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sinks the buffer's bias current; the self-biased stages below need no mirror

* coupling from the tank
XCP inp acp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCN inn acn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 100 fF in series with the inverter input, so the tank sees about 8.5 fF a side
Cw_acp acp vss 2f
Cw_acn acn vss 2f

* self-biased first inverters, one a side for equal tank loading
XFP acp midp vss sky130_fd_pr__res_high_po w=0.35 l=20
XFN acn midn vss sky130_fd_pr__res_high_po w=0.35 l=20
* about 20 kohm, 80 MHz high-pass corner with the coupling capacitor
XP1P midp acp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XN1P midp acp vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
XP1N midn acn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XN1N midn acn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74
* Three times the first cut, whose clock stopped 0.25 V short of ground and stayed
* 60% high at 6.5 GHz from 0.4 V peak at ss and -40 C, so the first stage missed edges.

* driver into the first divider stage
XP3 drive midn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XN3 drive midn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XP4 clk drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XN4 clk drive vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* about 12 fF of clock gates and wire in the first divider stage

* wire loads
* The buffer sits beside the tank, so each input runs about 15 um on met2.
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_midp midp vss 1f
Cw_midn midn vss 1f
Cw_drive drive vss 1f
Cw_clk clk vss 3f
Cw_ibias ibias vss 10f
.ends vco_buf
