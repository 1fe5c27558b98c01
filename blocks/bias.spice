* Bias, beta multiplier and Vgs/R reference with start-up
.subckt bias vdd vss ib_tail ib_buf ib_cml ib_pump ib_mon ib_bank

* PTAT beta multiplier
* lvt mirrors, because a pfet_01v8 diode leaves the references no headroom at -40 C
XMP1 n1 pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMP2 pp pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 0.65 uA/um, near weak inversion, so the current is mostly n*VT*ln(8)/R
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* eight times the diode for n*VT*ln(8) across the resistor
XMN2 pp n1 rs vss sky130_fd_pr__nfet_01v8 L=1 W=160 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* two segments of the filter resistor's own geometry, so R tracks the loop filter
XR1a rs r1a vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR1b r1a vss vss sky130_fd_pr__res_high_po w=1.41 l=12.56

* PTAT start-up
* a 20 um long pull-up, which the sense device overrides once n1 rises
XMPS1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS1 su1 n1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNS2 pp su1 n1 vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Vgs/R reference
XMPA da pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMPB pv pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Vgs of about 0.6 V at 14 uA across fourteen filter segments
XMNA da x vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNB pv da x vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR2a x r2a vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2b r2a r2b vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2c r2b r2c vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2d r2c r2d vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2e r2d r2e vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2f r2e r2f vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2g r2f r2g vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2h r2g r2h vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2i r2h r2i vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2j r2i r2j vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2k r2j r2k vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2l r2k r2l vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2m r2l r2m vss sky130_fd_pr__res_high_po w=1.41 l=12.56
XR2n r2m vss vss sky130_fd_pr__res_high_po w=1.41 l=12.56

* Vgs/R start-up
* same as the PTAT start-up, sensing the reference device's drain
XMPS2 su2 vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS3 su2 da vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNS4 pv su2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pump output
* a quarter PTAT and three quarters Vgs/R holds Icp*R flat over process and temperature
XMOP1 ib_pump pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=7.67 nf=2 ad=1.1121 as=2.2243 pd=8.25 ps=16.5
XMOP2 ib_pump pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=21.04 nf=4 ad=3.0508 as=4.5762 pd=22.2 ps=33.3

* Tail output
* five times the pump output, same mix
XMOT1 ib_tail pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=38.7 nf=8 ad=5.6115 as=7.0144 pd=41.02 ps=51.275
XMOT2 ib_tail pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=106 nf=20 ad=15.37 as=16.907 pd=111.8 ps=122.98

* Buffer outputs
* 20 uA each, same mix as the pump output
XMOB1 ib_buf pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=7.74 nf=2 ad=1.1223 as=2.2446 pd=8.32 ps=16.64
XMOB2 ib_buf pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=21.2 nf=4 ad=3.074 as=4.611 pd=22.36 ps=33.54
XMOC1 ib_cml pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=7.74 nf=2 ad=1.1223 as=2.2446 pd=8.32 ps=16.64
XMOC2 ib_cml pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=21.2 nf=4 ad=3.074 as=4.611 pd=22.36 ps=33.54

* Monitor and bank outputs
XMOM1 ib_mon pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=7.74 nf=2 ad=1.1223 as=2.2446 pd=8.32 ps=16.64
XMOM2 ib_mon pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=21.2 nf=4 ad=3.074 as=4.611 pd=22.36 ps=33.54
XMOK1 ib_bank pp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=7.74 nf=2 ad=1.1223 as=2.2446 pd=8.32 ps=16.64
XMOK2 ib_bank pv vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=21.2 nf=4 ad=3.074 as=4.611 pd=22.36 ps=33.54

* Wire loads
Cw_pp pp vdd 30f
Cw_pv pv vdd 30f

.ends bias
