* coil
.subckt coil p n ct
* Q = 10 at 4.8 GHz in each half: R = 2 pi f L / Q
L_p p mid_p 1n
R_p mid_p ct 3.02
L_n n mid_n 1n
R_n mid_n ct 3.02

* winding capacitance, to the tap because the model has no substrate port
C_p p ct 20f
C_n n ct 20f
.ends coil
