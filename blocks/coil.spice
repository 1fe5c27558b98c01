* coil
.subckt coil p n ct vss

* Each half is a pi section of 1.16 nH. The series resistance carries aluminium's temperature
* coefficient from 27 C, so Q at 4.8 GHz is 10 at 27 C, 12.9 at -40 C and 7.5 at 125 C.
* That Q is the port's, from the differential impedance with the tap grounded, so it includes the
* oxide and substrate branches. The series branch alone gives 10.6 at 27 C.
L_p p series_p 1.16n
R_p series_p ct 3.29 tc1=0.0035
L_n n series_n 1.16n
R_n series_n ct 3.29 tc1=0.0035

* oxide to substrate at each end
C_oxide_p p substrate_p 20f
R_substrate_p substrate_p vss 300
C_oxide_n n substrate_n 20f
R_substrate_n substrate_n vss 300
C_oxide_tap ct substrate_tap 40f
R_substrate_tap substrate_tap vss 150
.ends coil
