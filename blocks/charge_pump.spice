* Charge pump, cascoded current steering
.subckt charge_pump up upb dn dnb en out ibias vdd vss

* Bias input
* I*R puts the cascode gates about 0.3 V above the mirror gates, so no bias loop needs starting
XRN ibias vnm vss sky130_fd_pr__res_high_po w=0.35 l=14
XMNCI vnm ibias nis vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* always-on copy of a steering switch at the same current density, so the mirror drains match
XMNRI nis vdd nin vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 of the 12 mirror fingers, 1 uA/um at gm/ID 13
XMNI nin vnm vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Down source
* 300 um2 for 0.25% sigma at gm/ID 13
XMNS nsrc vnm vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* Steering sits between source and cascodes, so the source drain stays put when the current
* changes path and the charge it holds is not shared with the output.
XMNSWO nso dn nsrc vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMNSWD nsd dnb nsrc vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* Every NMOS cascode runs at 2 uA/um, so all mirror drains sit at one voltage. L = 1 um balances
* the charge that the up and down cascodes release at each switch event.
XMNCO out ibias nso vss sky130_fd_pr__nfet_01v8 L=1 W=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMNCD dump ibias nsd vss sky130_fd_pr__nfet_01v8 L=1 W=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* Up mirror input
* half of the down source, 150 um2
XMNC ncopy vnm vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMNRC ncs vdd ncopy vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMNCC vcp ibias ncs vss sky130_fd_pr__nfet_01v8 L=1 W=30 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* only 0.15 V of offset at 60 uA, since the up stack has 0.41 V at 1.3 V out and ss_hot
XRP vpm vcp vss sky130_fd_pr__res_high_po w=0.35 l=1.6
XMPCD vpm vcp pds vdd sky130_fd_pr__pfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMPRD pds vss pdio vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 440 um2 at 0.27 uA/um, gm/ID 13
XMPD pdio vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=220 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96

* Up source
* twice the diode, 880 um2 for 0.26% sigma
XMPS psrc vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=440 nf=44 ad=63.8 as=66.7 pd=452.76 ps=473.34
XMPSWO pso upb psrc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMPSWD psd up psrc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* wide for a low Vdsat at the top of the tuning window
XMPCO out vcp pso vdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XMPCD2 dump vcp psd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* Dump node
* 40 kOhm halves hold the dump near mid-supply
XRDH vdd dump vss sky130_fd_pr__res_high_po w=0.35 l=40
XRDL dump vss vss sky130_fd_pr__res_high_po w=0.35 l=40
* 0.2 pF, small enough that the dump settles in 4 ns after start-up
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Enable
XMPE enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* with en low both mirrors lose their gate drive and out floats
XMNOFF ibias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOFF vpm en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads
Cw_out out vss 15f
Cw_vpm vpm vdd 20f
Cw_vnm vnm vss 10f

.ends charge_pump
