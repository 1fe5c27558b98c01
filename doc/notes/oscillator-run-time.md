# Oscillator bench: run time

The oscillator bench runs 17 decks a corner, three at a time. Every deck but the bank step and the window thresholds is a transient of the whole oscillator with its IP loads at a fixed ceiling step, and almost every step of such a run lands on the ceiling. The cost of a deck is therefore its number of steps times the cost of a step. A profile of 10 ns of one band curve at tt (schematic) took 2878 steps and 10049 Newton iterations in 20.9 s, of which 13.9 s went into loading the matrix, that is, evaluating the devices. The KLU solver in place of Sparse 1.3 gave no gain in the same profile (20.6 s against 19.8 s of analysis), so it was not taken.

The band curves are two thirds of the bench. Each band settles 24 ns at 0.5 V and then holds each of the eight further vtune levels for 7 ns, so a band is 80 ns, and the 16 bands are 1280 of the 1783 ns that a corner simulates.

## Time step

The oscillator decks now step at 7 ps instead of 3.5 ps (`STEP_PS`). At a fixed step h the trapezoidal rule turns a resonance by 2 atan(ωh/2) a step instead of ωh, so the tank reads low by about (ωh)²/12. At 5.9 GHz that is 8 MHz at 3.5 ps and 25 MHz at 7 ps. The limits and every earlier figure were set on 3.5 ps runs, so the bench converts each frequency that a 7 ps run shows into the frequency that a 3.5 ps run shows (`reference_frequency`). It first takes the tank frequency for a vanishing step (`measure.trapezoidal_frequency`, as in the model and loop benches) and then applies the 3.5 ps error to it. This covers the band curves, the temperature runs, the period-by-period frequency of the ripple run and the snapshots. The conversion to the vanishing step alone would move every frequency up by 4 to 8 MHz, which we did not want to mix into a change of run time.

We chose the step from hand runs of one band-curve deck at tt (schematic, decks of the bench with only the step changed, folders in build/work/step_trials). The 3.5, 7 and 10 ps runs of band 15 ran side by side, the 7 ps one saving only the vectors it writes, and the 5 ps runs in an earlier batch. The moves are against the clean-clone run of `make test` at commit 4ebde16 (tt).

| Step | CPU time of band 15 | Largest frequency move after conversion | Largest swing move | Largest stress move |
|---|---|---|---|---|
| 3.5 ps | 170 s | none (identical file) | none | none |
| 5 ps | 121 s | +0.09 MHz (band 15), +0.16 MHz (band 0) | -0.9 mV | 0.5 mV |
| 7 ps | 94 s | +0.22 MHz | -1.6 mV | 0.9 mV |
| 10 ps | 72 s | +0.27 MHz | -3.3 mV | 1.7 mV |

Without the conversion the 7 ps curve of band 15 reads 21 to 25 MHz low. At 10 ps the swing of band 15 at 0.5 V read 3.3 mV low, because a period of about 18 samples misses more of the peak. That is too near the 5 mV we allow, so we took 7 ps. Note that the cost does not fall as fast as the step count, because a longer step needs more Newton iterations (4.1 a step at 7 ps against 3.5 at 3.5 ps).

The load deck keeps the 3.5 ps step. In the first whole-bench run at 7 ps (tt, build/work/after_tt) the capacitance on vtune read 386, 350 and 162 fF at 0.5, 0.95 and 1.3 V against 383, 375 and 230 fF, far outside 1 %. We did not look for the cause.

The curves and pump decks now save only the vectors they write, as the other decks already did. This does not change any value.

## Cost

The runs below were made on the shared machine with a load of 7 to 8 on its 8 cores, which makes the CPU time of one deck vary by a factor of up to 1.6 between runs. The step count is the steadier measure. It falls from 510,900 to 265,000 a corner, since every deck but the load deck halves.

