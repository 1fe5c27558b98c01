# Detector reset had no delay, so the loop gain was twice Icp

The first detector was built from kit NAND gates with a four-inverter delay in the reset path and gave a reset pulse of 630 ps at tt, because each kit gate in the reset loop took 90 to 140 ps with the fan-out it sees there. We rewrote the detector in its own transistors and took the delay out, so the three gates of the reset loop alone set the pulse (about 170 to 210 ps at tt). That build then moved about twice Icp of charge per unit of phase near lock (238 µA at tt against 120 µA of DC pump current). The reset fired while both outputs were still rising, the drivers of the output switches had been skewed on purpose to null the pump's net charge, and the pump's output cascodes floated while their switches were off.

The detector now has a reset delay of its own. The reset NAND drives three inverters at L = 0.25 µm and a strong last stage, which adds about 0.4 ns at tt, so both pump switches are fully on before the reset starts. The skew is gone: each output pair is driven by matched inverters, with a pass gate in the complement path standing in for the extra inverter of the true path. The output stages are four times wider than before at the same ratios (3.36/6.72 µm first stage, 4/8 µm drivers), so a few millivolts of threshold mismatch move their edges by less.

With the charge pump, the loop filter and the measured oscillator load on vtune, and both clocks through sky130_fd_sc_hd__buf_4 cells, the detector and pump bench gives these pulse widths at half supply with the two edges aligned (schematic, no mismatch):

| Corner | up pulse | dn pulse |
|---|---|---|
| tt | 591 ps | 562 ps |
| ss_hot | 752 ps | 717 ps |
| ff_cold | 451 ps | 425 ps |

The up pulse is longer by the 27 to 35 ps that the feedback input lags the reference input at zero source lag, because the feedback line carries 20 fF of wire. The pump's own changes that bring the delivered charge to Icp times the on-time are in the note on the pump's floating cascodes.
