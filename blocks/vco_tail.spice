* vco_tail
.subckt vco_tail tail ibias outp outn vdd vss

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
X_sense gate set_low sense_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_compare mirror replica compare_source vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_sense_degeneration sense_source amplifier_common vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_compare_degeneration compare_source amplifier_common vss sky130_fd_pr__res_high_po w=1.41 l=12.56
X_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
X_load gate mirror vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up clamp
* With no swing the amplifier drives the gate towards vdd. The clamp holds it about |Vtp| above the
* reference diode, which bounds the current the tank starts with to two to four times its running value.
X_clamp vss ibias gate gate sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tail source
* L = 1 for the tail's flicker noise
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
Cw_tail tail vss 10f
.ends vco_tail
