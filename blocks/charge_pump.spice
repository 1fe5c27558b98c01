* Charge pump, cascoded current steering
.subckt charge_pump up upb dn dnb en out ibias vdd vss

* Bias input
* I*R puts the cascode gates about 0.38 V above the mirror gates, so no bias loop needs starting
XRN ibias vnm vss sky130_fd_pr__res_high_po w=0.35 l=18
XMNCI vnm ibias nis vss sky130_fd_pr__nfet_01v8 L=0.25 W=6.67 nf=1 ad=1.934 as=1.934 pd=13.92 ps=13.92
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
* Every NMOS cascode runs at 3 uA/um, so all mirror drains sit at one voltage. The output and
* dump cascodes must match, because a threshold step between them moves the point where the
* switches steer: at half this width one sample of ten gave 27 ps of static phase error. They
* stay short, since the charge on their sources sets the detector gain (19% low at ss_hot with
* 0.5 um cascodes of the same W/L).
XMNCO out ngate nso vss sky130_fd_pr__nfet_01v8 L=0.25 W=40 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMNCD dump ibias nsd vss sky130_fd_pr__nfet_01v8 L=0.25 W=40 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Keeper. It holds about 2.7 uA in the output cascode while the switch is off, so the cascode's
* source never floats into cut-off and the charge it stores at each pulse returns within the cycle.
* Its current flows into vtune all the time, so it is long and large: at L = 2.5 um its mismatch
* alone spread the static phase error by about 9 ps rms.
XMNK nso vnm vss vss sky130_fd_pr__nfet_01v8 L=10 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38

* Up mirror input
* half of the down source, 150 um2
XMNC ncopy vnm vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMNRC ncs vdd ncopy vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMNCC vpm ibias ncs vss sky130_fd_pr__nfet_01v8 L=0.25 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMPCD vpm vcp pds vdd sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMPRD pds vss pdio vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 440 um2 at 0.27 uA/um, gm/ID 13
XMPD pdio vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=220 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96

* Up cascode bias
* A diode at the cascodes' own length and current density sets vcp, so the cascode gates follow
* the cascodes' Vsg over corners. The I*R below it is flat, because the bias holds Icp*R. An
* I*R offset from the L = 2 um mirror gate followed the long device instead and left the up
* cascode below zero at ff, 125 C and 1.71 V.
* 20 uA, two fingers of the down source
XMNBS vcp vnm vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* about 0.34 V, which splits the 1.71 V headroom evenly between source and cascode at ss and low R
XRS vb vcp vss sky130_fd_pr__res_high_po w=0.35 l=15.5
* 0.75 uA/um, as the cascodes
XMPB vb vb vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=27 nf=3 ad=5.22 as=5.22 pd=37.16 ps=37.16

* Up source
* twice the diode, 880 um2 for 0.26% sigma
XMPS psrc vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=440 nf=44 ad=63.8 as=66.7 pd=452.76 ps=473.34
XMPSWO pso upb psrc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XMPSWD psd up psrc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* 0.75 uA/um for a low Vdsat at the top of the tuning window
XMPCO out pgate pso vdd sky130_fd_pr__pfet_01v8 L=0.25 W=160 nf=16 ad=11.6 as=13.05 pd=81.16 ps=91.74
XMPCD2 dump vcp psd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=160 nf=16 ad=11.6 as=13.05 pd=81.16 ps=91.74
* Up keeper. It gives about 0.1 uA more than XMNK, which moves the null by about -6 ps and
* centres it over the corners against the offset of the steering edges.
XMPK pso vpm vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=51 nf=2 ad=7.395 as=14.79 pd=51.58 ps=103.16
* Half-size dummies on the cascode sources, driven from the opposite phase, take up the channel
* charge that the output switches release as they open.
XMPDU pso up pso vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNDU nso dnb nso vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Dump node
* Two source followers hold the dump close to out. The steering switches then see the same
* cascode source levels on both paths at every tuning voltage. With the dump held at mid-supply
* by a divider, the null moved by 38 ps over 0.7 to 1.2 V.
XMDP follow vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMDI vss out follow follow sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDO vdd follow dump vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDS dump vnm vss vss sky130_fd_pr__nfet_01v8 L=2.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 0.2 pF takes up the steered current while the followers slew
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* keepers of the dump cascodes, matched to XMNK
XMNK2 nsd vnm vss vss sky130_fd_pr__nfet_01v8 L=10 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMPK2 psd vpm vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=49 nf=2 ad=7.105 as=14.21 pd=49.58 ps=99.16

