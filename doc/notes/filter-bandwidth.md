# Filter: resistor set from the measured gains

The zero resistor is four res_high_po segments (w = 1.41, l = 12.56), 12.7 kOhm at tt, in series with C1 = 37 pF, and C2 = 0.58 pF sits across both. The bias block's pump reference is fourteen segments of the same geometry, so the pump current times R holds its design value of 1.524 V within 0.15 % at tt, 0.74 % at ss_hot and 0.16 % at ff_cold (bias bench, schematic, 2026-12-23).

## How R was chosen

Near the crossover the loop gain falls as Kd R Kvco / (N w), since the crossover lies three to seven times above the filter's zero. The bandwidth is therefore nearly proportional to R, and C1 hardly moves it: at ss_hot's lower threshold, C1 at 0.9 or 1.15 times its value moves the crossover from 1.252 MHz to 1.254 or 1.251 MHz. So R alone sets where the bandwidth sits, and C1 only sets the margin and the ratio to the loads on vtune.

The first filter (12.7 kOhm, 37 pF, 0.9 pF) was sized for a detector that delivers Icp of charge per unit of phase. When the detector was redesigned, R grew to five segments from the pfd_pump bench's gains of 89 to 134 uA. Those came from runs with the filter on the pump's output, which read about 5 % below what the detector delivers into a held vtune. Both benches now use the held-vtune charge run. The model bench reads 118.5, 97.0 and 143.5 uA at tt, ss_hot and ff_cold, and the pfd_pump bench's nominal runs 118.8, 97.2 and 143.6 uA at its own lock points, within 0.3 % of them. The model bench in the monitor's real window then read 2.48 and 2.61 MHz at the tt lock points with five segments, and up to 2.96 MHz at ff_cold (see the note on the tracking window).

The bandwidth at the tt lock points, within 10 % of 2 MHz, needs R at most 4.1 segments, and the lowest bandwidth, at ss_hot's lower threshold, would stay 10 % above 1.2 MHz only with 4.2 segments or more. Both can't hold, because the oscillator's point gain spans 175 to 326 MHz/V over the corners and bands. Four segments keep the tt lock points near 2 MHz and leave ss_hot's lower threshold 4.6 % above the limit. C1 stays at 21 plates.

## Loop figures

Model bench, schematic, 2026-12-23, four segments. Bandwidth is the open-loop unity-gain crossover, read at each holding band's lock point, at both monitor thresholds and at the greatest point gain between them. The closed-loop -3 dB and peaking are at the lock points.

| Corner | Bands | Bandwidth over the window | At the lock points | Least phase margin | Closed loop at the lock points |
|---|---|---|---|---|---|
| tt | 3, 4 | 1.42 to 2.25 MHz | 2.03, 2.14 MHz | 67.7° | 2.98 MHz, 1.06 dB; 3.17 MHz, 1.02 dB |
| ss_hot | 3, 4 | 1.26 to 2.03 MHz | 1.91, 1.89 MHz | 67.5° | 2.85 MHz, 0.88 dB; 2.82 MHz, 0.89 dB |
| ff_cold | 4, 5 | 1.47 to 2.42 MHz | 2.32, 1.79 MHz | 65.5° | 3.39 MHz, 1.21 dB; 2.55 MHz, 1.47 dB |

The lowest bandwidth is 1.255 MHz, at band 3's lower threshold at ss_hot (174.9 MHz/V at 0.665 V), 4.6 % above the 1.2 MHz limit. The highest is 2.42 MHz at ff_cold, 19 % below 3 MHz. The ff_cold figures come from a run whose threshold deck steps at 20 ns and reads the window as 0.734 to 1.267 V. C1/(C2 + loads on vtune) stays at 34.8 at tt, 35.9 at ss_hot and 34.6 at ff_cold.

## Fault

The fault filter_half_resistor builds the resistor from two of its four segments, which halves R and the bandwidth with it. With the patch applied to a copy of the tree, the model bench at tt read 6.34 kOhm and a bandwidth of 0.88 to 1.28 MHz with a margin down to 49.1°, so both the bandwidth and the phase margin rows failed (signoff sim, schematic, 2026-12-23).
