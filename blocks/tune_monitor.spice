* tune_monitor: window comparator on vtune with hysteresis
.subckt tune_monitor vtune vt_hi vt_lo ibias vdd vss

* threshold ladder, about 10 uA
* taps at 0.67, 0.65, 0.43 and 0.41 vdd, so the thresholds track the supply
* The low taps sit 0.02 vdd above the first build's 0.39 and 0.41, where the
* oscillator gain is higher, so the weakest detector seed keeps its bandwidth.
xre1 vdd e1 vss sky130_fd_pr__res_high_po w=0.69 l=30.37
xre2 e1 e2 vss sky130_fd_pr__res_high_po w=0.69 l=30.37
xre3 e2 e3 vss sky130_fd_pr__res_high_po w=0.69 l=30.37
xre4 e3 t67 vss sky130_fd_pr__res_high_po w=0.69 l=30.37
xrd t67 t65 vss sky130_fd_pr__res_high_po w=0.69 l=6.52
xrc1 t65 c1 vss sky130_fd_pr__res_high_po w=0.69 l=26.96
xrc2 c1 c2 vss sky130_fd_pr__res_high_po w=0.69 l=26.96
xrc3 c2 t43 vss sky130_fd_pr__res_high_po w=0.69 l=26.96
xrb t43 t41 vss sky130_fd_pr__res_high_po w=0.69 l=6.52
xra1 t41 a1 vss sky130_fd_pr__res_high_po w=0.69 l=37.93
xra2 a1 a2 vss sky130_fd_pr__res_high_po w=0.69 l=37.93
xra3 a2 a3 vss sky130_fd_pr__res_high_po w=0.69 l=37.93
xra4 a3 vss vss sky130_fd_pr__res_high_po w=0.69 l=37.93

* bias: 20 uA diode, 5 uA mirrors
* gm/ID 13 at L 1, four fingers of the 2.25 um mirror unit
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=9 nf=4 ad=2.610 as=2.610 pd=20.32 ps=20.32
xpref pbias ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.25 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
* gm/ID 13 at L 1, 5 uA
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16

* high comparator, NMOS pair for a 1.2 V input
* pair gm/ID 15, 2 um2 for about 3.5 mV sigma offset and a small vtune load
xhtail hs ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.25 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08
xhin hd vtune hs vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
xhref ho1 href hs vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
xhload1 hd hd vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=5 nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58
xhload2 ho1 hd vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=5 nf=1 ad=1.450 as=1.450 pd=10.58 ps=10.58
* second stage twice the load device, so it balances at the 5 uA sink
xhgain ho2 ho1 vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16
xhsink ho2 ibias vss vss sky130_fd_pr__nfet_01v8 l=1 w=2.25 nf=1 ad=0.652 as=0.652 pd=5.08 ps=5.08

* high reference, 0.67 vdd while vt_hi is low and 0.65 vdd while it is high
* The switch gates come from two consecutive inverters, so href moves on one
* sharp pair of edges and the vt_hi load stays outside the feedback loop.
xhsw67 href hb1 t67 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhsw65 href hb2 t65 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low comparator, LVT PMOS pair for a 0.74 V input
* pair gm/ID 14, 8 um2 each because the LVT PMOS matches about three
* times worse than nfet_01v8, about 5 mV sigma offset
xltail ls pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16
xlin ld vtune ls vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=2.320 as=2.320 pd=17.16 ps=17.16
xlref lo1 lref ls vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=2 ad=2.320 as=2.320 pd=17.16 ps=17.16
xlload1 ld ld vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
xlload2 lo1 ld vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58
* second stage twice the load device, so it balances at the 5 uA source
xlgain lo2 lo1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=2 ad=1.160 as=1.160 pd=9.16 ps=9.16
xlsource lo2 pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=2 ad=2.900 as=2.900 pd=21.16 ps=21.16

* low reference, 0.41 vdd while vt_lo is low and 0.43 vdd while it is high
xlsw41 lref lo3 t41 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlsw43 lref vt_lo t43 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverters, minimum size into a flip-flop input
xhinv1n hb1 ho2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhinv1p hb1 ho2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhinv2n hb2 hb1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhinv2p hb2 hb1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhinv3n vt_hi hb2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhinv3p vt_hi hb2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlinv1n lo3 lo2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlinv1p lo3 lo2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlinv2n vt_lo lo3 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlinv2p vt_lo lo3 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* wiring
Cw_vtune vtune vss 5f
Cw_href href vss 2f
Cw_lref lref vss 2f
.ends tune_monitor