* Enable
XMPE enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* with en low both mirrors lose their gate drive and out floats
XMNOFF ibias enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPOFF vpm en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias ready
* A copy of the up source races a copy of the down source of about half its current. The up
* mirror's gate is the last node to settle after en rises, so ready follows it.
XMRP rsense vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN rsense vnm vss vss sky130_fd_pr__nfet_01v8 L=5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRE rsense enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRIP readyb rsense vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRIN readyb rsense vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRBP ready readyb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRBN ready readyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output cascode gates
* Until ready both output cascodes are cut off, so the switches can only steer into the dump.
XMGNN ngate ready ibias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNP ngate readyb ibias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNOFF ngate readyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGPN pgate ready vcp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGPP pgate readyb vcp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGPOFF pgate ready vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold the cascode gates against the switch edges, since the pass gates add a few kOhm
XCGN ngate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCGP pgate vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Output floor
* An amplifier compares out with floorref (about 0.46 V) and drives an NMOS follower from vdd,
* which sources what the down side sinks below the floor. The reference is a copy of the pump
* current through res_high_po of the filter resistor's width, so it holds over corners as Icp*R does.
XMFR floorref vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=38 nf=5 ad=3.306 as=4.408 pd=38.58 ps=48.16
XRF1 floorref rf1 vss sky130_fd_pr__res_high_po w=1.41 l=45
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1.41 l=45
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1.41 l=45
XRF4 rf3 vss vss sky130_fd_pr__res_high_po w=1.41 l=45
* Holds floorref while vtune's fall disturbs vpm, which lowered the floor by up to 30 mV for 40 ns.
XCFR floorref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Until ready a resistor from vdd holds floorref near its level (0.44 V at ff_cold), since the
* copy on vpm charges this 1 pF only after ready, when early dn pulses are already arriving.
XMPF pf1 ready vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPF pf1 floorref vss sky130_fd_pr__res_high_po w=0.35 l=134
* 2.2 uA tail
XMFT ftail vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFA fdiode floorref ftail vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFB fgate out ftail vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFD fdiode fdiode vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFM fgm fdiode vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The amplifier's pull-down is cut while the floor is armed. Between early dn pulses it pulled
* about 2 uA out of varm through the arm switch, and varm sagged by 65 mV at ff_cold.
XMFS fgate armg fgm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The amplifier's output is the loop's one slow pole. Without this 0.1 pF a kick on out rang at
* about 50 MHz, since the mirror and tail nodes add delay near the follower's own pole. It returns
* to varm, which is quiet in small signal, so it is shorted out rather than charged when armed.
XCF fgate varm sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* follower held off until ready
XMFOFF fgate readyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* A follower rather than a switch from vdd. The PMOS clamp driven through inverters, with the
* filter and tank on out, cycled with a 20 ns period and took vtune down to 0.13 V.
XMFC vdd fgate out vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Floor arming
* The amplifier slews the follower's gate on 2.2 uA, so on its own it let vtune fall to 0.06 V
* for tens of ns when dn was held from 1 V. While dn is held longer than a lock pulse, the
* follower's gate is switched to varm, a replica of the follower at the full pump current with
* its source on a copy of floorref. The follower then takes over at the floor as soon as vtune
* gets there. varm's 1 pF supplies the gate charge.
XMFV varm vpm vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=38 nf=5 ad=3.306 as=4.408 pd=38.58 ps=48.16
* 6 uA/um, the follower's density at 120 uA
XMR varm varm vrep vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.67 nf=1 ad=0.48 as=0.48 pd=3.92 ps=3.92
XRV1 vrep rv1 vss sky130_fd_pr__res_high_po w=1.41 l=45
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=45
XRV3 rv2 rv3 vss sky130_fd_pr__res_high_po w=1.41 l=45
XRV4 rv3 vss vss sky130_fd_pr__res_high_po w=1.41 l=45
XCVR vrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCV varm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Replica bias until ready. vpm is the last node to settle after en, so without this varm stood
* at 0.74 V and vrep at 0.11 V when the first dn pulses came, and vtune fell to 0.19 V at ff_cold.
* The resistor puts about 11 uA through the replica, so varm and vrep stand near their levels
* before en and the copy on vpm takes over at ready.
XMPV pv1 ready vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPV pv1 varm vss sky130_fd_pr__res_high_po w=0.35 l=60

