# Detector reset pulse was too long with kit gates

The first detector was built from kit NAND gates with a four-inverter delay in the reset path and gave a reset pulse of 630 ps at tt. Taking the delay chain out only brought it to 400 ps, and the drive-2 kit gates to 350 ps, because each kit gate in the reset loop took 90 to 140 ps with the fan-out it sees there. We rewrote the detector in its own transistors and sized the three gates of the reset loop (the reset NAND, the output latch and the set NAND of each flip-flop) for their loads. The loop's own gate delays now set the pulse, with no added delay.

The up and down outputs first crossed 17 to 26 ps apart, because the pump's PMOS steering switches loaded up and upb about four times more than the NMOS switches loaded dn and dnb. Making the NMOS switches as wide as the PMOS ones (12 µm) balanced the loads and brought the skew to 3 to 5 ps. The drivers of the two output switches were later skewed on purpose to null the pump's net charge at zero phase error (see the note on the pump's charge sharing), which lengthens dn and shortens upb at the 50% level.

With the charge pump as load and both clocks aligned, the pulses at half supply are now 166 ps (up) and 209 ps (dn) at tt, 227 and 280 ps at ss_hot, and 121 and 156 ps at ff_cold. The architecture asked for 150 to 250 ps, so the up pulse at ff_cold and the dn pulse at ss_hot lie outside it. Both switches still reach full drive within the pulse (upb falls to 0.08 to 0.15 V, dn rises to within 0.04 V of the supply), so we have kept the sizes.
