# Monitor bench split in three decks

The monitor bench was one deck. Its 880 us threshold and preset run carried every section of the bench, about 860 devices that sat idle in it (the filter's impedance section, the input capacitance, the power section and the tank fixture), and the whole deck took 8.9 min at tt (build/work/pfd/mon_tt0, schematic), reported as 13 min a corner in the clean-clone CI run. Each deck now holds only what it judges.

| Bench | Deck | Contents | Figures | tt time |
|---|---|---|---|---|
| monitor | benches/monitor.sp | op and ac on the filter, preset, monitor and idle pump | filter R, C1, C2, monitor input capacitance, preset leakage, power | 0.2 min |
| monitor_preset | benches/monitor_preset.sp | the preset step and the slow threshold ramp | preset level, settling and release step, thresholds, hysteresis, window | 1.0 min |
| monitor_tank | benches/monitor_tank.sp | the filter section and the oscillating tank | tank load at 0.7, 0.95 and 1.2 V, room left on vtune | 1.6 min |

The three decks take 2.7 min at tt one after the other (build/work/pfd/mo_tt0, mp_tt0 and mt_tt0, schematic). The preset and threshold figures agree with the single deck within 0.1 mV and 0.01 us. C2 reads 0.7373 pF against 0.7372 pF before, because the tank fixture no longer sits on the supply of that deck.

The tank loads of the new deck (0.428, 0.315 and 0.261 pF at tt) are higher than those of the single-deck run (0.367, 0.258 and 0.222 pF). That run was made before the bank driver gained its vtune input, so the two do not compare the split.
