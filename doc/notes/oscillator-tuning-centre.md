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

## Flatness inside the window

The review of the first loop found 131 to 351 MHz/V over the lock band at tt, with the peak where the loop locks (Rumelo design review, Review of the first loop, case 21). Two things have moved the curves since. The amplitude loop holds the swing near 0.41 V a side at every band and corner, so the C-V curves are no longer smeared by a swing that grew with the band, and the fixed thick-oxide capacitance is gone, so the tuning pairs are a larger share of the tank. We made both pairs a quarter smaller (nfet W = 60 um, pfet W = 24 um) to bring the gain back near 250 to 300 MHz/V.

The bench now reads, for every band that reaches 4.80 GHz between 0.7 and 1.2 V, the slope at the lock point over plus and minus 50 mV and the least and greatest slope between neighbouring points of its curve (0.1 V apart) inside the window. The figures below are from the vco bench on the schematic with the real bias, one run at each corner.

| Corner | Band | Lock point (V) | Gain at lock (MHz/V) | Least in window (MHz/V) | Greatest in window (MHz/V) | Least over greatest |
|---|---|---|---|---|---|---|
| tt | 3 | 1.14 | 272 | 219 | 295 | 0.74 |
| tt | 4 | 0.91 | 296 | 228 | 307 | 0.74 |
| ss_hot | 3 | 1.10 | 264 | 216 | 278 | 0.78 |
| ss_hot | 4 | 0.88 | 271 | 223 | 287 | 0.78 |
| ff_cold | 4 | 1.05 | 311 | 200 | 311 | 0.64 |
| ff_cold | 5 | 0.81 | 246 | 209 | 325 | 0.64 |

The gain still falls below 0.7 V (about 100 to 150 MHz/V at 0.5 to 0.6 V), outside the window that the tracker holds.

The crossings were run once outside CI with the bench's band-curve deck. At the fast, hot crossing (ff, 1.71 V, 125 C) band 5 holds 4.80 GHz near 1.15 V with 189 to 277 MHz/V in the window, a ratio of 0.68. At the slow, cold crossing (ss, 1.71 V, -40 C) both centres move down, and band 1, which holds 4.80 GHz near 0.82 V, falls from 322 MHz/V at 0.7 V to 139 MHz/V at 1.2 V, a ratio of 0.43. The flatness row would fail there. Moving part of the nfet pair to nfet_01v8_lvt would raise its centre and is the next step, but it has not been tried.

