* bank_driver
.subckt bank_driver band0 band1 band2 band3 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vtune ready ibias vdd vss

* bias
* 20 uA into a diode at L = 5, so the supply-loss detector's reference copies it at the same length
* with about 65 um2 on each side. The short sinks below copy it at L = 1, and the diode's gate
* stands within 3 mV of that of the 4 um by 1 um diode they were sized against.
X_bias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=5 W=12.9 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38
X_bias_mirror bias_p ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_bias_p bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* low level of the lines
* The lines that switch a unit on stop near 0.7 V, not at vss, so that the tank's peak
* near vdd + 0.55 V stays within the 1.95 V rating of the unit's gate oxide.
* LVT diode, sinks and pull-down switches keep the sinks' current at 1.71 V and -40 C
* A 5 uA replica of the level stack sets bias_low, and the on level is a follower from vdd on bias_low
* over a diode to vss at 20 uA. The level then sources as hard as it sinks, so a supply step that
* moves the held lines' capacitors is taken back within about 0.2 us in either direction.
X_level_source bias_low bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X_level_mirror bias_low bias_low level_replica vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_level_replica level_replica level_replica vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X_level_follower vdd bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
* 8 um at L = 0.5 puts the level near 0.7 V with 20 uA
X_level low low vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The on level tunes the tank as vtune does, so it is held by 3.6 pF against substrate noise.
* The hold returns to vdd, the centre tap's supply, so that supply noise moves the level with the tank
* instead of tuning it. The met3 bottom plate (c1) is the vdd side.
X_level_hold1 low vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_level_hold2 low vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* thermometer decoder
* Line b(i) goes to vdd (unit off) for every code above i, so frequency rises with the code.
* Minimum gates, since the code changes at most once in 60 us.
* low bits
X_low_nor_pa low_nor_mid band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_low_nor_pb low_nor_out band1 low_nor_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_low_nor_na low_nor_out band0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_low_nor_nb low_nor_out band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_low_or_p low_or low_nor_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_low_or_n low_or low_nor_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_low_nand_pa low_nand_out band0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_low_nand_pb low_nand_out band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_low_nand_na low_nand_out band0 low_nand_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_low_nand_nb low_nand_mid band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_low_and_p low_and low_nand_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_low_and_n low_and low_nand_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* three-bit code at least 1 to 7
X_three1_gate_pa three1_gate_mid band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_three1_gate_pb three1_bar low_or three1_gate_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_three1_gate_na three1_bar band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three1_gate_nb three1_bar low_or vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three1_p three1 three1_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three1_n three1 three1_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three2_gate_pa three2_gate_mid band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_three2_gate_pb three2_bar band1 three2_gate_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_three2_gate_na three2_bar band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three2_gate_nb three2_bar band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three2_p three2 three2_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three2_n three2 three2_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three3_gate_pa three3_gate_mid band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_three3_gate_pb three3_bar low_and three3_gate_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_three3_gate_na three3_bar band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three3_gate_nb three3_bar low_and vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three3_p three3 three3_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three3_n three3 three3_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three5_gate_pa three5_bar band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three5_gate_pb three5_bar low_or vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three5_gate_na three5_bar band2 three5_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three5_gate_nb three5_gate_mid low_or vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three5_p three5 three5_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three5_n three5 three5_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three6_gate_pa three6_bar band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three6_gate_pb three6_bar band1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three6_gate_na three6_bar band2 three6_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three6_gate_nb three6_gate_mid band1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three6_p three6 three6_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three6_n three6 three6_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_three7_gate_pa three7_bar band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three7_gate_pb three7_bar low_and vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three7_gate_na three7_bar band2 three7_gate_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three7_gate_nb three7_gate_mid low_and vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three7_p three7 three7_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_three7_n three7 three7_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* line commands, low for a line at vdd
X_command0_pa command0_mid band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command0_pb command0 three1 command0_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command0_na command0 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command0_nb command0 three1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command1_pa command1_mid band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command1_pb command1 three2 command1_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command1_na command1 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command1_nb command1 three2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command2_pa command2_mid band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command2_pb command2 three3 command2_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command2_na command2 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command2_nb command2 three3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command3_pa command3_mid band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command3_pb command3 band2 command3_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command3_na command3 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command3_nb command3 band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command4_pa command4_mid band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command4_pb command4 three5 command4_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command4_na command4 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command4_nb command4 three5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command5_pa command5_mid band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command5_pb command5 three6 command5_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command5_na command5 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command5_nb command5 three6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command6_pa command6_mid band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command6_pb command6 three7 command6_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
X_command6_na command6 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command6_nb command6 three7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command7_p command7 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command7_n command7 band3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_command8_pa command8 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command8_pb command8 three1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command8_na command8 band3 command8_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command8_nb command8_mid three1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command9_pa command9 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command9_pb command9 three2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command9_na command9 band3 command9_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command9_nb command9_mid three2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command10_pa command10 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command10_pb command10 three3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command10_na command10 band3 command10_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command10_nb command10_mid three3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command11_pa command11 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command11_pb command11 band2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command11_na command11 band3 command11_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command11_nb command11_mid band2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command12_pa command12 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command12_pb command12 three5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command12_na command12 band3 command12_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command12_nb command12_mid three5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command13_pa command13 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command13_pb command13 three6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command13_na command13 band3 command13_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command13_nb command13_mid three6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command14_pa command14 band3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command14_pb command14 three7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command14_na command14 band3 command14_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_command14_nb command14_mid three7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slew-limited line drivers
* about 0.2 uA each way into 1.8 pF and the units, 1.1 V in about 10 us
* Each line's capacitor returns to vdd as the on level's hold does, so a line at either level follows
* the supply with the tank. A line therefore starts at vdd on power-up, which leaves its units off.
* Once every line that is commanded on has arrived (lines_ok), a long switch bypasses each on line's
* sink, so an arrived line is held at the on level in both directions with about 0.15 us against a
* supply step. While any line still moves, the holds are open and the lines slew at the sinks' rate,
* where the lines' sense works (lines still above the on level, below). Where it does not, the holds
* stay closed and a line going on reaches its level through its hold.
X_up_source0 up0 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch0 b0 command0 up0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch0 b0 command0 down0 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink0 down0 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap0 b0 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold0 down0 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source1 up1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch1 b1 command1 up1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch1 b1 command1 down1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink1 down1 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap1 b1 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold1 down1 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source2 up2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch2 b2 command2 up2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch2 b2 command2 down2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink2 down2 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap2 b2 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold2 down2 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source3 up3 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch3 b3 command3 up3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch3 b3 command3 down3 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink3 down3 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap3 b3 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold3 down3 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source4 up4 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch4 b4 command4 up4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch4 b4 command4 down4 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink4 down4 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap4 b4 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold4 down4 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source5 up5 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch5 b5 command5 up5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch5 b5 command5 down5 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink5 down5 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap5 b5 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold5 down5 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source6 up6 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch6 b6 command6 up6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch6 b6 command6 down6 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink6 down6 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap6 b6 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold6 down6 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source7 up7 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch7 b7 command7 up7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch7 b7 command7 down7 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink7 down7 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap7 b7 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold7 down7 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source8 up8 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch8 b8 command8 up8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch8 b8 command8 down8 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink8 down8 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap8 b8 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold8 down8 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source9 up9 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch9 b9 command9 up9 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch9 b9 command9 down9 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink9 down9 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap9 b9 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold9 down9 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source10 up10 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch10 b10 command10 up10 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch10 b10 command10 down10 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink10 down10 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap10 b10 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold10 down10 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source11 up11 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch11 b11 command11 up11 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch11 b11 command11 down11 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink11 down11 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap11 b11 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold11 down11 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source12 up12 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch12 b12 command12 up12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch12 b12 command12 down12 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink12 down12 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap12 b12 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold12 down12 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source13 up13 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch13 b13 command13 up13 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch13 b13 command13 down13 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink13 down13 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap13 b13 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold13 down13 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_source14 up14 bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_up_switch14 b14 command14 up14 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_down_switch14 b14 command14 down14 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_down_sink14 down14 bias_low low vss sky130_fd_pr__nfet_01v8_lvt L=2.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_line_cap14 b14 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
X_hold14 down14 lines_ok low vss sky130_fd_pr__nfet_01v8 L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up ready
* ready enables the tail. It sets once vtune has come down from vdd and, where the lines' sense works
* (below), every line that holds a unit on has come within about 0.25 V of the on level. Only a supply
* below about 1.5 V clears it, so a bank step never stops the tank. The set path overrides the latch,
* so an operating point with the lines and vtune at their levels finds ready high.