* Arming delay
* 1.2 to 2.2 ns, so lock pulses of 0.4 to 0.6 ns never arm (dslow peaks at 0.72 V at ff_cold).
XRD dn dslow vss sky130_fd_pr__res_high_po w=0.35 l=45
XCDL dslow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMDR dslow dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P dsb dslow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N dsb dslow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2P ds dsb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N ds dsb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Arming window
* Arming ends 80 to 170 ns into a held dn, after vtune's fall has stopped disturbing vpm, and the
* amplifier takes the gate over from there. So the DC sweeps, which hold dn, see the amplifier
* alone, and the replica never loads out in lock. With a 40 ns window vtune dipped to 0.397 V
* after the handover in one ff_cold seed, since floorref had not yet recovered.
XRW dn dwin vss sky130_fd_pr__res_high_po w=0.35 l=400
XCW dwin vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMWR dwin dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3P dwinb dwin vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N dwinb dwin vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Arm gate, dn and delayed dn and window and ready
XMNAP1 armb dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAP2 armb ds vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAP3 armb ready vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAP4 armb dwinb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN1 armb dn na1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN2 na1 ds na2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN3 na2 ready na3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN4 na3 dwinb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Arming hold
* Every long dn pulse charges hold, which keeps the floor armed for about 30 ns after the pulse.
* With 3.4 ns pulses each reference period (feedback 3 ns early) the arming then lasts between
* pulses instead of starting over 1.2 to 2.2 ns into each one.
XMAI arm armb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN arm armb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHC hold armb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRH hold vss vss sky130_fd_pr__res_high_po w=0.35 l=400
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMOP1 no1 arm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP2 armg hold no1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON1 armg arm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMON2 armg hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGI armn armg vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN armn armg vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Arm switch
* A transmission gate, since the PMOS alone (body on vdd) passes a varm of about 1 V poorly. With
* varm at 0.75 V it left the follower's gate below 0.3 V for more than 20 ns of arming.
XMARM fgate armg varm vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMARMN fgate armn varm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Matching loads on up and upb
* so that the detector drives equal loads on both sides
XRDU up uslow vss sky130_fd_pr__res_high_po w=0.35 l=45
XCDU uslow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRWU up uwin vss sky130_fd_pr__res_high_po w=0.35 l=400
XCWU uwin vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMUP vdd up vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUN vss up vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUBR vss upb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=6.58 ps=6.58

* Wire loads
Cw_out out vss 15f
Cw_vpm vpm vdd 20f
Cw_vnm vnm vss 10f
Cw_follow follow vss 2f
Cw_floorref floorref vss 2f
Cw_fgate fgate vss 2f
Cw_fgm fgm vss 1f
Cw_rsense rsense vss 1f
Cw_ready ready vss 3f
Cw_varm varm vss 2f
Cw_armb armb vss 2f
Cw_dslow dslow vss 1f
Cw_dwin dwin vss 1f
Cw_hold hold vss 1f
Cw_armg armg vss 2f
Cw_armn armn vss 2f
Cw_arm arm vss 1f

.ends charge_pump
