* loop_filter: second-order passive filter on vtune
.subckt loop_filter vtune vss

* zero resistor, 15.9 kOhm in five folds
* w 1.41, which the pump bias resistor must share for Icp*R to track
xr1 vtune r1 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xr5 r4 zero vss sky130_fd_pr__res_high_po w=1.41 l=12.56

* integrating capacitor, 37 pF as 21 plates of 29.55 um
* Every plate has its met3 bottom plate (c1) on vss, so its substrate
* capacitance and the noise it picks up stay off the filter nodes.
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55

* ripple capacitor, 0.58 pF
* The oscillating tank and the pump add up to 0.5 pF on vtune, so the plate
* is kept this small to hold C1/(C2 + vtune loads) at 30 or more at ff_cold.
xc2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* wiring
Cw_vtune vtune vss 20f
Cw_zero zero vss 15f
.ends loop_filter
