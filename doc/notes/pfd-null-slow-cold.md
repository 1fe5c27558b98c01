# Detector null moved at slow and cold

At the slow and cold crossing (ss models, 1.71 V, -40 C) the detector and pump bench found the null 20.4 ps late, while tt, ss_hot and ff_cold held it between -2.7 and -2.0 ps. Across the tuning window it ran from 9.5 ps at 0.7 V to 31.7 ps at 1.2 V, so the static phase error read 31.7 ps with no mismatch (build/helper_pfd_null/before_slow_cold).

## Cause

The pump was not the cause. Its DC currents at slow and cold agree within 0.4% from 0.6 to 1.3 V (106.5 µA up, 106.9 µA down at 1.05 V), and with both switches on the net current is only -0.49 µA. Over the 0.6 ns of reset, when both switches are on, that is worth about 3 ps.

The complementary switch drive was. Each output pair got its complement through a pass gate and one inverter, standing in for the two inverters of the true path. The pass gate tracks an inverter only near tt. At ss and -40 C the thresholds are high and the supply is low, so each device of the pass gate conducts over a smaller part of the swing, and the complement edges fell behind.

| Corner | up to upb at turn-on | dn to dnb at turn-on | Null at the lock point |
|---|---|---|---|
| tt | -0.6 ps | 24.1 ps | -2.9 ps |
| slow and cold | 28.0 ps | 51.2 ps | 20.4 ps |

The skew is the time from the true output's rising edge to the complement's falling edge, both at half supply, with the bench's inputs at zero lag. We replaced both complements with ideal mirror images of the true outputs (behavioural sources, hand decks only) and the null became -13.8 ps at tt, -14.7 ps at ss_hot, -5.6 ps at ff_cold and -13.4 ps at slow and cold. The 23 ps move at slow and cold thus came from the skew.

What was left, about -14 ps, came from the inputs. The feedback route carries 20 fF and the reference route 5 fF, so the feedback flip-flop sees a slower edge and its NAND stacks switch later from the half-supply crossing: 9 ps later at tt and 17 ps later at slow and cold. With ideal complements and the reference input loaded to match, the null was -4.1 ps at tt, -2.3 ps at ss_hot, 0.7 ps at ff_cold and 4.7 ps at slow and cold.

## Fix

Each output pair now has a pair of weak cross-coupled inverters (1/2 µm) between its true and complement outputs, which pull the two edges together. The pass gate is kept, because without it the cross-coupled pair would have to overpower a whole stage of skew. The reference input carries a 15 fF dummy load, so both flip-flops see the same edge rate. The reset path is unchanged, and its delay from the reset NAND to the flip-flops stays 0.29 ns at ff_cold, 0.38 ns at tt and 0.47 ns at ss_hot.

The cross-coupled pair must stay weak. Stronger pairs held the null constant over the corners but well off centre, and putting the pair on the drivers' inputs fought the pass gate.

| Attempt (hand decks, no mismatch, all with the 15 fF dummy unless noted) | tt | slow and cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Ideal complements, no dummy | -13.8 | -13.4 | -14.7 | -5.6 |
| Ideal complements | -4.1 | 4.7 | -2.3 | 0.7 |
| Cross-coupled 1/2 µm on the driver inputs | 5.0 | 20.0 | | |
| Cross-coupled 1/2 µm on the outputs (kept) | -5.5 | 0.0 | -3.0 | -3.9 |
| Cross-coupled 2/4 µm on the outputs | -16.7 | -16.8 | | |
| 1/2 µm on the outputs, up and dnb drivers 6/12 µm | -7.0 | -2.4 | | |
| 1.5/3 µm on the outputs, up and dnb drivers 6/12 µm | -13.6 | -17.4 | | |
| 2/4 µm on the outputs, up and dnb drivers 6/12 µm | -19.9 | -27.5 | | |

Nulls are in ps at the detector's inputs, at each corner's lock voltage, from the charge at -20, 0 and +20 ps of lag.

## Results

Detector and pump bench, schematic, no mismatch (--samples 0). The before runs at tt, ss_hot and ff_cold are those of the note on the lock band (build/helper_pfd), and the others are in build/helper_pfd_null.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | Slow and cold before | Slow and cold after |
|---|---|---|---|---|---|---|---|---|
| Null at the lock point (ps) | -2.57 | -5.67 | -1.97 | -3.13 | -2.69 | -3.99 | 20.42 | -0.09 |
| Static phase error at 0.7 V (ps) | -6.13 | -8.69 | -4.61 | -5.13 | -8.00 | -8.64 | 9.46 | -10.00 |
| Static phase error at 1.2 V (ps) | 3.06 | -0.07 | 5.56 | 3.53 | -0.33 | -1.48 | 31.75 | 10.37 |
| Static phase error, worst (ps) | 6.13 | 8.69 | 5.56 | 5.13 | 8.00 | 8.64 | 31.75 | 10.37 |
| Detector gain over +-20 ps (uA) | 107.40 | 111.63 | 87.83 | 91.78 | 131.72 | 136.21 | 95.66 | 99.92 |
| Detector gain over +-100 ps (uA) | 109.12 | 110.87 | 89.11 | 91.16 | 134.00 | 135.68 | 96.93 | 98.88 |
| DC pump current (uA) | 119.97 | 119.97 | 101.43 | 101.43 | 143.63 | 143.63 | 106.73 | 106.73 |
| Detector gain error (%) | 10.48 | 7.59 | 13.41 | 10.13 | 8.30 | 5.54 | 10.37 | 7.36 |
| Reference spur (dBc) | -44.91 | -44.65 | -46.18 | -45.96 | -46.03 | -45.76 | -47.00 | -46.79 |
| Up pulse at zero lag (ps) | 590.7 | 559.3 | 752.0 | 717.7 | 451.0 | 423.3 | 753.2 | 693.1 |
| Down pulse at zero lag (ps) | 562.0 | 567.3 | 717.2 | 727.2 | 425.5 | 429.2 | 702.5 | 703.1 |

The slow and cold runs lock in band 1 at 1.045 V. The up pulse no longer outlasts the down pulse by the input offset, since both inputs now switch at the same time. The gain rose by 2 to 5%, and the pulses' mean width, which the loop model takes as its reset pulse, fell by 12 to 30 ps.

The null still moves with the tuning voltage more at slow and cold (about 40 ps/V, 44 ps/V before the change) than at the sign-off corners (14 to 17 ps/V). The drive accounts for little of that slope, and the pump's DC currents move by less than 0.25 µA over the window, so it comes from the pump's switching at those levels.

Ten mismatch seeds at ss_hot through signoff (build/helper_pfd_null/final_ss_hot_seeds) gave a worst static phase error of 16.2 ps (sample 4) against the 25 ps limit. Over the seeds the null at the lock point ran from -13.9 to 10.4 ps (sigma 8.3 ps), the gain error from 5.4 to 12.4% and the spur from -46.5 to -45.5 dBc. The seeds at tt and ff_cold have not been run since the change.

The runs above loaded the reference input with a plain 15 fF capacitor. The dummy is now the kit's MIM capacitor (2.6 by 2.6 µm, 15.2 fF at tt in a hand deck), so the figures of the next full run of the benches stand for the block as committed.
