# Power-up bench: brown-outs that left ready set and the lines displaced

A supply dip used to leave the bank lines far from their on level, and ready stayed set through it (Rumelo design review, Review of the repairs, case 38). The power_up bench now runs the dips of that case at every corner, so the fix is judged in the same runs as the power-up.

## Runs

After each ramp's quiet run, the bench takes its state at ready and runs the dips with long steps. Those runs use a copy of the oscillator level with the tail's ready input on vss, so the tank stays quiet while the bank driver, its ready latch, the bias, the preset, the filter and the monitor run as in the IP. The lines settle for 20 us (the bench fails if any line still moves 10 mV in the last 2 us), then vdd falls to the dip's level in 50 ns, stays there for 1 or 3 us and comes back in 50 ns, and the run goes on for 8 us. The 100 ns ramp's state gets the dips to 1.5 V and the 2 us ramp's the dips to 1.2 V. Each run prints whether ready cleared, the time from the supply's return through 1.71 V to ready again, and the largest departure of any line from its value at the start of the dip, read from 1 us after the return to the end. A quiet tank loads the lines with the units' capacitance at zero swing, which is a little different from a running tank's.

A running tank can't be stepped over microseconds at 50 steps a cycle within the bench's time, so the oxide is read on a shorter dip. The resolved run after each ramp goes on past its 240 ns of soft start into a dip to the same level for 100 ns, with the same 50 ns edges, and 150 ns after the return. The rows dip_pair_oxide, dip_tuning_oxide and dip_bank_oxide take the peaks of that part. The 1 us and 3 us dips are not resolved with the tank running, and the tank's frequency after the return is not measured.

## Present circuit

Before the bank driver's repair of case 38, one signoff sim of the power_up bench at each corner (schematic) gave the following.

| Corner | Ready cleared | Line departure, 1.5 V for 1 and 3 us | Line departure, 1.2 V for 1 and 3 us | Oxide in the 100 ns dips: pair, tuning devices, bank units |
|---|---|---|---|---|
| tt | never | 140, 170 mV | 225, 337 mV | 0.98, 1.21, 1.26 V |
| ss_hot | never | 83, 125 mV | 213, 307 mV | 1.05, 1.17, 1.13 V |
| ff_cold | never | 171, 187 mV | 83, 318 mV | 0.93, 1.25, 1.37 V |

Every departure is upward, on a line that holds a unit on, since the lines' capacitors to vdd lift them on the return and the line's restore only sinks. By the end of the run, 8 us after the return, every line is back within 10 mV. The oxide stays far below 1.95 V, because a line that stands high only takes stress off its units.

## Repaired bank driver

With the bank driver that holds an arrived line at the on level in both directions and clears ready below about 1.5 V, one signoff sim of the power_up bench at each corner (schematic) gave the following. Ready again is timed from the supply's return through 1.71 V, and is negative when ready sets before the supply has reached 1.71 V.

| Corner | Dip | Ready again | Line departure, 1 and 3 us | Oxide in the 100 ns dips: pair, tuning devices, bank units |
|---|---|---|---|---|
| tt | 1.5 V | -3, -1 ns | 1.7, 2.8 mV | 0.96, 1.18, 1.32 V |
| tt | 1.2 V | -20, -21 ns | 278, 321 mV | 0.96, 1.19, 1.24 V |
| ss_hot | 1.5 V | 18, 18 ns | 1.8, 2.2 mV | 1.03, 1.13, 1.12 V |
| ss_hot | 1.2 V | 7, 6 ns | 125, 302 mV | 1.03, 1.13, 1.10 V |
| ff_cold | 1.5 V | held | 41, 52 mV | 0.93, 1.23, 1.46 V |
| ff_cold | 1.2 V | -19, -21 ns | 285, 322 mV | 0.99, 1.25, 1.45 V |

Ready cleared in every dip except at 1.5 V at ff_cold, where it stayed set and the lines came back 41 and 52 mV off. Elsewhere at 1.5 V the lines now hold within 3 mV. At 1.2 V they don't. The on lines fall with their capacitors to vdd at the dip, recover only partly during it, and the return lifts them well above the level (b14 at tt, 3 us: 0.721 V before, 0.226 V at the fall, 0.581 V at the end of the dip, 1.165 V after the return, back at 0.721 V only about 4 us later). ready nevertheless sets again within the return's 50 ns edge, although the set path should wait for the on lines to come within about 0.25 V of the level. The tail then restarts with the bank 0.4 V off its level on its on lines, which is the displacement of case 38 that the loop can't follow for microseconds. This is not repaired yet.

## Final bank driver

After the detector's reference moved to a long diode of its own length, one more signoff sim of the power_up bench at each corner (schematic) cleared ready in every dip, also at 1.5 V at ff_cold, where the nominal trip is now 1.450 V against the 1.484 V before. The lines came back 2 to 3 mV off after the 1.5 V dips at tt and ss_hot and 46 mV off at ff_cold, and 0.13 to 0.32 V off after the 1.2 V dips at every corner, with ready set again within the return edge as before. The times to ready from the ramps were 6.41, 8.56 and 4.59 us at tt, ss_hot and ff_cold, and every oxide row held (README, power_up rows).