| Deck | tt before | tt after | ss_hot after | ff_cold after |
|---|---|---|---|---|
| curves0 to curves6 (16 bands) | 2431 s | 1352 s | 1001 s | 1309 s |
| ripple | 388 s | 266 s | 158 s | 236 s |
| pump | 195 s | 92 s | 62 s | 75 s |
| temperature | 161 s | 87 s | 59 s | 77 s |
| snapshots03 and snapshots07 | 303 s | 126 s | 122 s | 131 s |
| load | 146 s | 104 s | 80 s | 120 s |
| step03, step07, startup, window | 54 s | 44 s | 42 s | 39 s |
| Whole bench (signoff sim, user and system) | 3683 s | 2077 s | 1526 s | 1991 s |

The tt runs are build/work/before_tt (the bench before this change) and build/work/after_tt, whose load deck stepped at 7 ps. The tt load deck of the final code was run again by hand (build/work/load_tt), and its record is identical to the one of the run before. The tt whole-bench figure after is therefore the run's 2041 s with its 68 s load deck replaced by those 104 s. The ss_hot and ff_cold runs (build/work/after_ss_hot, build/work/after_ff_cold) are whole-bench runs of the final code. No run before the change was made at ss_hot or ff_cold. Each deck's CPU time is in ngspice_cpu.txt in the run folder. Scaled by the ratio of the two tt runs, the 44 minutes a corner that the bench took alone before would become about 25 minutes, so the aim of 20 minutes is not met by the step alone.

## Figures

Every figure was compared with the clean-clone run of `make test` at the same corner (schematic). The band curves moved by +0.33 MHz on average and 0.43 MHz at most at tt, +0.35 and 0.43 MHz at ss_hot, and +0.23 and 0.38 MHz at ff_cold. Every figure stayed inside its allowed move, and the ones not in the table below read exactly as before. These include the lock and preset bands, the start-up, bank step and window figures, and the load on vtune at every corner.

