* loop_filter: second-order passive filter on vtune
.subckt loop_filter vtune vdd vss

* zero resistor, 12.7 kOhm in four folds
* w 1.41, which the pump bias resistor must share for Icp*R to track
* Four segments put the crossover at the tt lock points near 2 MHz. Five gave 2.5 to 2.6 MHz there
* and 2.96 MHz at ff_cold's greatest gain.
xr1 vtune r1 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=12.56
xr4 r3 zero vss sky130_fd_pr__res_high_po w=1.41 l=12.56

* integrating capacitor, 37 pF as 21 plates of 29.55 um
* C1 and C2 return to vdd, the centre tap's supply, so that supply noise above the loop's
* bandwidth moves vtune with the tank instead of tuning it. The met3 bottom plate (c1) is
* the vdd side, so its substrate capacitance stays off the filter nodes.
xc1_1 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_2 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_3 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_4 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_5 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_6 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_7 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_8 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_9 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_10 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_11 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_12 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_13 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_14 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_15 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_16 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_17 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_18 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_19 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_20 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55
xc1_21 zero vdd sky130_fd_pr__cap_mim_m3_1 w=29.55 l=29.55

* ripple capacitor, 0.58 pF
* The oscillating tank and the pump add up to 0.5 pF on vtune, so the plate
* is kept this small to hold C1/(C2 + vtune loads) at 30 or more at ff_cold.
xc2 vtune vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* wiring
Cw_vtune vtune vss 20f
Cw_zero zero vss 15f
.ends loop_filter
