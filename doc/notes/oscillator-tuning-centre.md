# Oscillator: tuning gain piled up at one end of the window

The architecture put an nfet_01v8 tuning pair with its gates on the tank and its source and drain on vtune, expecting the C-V centre near 0.96 V. In the vco bench (schematic, 160 um at minimum length) the gain peaked near 1.05 V at tt and 1.15 V at ff_cold, because the pair's threshold with about 1 V of source-to-body bias is higher than assumed and rises further in the cold. At the band that holds 4.8 GHz the gain was 175 MHz/V at 0.7 V and 363 MHz/V at 1.2 V at tt, and 105 and 414 MHz/V at ff_cold. A fourfold change of gain across the tracking window would move the loop bandwidth by the same factor.

We first turned the devices over, to a pfet_01v8 pair (L = 0.35 um) with its gates on vtune and its source, drain and n-well on the tank. Its channel inverts when vtune falls about |Vth| below the tank, which gave 286 and 210 MHz/V at tt and 305 and 215 MHz/V at ff_cold. The slow and cold crossing (ss, 1.71 V, -40 C) then showed the other side of it: the pfet's threshold there puts its centre near 0.6 V, and the gain at 1.2 V fell to 5 MHz/V.

The tank now splits the tuning capacitance evenly between an nfet_01v8 pair (W = 80 um, L = 0.15 um) and a pfet_01v8 pair (W = 32 um, L = 0.35 um). Their centres sit about 0.2 V apart and move by different amounts over the corners, so the sum keeps gain across the window wherever one of them runs out. Both give more capacitance at lower vtune, so the sign of the gain is that of the architecture. Each n-well adds a junction of about 32 um2 to the substrate on its tank node, which we model with the kit's n-well diode. The gain at the band that holds 4.8 GHz is now as follows (schematic, vco bench).

| Corner | Band | Gain at 0.7 V (MHz/V) | Gain at 1.2 V (MHz/V) | Over all bands (MHz/V) |
|---|---|---|---|---|
| tt | 5 | 230 | 280 | 195 to 336 |
| ss_hot | 4 | 220 | 258 | 196 to 316 |
| ff_cold | 6 | 209 | 310 | 167 to 363 |
| ss, 1.71 V, -40 C | 1 | 358 | 131 | 125 to 415 |

The slow and cold crossing still spans a factor of 2.7 inside the window. The architecture's choice of device has changed, so this part of the tank should go through the same review.
