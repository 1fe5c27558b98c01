* tune_preset: switch from vtune to a 0.53 vdd divider
.subckt tune_preset vtune preset vdd vss

* divider, 9 of 17 equal units below the tap (0.529 vdd)
* It stays on, about 10 uA, so that the tap holds both switch devices
* at a negative Vgs while preset is low and their leakage stays small.
xr1 vdd u1 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr2 u1 u2 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr3 u2 u3 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr4 u3 u4 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr5 u4 u5 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr6 u5 u6 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr7 u6 u7 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr8 u7 tap vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr9 tap b1 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr10 b1 b2 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr11 b2 b3 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr12 b3 b4 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr13 b4 b5 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr14 b5 b6 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr15 b6 b7 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr16 b7 b8 vss sky130_fd_pr__res_high_po w=0.69 l=21.33
xr17 b8 vss vss sky130_fd_pr__res_high_po w=0.69 l=21.33

* preset inverter
xinvn presetb preset vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* transmission gate to vtune
* LVT at L 0.5 to conduct near mid-rail at 1.71 V and 125 C, yet leak
* little when off with Vgs near -0.5 V
xswn vtune preset tap vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=1 nf=1 ad=0.290 as=0.290 pd=2.58 ps=2.58
xswp vtune presetb tap vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 w=2 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58

* wiring
Cw_tap tap vss 5f
.ends tune_preset
