# pfd_pump bench: the oscillator gain over the tracking window

The loop may sit anywhere between the tune monitor's thresholds (0.41 and 0.67 of vdd since the low one was raised from 0.39), so the reference spur must be judged with the greatest oscillator gain in that window, not with the gain at the lock point alone. The gain of a band bends over the window. At tt, band 4 gives 197 MHz/V at the low threshold, 307 MHz/V at the preset and 248 MHz/V at the high threshold, so its greatest gain lies inside the window.

## Method

The bench reads the thresholds in its own run with the window deck (benches/window.py), then runs two copies of the lock band POINT_V (50 mV) apart through three levels: the preset, the low threshold and the high threshold. The first level is held for 16 ns while the amplitude loop settles and counted over 2 ns. Each later level is counted over 2 ns after 1.5 ns. The difference of the two copies at a level is the point gain there, and what is left of the settling is alike in both and cancels. A cubic Hermite curve through the three frequencies and gains gives the lock point, the gain at the lock point and the greatest gain between the thresholds, which the spur uses. The bench prints the gains at both thresholds, the greatest gain and where it lies.

The tank's load on vtune comes from the charge that each copy takes in its step from the preset to the low threshold, averaged over 2 ns windows on either side. It is the large-signal load over that step, about 0.38 pF at tt, where the monitor tank bench reads 0.43 and 0.32 pF at 0.7 and 0.95 V.

## Run time

The oscillator runs at 4 ps steps (52 steps a cycle), against 3 ps before. Frequencies read about 3 MHz lower than at 3 ps, which moves the lock point by about 10 mV. The probe now stops at 18 ns and the staircase at 25 ns, and the lock-point rerun of the earlier two-copy method is gone. At tt the oscillator part took 2.8 min against 3.8 min, and the whole run 4.4 min against 5.7 min, with the added held charge run of the detector (build/work/pfd/pp_tt1 before, pp_tt3 after, schematic, one run at a time on a shared machine).

## Results at tt

Schematic, no mismatch (build/work/pfd/pp_tt3).

| Figure | Value |
|---|---|
| Thresholds | 0.6999 and 1.2063 V |
| Lock band and point | 4, 0.918 V |
| Gain at the low threshold, lock point, high threshold | 196.6, 300.0, 248.3 MHz/V |
| Greatest gain in the window | 308.0 MHz/V at 0.98 V |
| Ripple on vtune | 5199 uV |
| Reference spur with the greatest gain | -45.45 dBc |

With the gain at the lock point the spur would read 0.23 dB lower.

## Seeds

With ten mismatch seeds (build/work/pfd/pp_tt_s, pp_ss_hot_s and pp_ff_cold_s, schematic) the greatest gain in the window lies 0 to 34 % above the lock-point gain, between 0.86 and 1.08 V, and the spur reads -43.9 to -45.0 dBc at tt, -44.9 to -45.8 dBc at ss_hot and -45.4 to -46.3 dBc at ff_cold. All stay within -40 dBc. Ten of the 28 runs that gave a value miss the -45 dBc stretch goal, all nine at tt among them.

The curve is sampled at three levels only, so the lock-point gain between the preset and the high threshold is an interpolation. At ff_cold sample 1 the two end gains (350 and 324 MHz/V) both exceed the chord between those levels (287 MHz/V), and the Hermite curve then dips to 276 MHz/V at the lock point. More levels inside the window would pin the interior of the curve down, at about 7 ns of oscillator time per level and copy.

The two copies have since given way to one copy stepped below, above and below each level, because two instances draw different mismatch in a seed (see the note "pfd_pump bench: point gains of two oscillator copies under mismatch"). The results at tt above ran without mismatch, where the two copies are equal, but the gains and spurs of the seeds above came from two copies that differ.