| Figure | Allowed move | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| `lowest_mhz` | 1 MHz | 4483.05 to 4483.41 | 4506.67 to 4506.96 | 4443.96 to 4444.31 |
| `highest_mhz` | 1 MHz | 5927.19 to 5927.2 | 5837.5 to 5837.8 | 5930.6 to 5930.37 |
| `overlap_pct` | 0.5 points | 185.29 to 185.314 | 191.417 to 191.348 | 168.834 to 168.739 |
| `swing_v` | 5 mV | 0.821427 to 0.820679 | 0.817017 to 0.816648 | 0.818066 to 0.817305 |
| `swing_least_v` | 5 mV | 0.810058 to 0.810117 | 0.796398 to 0.796309 | 0.807472 to 0.806691 |
| `swing_greatest_v` | 5 mV | 0.827239 to 0.826687 | 0.837785 to 0.836622 | 0.824145 to 0.82371 |
| `gate_stress_v` | 5 mV | 1.48962 to 1.48985 | 1.43639 to 1.43633 | 1.55433 to 1.55437 |
| `tune_stress_v` | 5 mV | 1.73047 | 1.62821 to 1.62822 | 1.82221 to 1.82218 |
| `pair_stress_v` | 5 mV | 0.988873 to 0.988459 | 1.07176 to 1.07151 | 0.92912 to 0.928513 |
| `pump_vtune_v` | none set | 0.459348 to 0.459345 | 0.463545 | 0.4611 to 0.461097 |
| `pump_vtune_lowest_v` | 2 mV | 0.457522 to 0.45754 | 0.461862 to 0.46188 | 0.459453 to 0.459469 |
| `pump_tune_stress_v` | 5 mV | 1.73047 | 1.62821 to 1.62822 | 1.82221 to 1.82218 |
| `tail_ma` | 1 % | 1.83542 to 1.83182 | 2.41104 to 2.40814 | 1.45743 to 1.45458 |
| `tc_mhz_per_c` | 3 % | -0.985217 to -0.986617 | -1.10873 to -1.10944 | -0.827015 to -0.82489 |
| `pushing_lock_vtune_v` | none set | 0.912678 to 0.911366 | 0.875391 to 0.874139 | 1.05117 to 1.05013 |
| `pushing_gain_mhz_per_v` | none set | 295.602 to 295.052 | 270.667 to 270.508 | 311.142 to 311.057 |
| `pushing_dc_mhz_per_v` | none set | -536.869 to -536.643 | -554.212 to -553.042 | -450.052 to -449.79 |
| `pushing_10mhz_mhz_per_v` | 3 % | 27.3208 to 27.1488 | 37.6354 to 37.9469 | 23.9005 to 23.7195 |
| `pushing_ratio` | 0.005 | 0.0924244 to 0.0920138 | 0.139047 to 0.14028 | 0.0768154 to 0.0762544 |
| `ripple_vtune_mv` | 3 % | 1.89221 to 1.891 | 2.03934 to 2.03063 | 1.62991 to 1.63138 |
| `step_excursion_mhz` | 3 % | 76.6479 to 76.6639 | 70.9809 to 70.965 | 79.0393 to 79.0289 |
| `step_move_v` | none set | 0.248655 to 0.248602 | 0.256989 to 0.257046 | 0.262171 to 0.262174 |
| `step_window_ratio` | 0.01 | 0.490217 to 0.490112 | 0.533569 to 0.533687 | 0.491774 to 0.491779 |
| `lock_vtune_v` (lower lock band: 3, 3, 4) | 2 mV | 1.13629 to 1.13483 | 1.0965 to 1.09532 | 1.05117 to 1.05013 |
| `gain_lock_mhz_per_v` (lower lock band: 3, 3, 4) | 1.5 % | 272.397 to 272.728 | 264.401 to 264.898 | 311.142 to 311.057 |
| `gain_least_mhz_per_v` (lower lock band: 3, 3, 4) | 1.5 % | 219.4 to 219.419 | 215.935 to 215.752 | 200.098 to 199.846 |
| `gain_greatest_mhz_per_v` (lower lock band: 3, 3, 4) | 1.5 % | 295.138 to 295.403 | 277.727 to 277.761 | 311.341 to 311.079 |
| `gain_flatness` (lower lock band: 3, 3, 4) | 0.01 | 0.743382 to 0.742777 | 0.777507 to 0.776753 | 0.642698 to 0.642431 |
| `lock_vtune_v` (upper lock band: 4, 4, 5) | 2 mV | 0.912678 to 0.911366 | 0.875391 to 0.874139 | 0.812348 to 0.811123 |
| `gain_lock_mhz_per_v` (upper lock band: 4, 4, 5) | 1.5 % | 295.602 to 295.052 | 270.667 to 270.508 | 245.57 to 244.82 |
| `gain_least_mhz_per_v` (upper lock band: 4, 4, 5) | 1.5 % | 227.949 to 228.304 | 223.422 to 223.3 | 208.522 to 208.443 |
| `gain_greatest_mhz_per_v` (upper lock band: 4, 4, 5) | 1.5 % | 307.259 to 307.551 | 287.417 to 287.411 | 324.91 to 324.907 |
| `gain_flatness` (upper lock band: 4, 4, 5) | 0.01 | 0.741877 to 0.742331 | 0.777345 to 0.776937 | 0.641785 to 0.641548 |

The tt column is run build/work/after_tt. Its load on vtune is left out, because the final code's load deck gives the record of the run before (build/work/load_tt). A first ff_cold run at 7 ps stopped in the ripple reading (build/work/after_ff_cold_failed). The differential output crossed zero on a 0.1 nV wiggle in the first picoseconds, which gave a period too short to convert. The pushing reading now converts only the periods near its window, which leaves the tt and ss_hot readings as they were, since the fit uses only the window.

## Not taken

The holds and the first settle were kept. In the 3.5 ps waveforms of the clean-clone run the tank frequency of band 15 at tt still rises by about 2 MHz over the 6 ns hold at the upper levels, because the swing is still settling after each ramp. A 2 ns window early in the hold reads up to 1.4 MHz below the bench's 4 ns window at the end, and the first level read 1.1 MHz apart between 18 to 20 ns and 20 to 24 ns. A shorter hold or settle would therefore move points by about the whole 1 MHz that a band-curve point may move, and it was not tried in simulation.

The NQS runs of the tank keep the 3.5 ps step, since the longer step was not compared with them.
