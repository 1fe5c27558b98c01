* tspc_div2
.subckt tspc_div2 clk q qb vdd vss

* p latch, transparent while clk is low
XP1 stack1 state vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 first clk stack1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* series pull-up of first, widened from 1.26 um once the wire loads left first
* short of the rail at 6.8 GHz, ss and -40 C
XN1 first state vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* smallest lvt device, light load on state

* precharged n stage
XP3 second clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* precharges about 6 fF with its wire in the low phase
XN2 second first stack2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XN3 stack2 clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* second falls within a quarter period at 7 GHz, ss_hot

* n latch, transparent while clk is high
XP4 state second vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* state rising is the slowest edge of the high phase
XN4 state clk stack3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 stack3 second vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um, since 1.26 um gained nothing at ss and -40 C

* outputs
XP6 q state vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN6 q state vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sharp edges into the next stage's 10 fF of clock gates; a narrower inverter gave slow
* edges there and a lower toggle limit for all its lighter load on state
XP7 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN7 qb q vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, qb has no load in the chain

* wire loads
* Short local wires inside a cell about 6 by 4 um. state also runs back to XP1
* and across to the output inverter, and q runs on to the next stage's clock gates.
Cw_stack1 stack1 vss 0.2f
Cw_first first vss 0.5f
Cw_second second vss 0.6f
Cw_stack2 stack2 vss 0.2f
Cw_state state vss 0.8f
Cw_stack3 stack3 vss 0.2f
Cw_q q vss 2f
Cw_qb qb vss 0.5f
.ends tspc_div2
