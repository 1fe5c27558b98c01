* cml_out
.subckt cml_out inp inn outp outn ibias vdd vss

* bias mirror, 20 uA in, 3 mA tail
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNT tail ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
* 150 units of the diode, twice minimum length for output resistance

* input pair on the tank
XNP outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XNN outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* wide enough for 0.4 V peak a side to steer the whole tail

* loads, about 180 ohm for 0.54 V a side
XRP vdd outp vss sky130_fd_pr__res_high_po w=4 l=0.95
XRN vdd outn vss sky130_fd_pr__res_high_po w=4 l=0.95
Cw_outp outp vss 5f
Cw_outn outn vss 5f

* wire loads
* The tail strap spans the 30 fingers of the tail device and the input pair.
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_tail tail vss 6f
Cw_ibias ibias vss 10f
.ends cml_out
