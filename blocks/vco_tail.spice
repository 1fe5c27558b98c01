* vco_tail
.subckt vco_tail tail ibias outp outn ready vdd vss

* bias mirrors
* ibias is about 100 uA and follows 1/R of res_high_po, so only the set resistor below may use it as a scale
X_reference ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
X_peak_sink set_low ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X_replica_sink replica ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 60 uA lets the amplifier slew the tail gate down within a few ns once the tank has started
X_amplifier_sink amplifier_common ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* peak detector
* 4 um keeps the followers' extra Vgs at the peaks small
X_peak_p vdd outp peak vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
X_peak_n vdd outn peak vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 0.13 pF droops about 15 mV between peaks
X_peak_hold peak vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* swing setting
* The detector's 20 uA through segments of the bias resistor's own geometry sets the swing, because
* that current times that resistor holds within a few percent over the corners.
X_set1 peak set1 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_set2 set1 set2 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_set3 set2 set3 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_set4 set3 set_low vss sky130_fd_pr__res_high_po w=1.41 l=12.56

* replica of the detector at zero swing
X_replica_p vdd vdd replica vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
X_replica_n vdd vdd replica vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* error amplifier
* L = 0.5 for matching, since the pair's offset moves the swing. The 3.2 kOhm degeneration sets the
* pair's gain by the resistors, so the loop's gain holds over the corners. L = 1 in the mirror for matching.
X_sense gate set_low sense_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_compare mirror replica compare_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_sense_degeneration sense_source amplifier_common vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_compare_degeneration compare_source amplifier_common vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_load gate mirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable
* Until the bank driver's ready rises, the tail's gate and the clamp's reference are held at vss, so
* the tank stays quiet while the lines and vtune come to their levels.
X_enable_p ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
X_enable_n ready_b ready vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X_gate_off gate ready_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X_soft_off soft ready_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* soft start
* The clamp's reference follows the reference diode through 25 kOhm into 2.9 pF, about 75 ns, so it
* rises over about 160 ns and the amplitude loop takes the tail over before the clamp's full current.
X_soft1 ibias soft1 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft2 soft1 soft2 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft3 soft2 soft3 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft4 soft3 soft4 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft5 soft4 soft5 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft6 soft5 soft6 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft7 soft6 soft7 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft8 soft7 soft vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_soft_hold soft vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* start-up clamp
* With no swing the amplifier drives the gate towards vdd. The clamp holds it about |Vtp| above the
* soft start's reference. From a supply ramp the loop takes the tail over while the clamp still rises,
* so the largest tail current is 1.00 to 1.24 times the running one (power-up bench, tt, ss_hot and
* ff_cold). From an operating point the reference sits at the diode and the clamp allows 4.3 to 11 mA.
X_clamp vss soft gate gate sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail source
* L = 1 for the tail's flicker noise. 80 um lets the clamp's current at ss_hot give the pair twice the
* transconductance that the lowest band needs, and leaves the running 1.5 to 2.4 mA in saturation.
X_source tail gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=20 ad=11.6 as=12.47 pd=85.8 ps=92.09

* wiring
Cw_ibias ibias vss 10f
Cw_peak peak vss 5f
Cw_set1 set1 vss 2f
Cw_set2 set2 vss 2f
Cw_set3 set3 vss 2f
Cw_set_low set_low vss 3f
Cw_replica replica vss 3f
Cw_sense_source sense_source vss 2f
Cw_compare_source compare_source vss 2f
Cw_amplifier_common amplifier_common vss 2f
Cw_mirror mirror vss 2f
Cw_gate gate vss 10f
Cw_ready_b ready_b vss 2f
Cw_soft soft vss 5f
Cw_tail tail vss 10f
.ends vco_tail