* on level less one Vgs
* A hundred times the width of a sense device, so a sense device whose line stands at the on level
* carries 40 nA and fifteen of them stay well below the 2 uA pull-up. The 4 uA sink takes the
* pull-up's whole current when a line is busy.
X_follower vdd low sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=42 nf=10 ad=5.8 as=6.38 pd=46.9 ps=51.58
X_follower_sink sense_low ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* lines still above the on level
* A line that is commanded on pulls lines_ok low until it is within about 0.25 V of the level, with
* typical transistors at 27 C, slow ones at 125 C and fast ones at both ends. With typical transistors
* at -40 C and slow ones at 27 C and below no line pulls lines_ok low, even one still near vdd, so
* lines_ok is high from the start and ready waits for vtune alone.
* Lines commanded off need no sense, since their capacitors hold them at vdd from the start.
X_lines_pullup lines_ok bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_sense_on0 lines_ok command0 sense0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense0 sense0 b0 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on1 lines_ok command1 sense1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense1 sense1 b1 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on2 lines_ok command2 sense2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense2 sense2 b2 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on3 lines_ok command3 sense3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense3 sense3 b3 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on4 lines_ok command4 sense4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense4 sense4 b4 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on5 lines_ok command5 sense5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense5 sense5 b5 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on6 lines_ok command6 sense6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense6 sense6 b6 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on7 lines_ok command7 sense7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense7 sense7 b7 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on8 lines_ok command8 sense8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense8 sense8 b8 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on9 lines_ok command9 sense9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense9 sense9 b9 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on10 lines_ok command10 sense10 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense10 sense10 b10 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on11 lines_ok command11 sense11 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense11 sense11 b11 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on12 lines_ok command12 sense12 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense12 sense12 b12 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on13 lines_ok command13 sense13 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense13 sense13 b13 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense_on14 lines_ok command14 sense14 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_sense14 sense14 b14 sense_low vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vtune below 0.8 vdd
* The preset pulls vtune down from vdd, where the filter's capacitors start it. A comparator against
* a tap at 0.8 vdd, well above any level that a bench starts vtune at, tells that the preset has taken it.
* 2 uA each in the divider and the pair. An nfet pair, since both inputs sit near vdd.
* The supply-loss detector reads the same tap, and 1 um wide segments keep their mismatch to about
* 0.5% each, where 0.35 um segments moved the detector's trip by about 40 mV rms.
X_tap_top vdd tap vss sky130_fd_pr__res_xhigh_po w=1 l=100
X_tap1 tap tap1 vss sky130_fd_pr__res_xhigh_po w=1 l=100
X_tap2 tap1 tap2 vss sky130_fd_pr__res_xhigh_po w=1 l=100
X_tap3 tap2 tap3 vss sky130_fd_pr__res_xhigh_po w=1 l=100
X_tap4 tap3 vss vss sky130_fd_pr__res_xhigh_po w=1 l=100
X_tune_in tune_ok vtune tune_common vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X_tune_ref tune_mirror tap tune_common vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X_tune_mirror tune_mirror tune_mirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 30 fF to vdd keeps the load off while the supply ramps
X_tune_mirror_start tune_mirror vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X_tune_load tune_ok tune_mirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X_tune_sink tune_common ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply-loss detector
* The bias current through five segments of the bias resistor's geometry, hung from vdd (about 0.3 V),
* is compared with the divider's tap at 0.8 vdd, so the supply trips near 1.5 V. The sinks are nfet
* copies of ibias, because bias_p's mirror runs out of headroom below about 1.6 V, and the reference
* sink has the diode's length so that the pair tracks over the corners.
* The bias current falls with the supply below about 1.6 V, which takes away most of the comparison's
* gain there. Any error in the reference current therefore moves the trip by 3 to 10 times its share.
* While the supply reads low, 0.4 uA more raises the release by about 40 to 90 mV.
X_reference1 vdd reference1 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_reference2 reference1 reference2 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_reference3 reference2 reference3 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_reference4 reference3 reference4 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_reference5 reference4 reference vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_reference_sink reference ibias vss vss sky130_fd_pr__nfet_01v8 L=5 W=12.45 nf=1 ad=3.6105 as=3.6105 pd=25.48 ps=25.48
X_hysteresis_switch reference supply_bad hysteresis vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_hysteresis_sink hysteresis ibias vss vss sky130_fd_pr__nfet_01v8 L=14 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 32 um2 in the pair and its mirror for their offsets, which the divider multiplies by five. An lvt
* mirror, so the pair keeps its drains above its sources at 1.4 V.
X_detector_tail detector_common ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_detector_tap detector_mirror tap detector_common vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X_detector_reference detector_out reference detector_common vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X_detector_mirror detector_mirror detector_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
X_detector_load detector_out detector_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* supply_good is pulled up by a copy of bias_p's current against about half of it from ibias. Below
* about 1.4 V bias_p's mirror runs out of headroom and the bias's own Vgs/R branch drops, so the
* reference falls faster than the tap and the comparator alone would read good again. A bias that is
* not up leaves bias_down high through its long pull-up, so a missing bias never reads as good either.
* The pair's low output stops near its common source, about 0.75 V, so a pfet takes it.
X_good_up good_source bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_good_switch supply_good detector_out good_source vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_good_sink supply_good ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_bias_down_up bias_down vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_bias_down_sink bias_down ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X_bias_down supply_good bias_down vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_supply_bad_p supply_bad supply_good vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_supply_bad_n supply_bad supply_good vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_supply_ok_p supply_ok supply_bad vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_supply_ok_n supply_ok supply_bad vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-dominant latch
* The comparator's low output stops near its common source, about 0.65 V, so the two conditions
* pass through a gate before they reach the latch. The latch's pull-up is long, so the set device
* overrides it. ready_b starts high with the supply, since its pull-up is the only device on while
* ready is low. A low supply opens the latch's foot and pulls ready_b up, so it clears ready and
* blocks the set until the supply is back.
X_set_nand_pa set_b lines_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_set_nand_pb set_b tune_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_set_nand_na set_b lines_ok set_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_set_nand_nb set_mid tune_ok vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_set_p set set_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_set_n set set_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_set ready_b set latch_foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_hold_up ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_hold_down ready_b ready latch_foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_latch_foot latch_foot supply_ok vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_clear ready_b supply_ok vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_ready_p ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_ready_n ready ready_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 50 fF each way, so a fast supply ramp also leaves the latch clear
X_ready_b_start ready_b vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X_ready_start ready vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wiring inside the driver
* The bias lines run past all fifteen drivers.
Cw_ibias ibias vss 10f
Cw_bias_p bias_p vss 20f
Cw_bias_low bias_low vss 20f
Cw_level_replica level_replica vss 2f
Cw_low low vss 20f
* decoder, whose three-bit outputs reach several line commands
Cw_low_nor_mid low_nor_mid vss 2f
Cw_low_nor_out low_nor_out vss 2f
Cw_low_or low_or vss 5f
Cw_low_nand_out low_nand_out vss 2f
Cw_low_nand_mid low_nand_mid vss 2f
Cw_low_and low_and vss 5f
Cw_three1_gate_mid three1_gate_mid vss 2f
Cw_three1_bar three1_bar vss 2f
Cw_three1 three1 vss 5f
Cw_three2_gate_mid three2_gate_mid vss 2f
Cw_three2_bar three2_bar vss 2f
Cw_three2 three2 vss 5f
Cw_three3_gate_mid three3_gate_mid vss 2f
Cw_three3_bar three3_bar vss 2f
Cw_three3 three3 vss 5f
Cw_three5_bar three5_bar vss 2f
Cw_three5_gate_mid three5_gate_mid vss 2f
Cw_three5 three5 vss 5f
Cw_three6_bar three6_bar vss 2f
Cw_three6_gate_mid three6_gate_mid vss 2f
Cw_three6 three6 vss 5f
Cw_three7_bar three7_bar vss 2f
Cw_three7_gate_mid three7_gate_mid vss 2f
Cw_three7 three7 vss 5f
* line commands and the sources and sinks of each line
Cw_command0_mid command0_mid vss 2f
Cw_command0 command0 vss 2f
Cw_command1_mid command1_mid vss 2f
Cw_command1 command1 vss 2f
Cw_command2_mid command2_mid vss 2f
Cw_command2 command2 vss 2f
Cw_command3_mid command3_mid vss 2f
Cw_command3 command3 vss 2f
Cw_command4_mid command4_mid vss 2f
Cw_command4 command4 vss 2f
Cw_command5_mid command5_mid vss 2f
Cw_command5 command5 vss 2f
Cw_command6_mid command6_mid vss 2f
Cw_command6 command6 vss 2f
Cw_command7 command7 vss 2f
Cw_command8_mid command8_mid vss 2f
Cw_command8 command8 vss 2f
Cw_command9_mid command9_mid vss 2f
Cw_command9 command9 vss 2f
Cw_command10_mid command10_mid vss 2f
Cw_command10 command10 vss 2f
Cw_command11_mid command11_mid vss 2f
Cw_command11 command11 vss 2f
Cw_command12_mid command12_mid vss 2f
Cw_command12 command12 vss 2f
Cw_command13_mid command13_mid vss 2f
Cw_command13 command13 vss 2f
Cw_command14_mid command14_mid vss 2f
Cw_command14 command14 vss 2f
Cw_up0 up0 vss 1f
Cw_down0 down0 vss 1f
Cw_up1 up1 vss 1f
Cw_down1 down1 vss 1f
Cw_up2 up2 vss 1f
Cw_down2 down2 vss 1f
Cw_up3 up3 vss 1f
Cw_down3 down3 vss 1f
Cw_up4 up4 vss 1f
Cw_down4 down4 vss 1f
Cw_up5 up5 vss 1f
Cw_down5 down5 vss 1f
Cw_up6 up6 vss 1f
Cw_down6 down6 vss 1f
Cw_up7 up7 vss 1f
Cw_down7 down7 vss 1f
Cw_up8 up8 vss 1f
Cw_down8 down8 vss 1f
Cw_up9 up9 vss 1f
Cw_down9 down9 vss 1f
Cw_up10 up10 vss 1f
Cw_down10 down10 vss 1f
Cw_up11 up11 vss 1f
Cw_down11 down11 vss 1f
Cw_up12 up12 vss 1f
Cw_down12 down12 vss 1f
Cw_up13 up13 vss 1f
Cw_down13 down13 vss 1f
Cw_up14 up14 vss 1f
Cw_down14 down14 vss 1f

