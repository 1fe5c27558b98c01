# pfd_pump bench: the loop's bandwidth and phase margin at each seed

The model bench judges the bandwidth and phase margin with the nominal detector gain, window and oscillator. Every pfd_pump seed has its own, for example 95.7 to 100.6 uA near lock over the ten ss_hot seeds below against the model bench's 97.0 uA, so we judge the loop at every seed as well.

## Method

Each seed runs every band that holds 4.80 GHz between its own thresholds. The bench measures the band nearest the target first, as before, and then walks outward with the model bench's own band walk (`model.lock_bands`). A band beyond one that holds lock is run unless its neighbour's frequencies at the thresholds, moved by the band step that the probes predict, miss the target by more than the model bench's CLEAR (20 MHz). At tt and ss_hot this runs bands 3, 4 and 5, of which 3 and 4 hold lock, and at ff_cold bands 3, 4 and 5, of which 4 and 5 hold lock.

The loop gain is the model's own (`loop_model.bandwidth_and_margin`), with these figures of the same run:

| Parameter | Source in the seed's run |
|---|---|
| Detector gain | near-lock fit of the held charge run (gain_20_ua) |
| Oscillator gain | point gains at both thresholds, the lock point's gain and the least or greatest gain inside the window where it passes both thresholds' gains by more than the model bench's INSIDE, for each band that holds lock |
| Filter R, C1, C2 and the other loads on vtune | the model bench's AC run (`model.loads`) at the lock point |
| Load of the oscillating tank | the lock band's step from the preset to the low threshold |
| Divider delay | the lock band's deck, whose copy drives the rest of the divider into the detector as in the model bench's lock run, read by `decks.divider_delay` |
| Sampling delay | half a reference period |

The bench prints bandwidth_least_mhz, bandwidth_greatest_mhz and phase_margin_least_deg once each, and writes every point to loop_points.log in the run folder. The divider chain runs at the oscillator's 8 ps step and reads 704 to 717 ps at tt against 708 ps in the model bench's 2 ps lock run, 926 to 948 ps at ss_hot against 935 ps and 552 to 564 ps at ff_cold against 558 ps. The tank's load is a chord over that step, about 340 fF at ss_hot, and with the pump, preset, monitor and wiring it gives 479 to 482 fF on vtune against the model bench's 475 fF.

## Results

Schematic, signoff sim of the pfd_pump bench with ten seeds at tt (build/work/final10_tt), ten at ss_hot (build/work/final_ss_hot) and ten at ff_cold (build/work/final10_ff_cold), on the model's loop gain.

| Figure | tt, 10 seeds | ss_hot, 10 seeds | ff_cold, 10 seeds | Our own row |
|---|---|---|---|---|
| Least bandwidth | 1.335 to 1.469 MHz | 1.175 to 1.275 MHz | 1.370 to 1.499 MHz | at least 1.2 MHz |
| Greatest bandwidth | 2.170 to 2.329 MHz | 1.989 to 2.074 MHz | 2.284 to 2.457 MHz | at most 3 MHz |
| Least phase margin | 67.35 to 67.56° | 67.26 to 67.59° | 64.56 to 65.45° | at least 55° |
| Detector gain near lock | 116.0 to 122.1 uA | 95.7 to 100.6 uA | 139.7 to 147.3 uA | |
| Bands that hold lock | 3 and 4 | 3 and 4 | 4 and 5 | |

The least bandwidth lies at band 3's low threshold at tt and ss_hot and at band 4's at ff_cold, the greatest at band 4's or band 5's greatest gain inside the window. At ss_hot the least bandwidth follows the seed's low threshold more than its detector gain: sample 1 has 95.7 uA but its low threshold sits at 0.648 V, where band 3 gives 165 MHz/V, and crosses over at 1.175 MHz, while sample 8 (96.7 uA, 0.671 V, 179 MHz/V) gives 1.275 MHz. Sample 1 misses the specification's 1.2 MHz, and the row stands in `signoff/pending`.

## Run time

We timed one bench run of two to ten seeds with `/usr/bin/time` around `signoff sim signoff/rumelo.toml pfd_pump --corner C --samples N`, at the commit before this change (an export of it under build/work/basetree for ff_cold) and after it, with at most two ngspice runs of ours on a shared machine. A seed runs one ngspice at a time, so its wall time equals its CPU time within a second. The per-deck times come from run_times.log, which the bench now writes.

| Corner | CPU s a seed, before | CPU s a seed, after | Added |
|---|---|---|---|
| tt | 132.0 (2 seeds) | 175.2 (3 seeds) | 43 s |
| ss_hot | 128.9 (2 seeds) | 170.5 (10 seeds) | 42 s |
| ff_cold | 195.5 (2 seeds) | 200.7 (3 seeds) | 5 s |

A seed's wall time is its CPU time, so it adds about 0.7 minute at tt and ss_hot and 0.1 minute at ff_cold. The 30 seeds of `make test` add about 15 CPU minutes. They run while all 8 cores are busy, so the run should grow by about 2 minutes, within the 4 minutes that this change may take. The pfd_pump bench has no run without mismatch in `make test`.

| Deck (CPU s), ss_hot sample 1 and ff_cold sample 1 | ss_hot | ff_cold |
|---|---|---|
| lock band with the divider chain (band 4, band 5) | 31.4 | 48.4 |
| each further band, one copy | 17.2 and 20.3 | 21.5 and 21.7 |
| loads (model bench's AC run) | 1.7 | 4.1 |

Without its chain a band deck of one copy costs 17 to 22 s against 24 to 26 s (wall, ss_hot) for two copies before, which pays for most of the further band at ff_cold, where bands 4 and 5 already ran before. The divider chain costs 11 to 27 s of a seed, more than any further band. The delay leaves the loop gain's magnitude and so the bandwidth alone and takes 0.4 to 0.7° off the margin, so a later cut could take it from a shorter run. At tt and ss_hot band 5 runs only to show that it misses 4.80 GHz, 6 to 14 MHz above it at the low threshold, inside the model bench's CLEAR, and at ff_cold band 3 runs for the same reason, 8 to 10 MHz below it at the high threshold.
