* vco_tail
.subckt vco_tail tail ibias vss

* reference diode
* one finger of the 22 in the output, L = 0.5 for the tail's flicker noise
X_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate filter
* about 60 kOhm and 1.6 pF, corner near 1.6 MHz, keeps the bias and its noise off the tail
X_filter ibias gate vss sky130_fd_pr__res_high_po w=0.35 l=60
X_hold vss gate vss vss sky130_fd_pr__nfet_01v8 L=10 W=20 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* tail source
* 22 times the reference, 2.2 mA, which holds the swing near 0.45 V a side so that the tuning
* devices stay within 1.95 V at ff_cold and 0.5 V of vtune
X_source tail gate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=88 nf=22 ad=12.76 as=12.76 pd=94.38 ps=94.38
.ends vco_tail