* ready
Cw_sense_low sense_low vss 10f
Cw_lines_ok lines_ok vss 20f
Cw_sense0 sense0 vss 1f
Cw_sense1 sense1 vss 1f
Cw_sense2 sense2 vss 1f
Cw_sense3 sense3 vss 1f
Cw_sense4 sense4 vss 1f
Cw_sense5 sense5 vss 1f
Cw_sense6 sense6 vss 1f
Cw_sense7 sense7 vss 1f
Cw_sense8 sense8 vss 1f
Cw_sense9 sense9 vss 1f
Cw_sense10 sense10 vss 1f
Cw_sense11 sense11 vss 1f
Cw_sense12 sense12 vss 1f
Cw_sense13 sense13 vss 1f
Cw_sense14 sense14 vss 1f
Cw_tap tap vss 2f
Cw_tune_common tune_common vss 1f
Cw_tune_mirror tune_mirror vss 1f
Cw_tune_ok tune_ok vss 2f
Cw_set_b set_b vss 1f
Cw_set_mid set_mid vss 1f
Cw_set set vss 1f
Cw_ready_b ready_b vss 2f
Cw_ready ready vss 10f
Cw_latch_foot latch_foot vss 1f
Cw_reference reference vss 5f
Cw_hysteresis hysteresis vss 1f
Cw_reference1 reference1 vss 1f
Cw_reference2 reference2 vss 1f
Cw_reference3 reference3 vss 1f
Cw_reference4 reference4 vss 1f
Cw_detector_common detector_common vss 2f
Cw_detector_mirror detector_mirror vss 2f
Cw_detector_out detector_out vss 2f
Cw_supply_good supply_good vss 2f
Cw_good_source good_source vss 1f
Cw_bias_down bias_down vss 1f
Cw_supply_bad supply_bad vss 1f
Cw_supply_ok supply_ok vss 5f

* wiring to the tank
Cw_b0 b0 vss 10f
Cw_b1 b1 vss 10f
Cw_b2 b2 vss 10f
Cw_b3 b3 vss 10f
Cw_b4 b4 vss 10f
Cw_b5 b5 vss 10f
Cw_b6 b6 vss 10f
Cw_b7 b7 vss 10f
Cw_b8 b8 vss 10f
Cw_b9 b9 vss 10f
Cw_b10 b10 vss 10f
Cw_b11 b11 vss 10f
Cw_b12 b12 vss 10f
Cw_b13 b13 vss 10f
Cw_b14 b14 vss 10f
.ends bank_driver
