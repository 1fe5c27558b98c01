* tank
.subckt tank outp outn tail vtune b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vss

* cross-coupled pair
* 40 um so that the current the tail starts with at ss_hot gives twice the transconductance the lowest band needs
X_pair_p outp outn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9
X_pair_n outn outp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9

* tuning devices
* Half of the tuning capacitance is an nfet_01v8 pair with gates on the tank and source and drain
* on vtune, half a pfet_01v8 pair with gates on vtune and source, drain and n-well on the tank.
* Either alone centres its C-V curve at the window's edge at some corner (the nfet near 1.2 V at
* ff_cold, the pfet near 0.6 V in the slow cold crossing). Together they keep the local gain inside
* 0.7 to 1.2 V within a factor of 1.6 at tt, ss_hot and ff_cold.
* Sized for about 260 MHz/V near 1 V at tt, about 2.2 bank steps over the tracking window.
X_tune_np vtune outp vtune vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=15 ad=8.7 as=8.7 pd=64.35 ps=64.35
X_tune_nn vtune outn vtune vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=15 ad=8.7 as=8.7 pd=64.35 ps=64.35
* L = 0.35 um: at 0.15 um the same gate area swings only 2:1 over vtune 0.3 to 1.4 V against 3.3:1
* here, since overlap and fringe stay fixed. The longer channel costs Q: with NQS on, a pfet reads
* a Q near 2 at vtune 0.9 to 1.0 V and 4.8 GHz (AC run of one device at tt, schematic).
X_tune_pp outp vtune outp outp sky130_fd_pr__pfet_01v8 L=0.35 W=24 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
X_tune_pn outn vtune outn outn sky130_fd_pr__pfet_01v8 L=0.35 W=24 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
* n-well of each pfet to the substrate, about 4.8 by 6.6 um
X_well_p vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=32 perim=23
X_well_n vss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=32 perim=23

* bank units
* 36 um at minimum length gives 25 fF a side between a line near 0.7 V and a line at vdd, 1.4% of frequency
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
