* tank
.subckt tank outp outn tail vtune b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vss

* cross-coupled pair
* 1.1 mA a side, gm/ID near 9 for start-up at the lowest band at ss_hot with half the tail current
X_pair_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=10 ad=4.35 as=4.35 pd=32.9 ps=32.9
X_pair_n outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=10 ad=4.35 as=4.35 pd=32.9 ps=32.9

* tuning devices
* Half of the tuning capacitance is an nfet_01v8 pair with gates on the tank and source and drain
* on vtune, half a pfet_01v8 pair with gates on vtune and source, drain and n-well on the tank.
* Either alone centres its C-V curve at the window's edge at some corner (the nfet near 1.2 V at
* ff_cold, the pfet near 0.6 V in the slow cold crossing). Together they hold the gain within about
* a factor of two over 0.7 to 1.2 V at every corner and crossing.
* Each half swings about 48 fF a side over 0.5 to 1.3 V, three bank units together.
X_tune_np vtune outp vtune vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=11.6 pd=85.8 ps=85.8
X_tune_nn vtune outn vtune vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=20 ad=11.6 as=11.6 pd=85.8 ps=85.8
X_tune_pp outp vtune outp outp sky130_fd_pr__pfet_01v8 L=0.35 W=32 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
X_tune_pn outn vtune outn outn sky130_fd_pr__pfet_01v8 L=0.35 W=32 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32
* n-well of each pfet to the substrate, about 4.8 by 6.6 um
X_well_p vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=32 perim=23
X_well_n vss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=32 perim=23

* fixed capacitance
* Thick-oxide devices, always inverted with source and drain on vss, add 0.17 pF a side so that
* the bands centre on 4.8 GHz with the 2 nH coil. Thin oxide would see vdd plus the swing, over its rating.
X_fixed_p vss outp vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=55 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48
X_fixed_n vss outn vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=55 nf=11 ad=8.7 as=8.7 pd=63.48 ps=63.48

* bank units
* 36 um at minimum length gives 25 fF a side between a line near 0.7 V and a line at vdd, 1.2% of frequency
X_unit0_p b0 outp b0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit0_n b0 outn b0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit1_p b1 outp b1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit1_n b1 outn b1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit2_p b2 outp b2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit2_n b2 outn b2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit3_p b3 outp b3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit3_n b3 outn b3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit4_p b4 outp b4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit4_n b4 outn b4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit5_p b5 outp b5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit5_n b5 outn b5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit6_p b6 outp b6 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit6_n b6 outn b6 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit7_p b7 outp b7 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit7_n b7 outn b7 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit8_p b8 outp b8 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit8_n b8 outn b8 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit9_p b9 outp b9 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit9_n b9 outn b9 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit10_p b10 outp b10 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit10_n b10 outn b10 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit11_p b11 outp b11 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit11_n b11 outn b11 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit12_p b12 outp b12 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit12_n b12 outn b12 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit13_p b13 outp b13 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit13_n b13 outn b13 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit14_p b14 outp b14 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48
X_unit14_n b14 outn b14 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=36 nf=12 ad=5.22 as=5.22 pd=39.48 ps=39.48

* wiring
Cw_outp outp vss 15f
Cw_outn outn vss 15f
Cw_tail tail vss 10f
.ends tank
