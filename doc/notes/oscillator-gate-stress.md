# Oscillator: bank units over their oxide rating with lines at vss

The centre tap holds the tank at vdd, so each tank node peaks at vdd plus its single-ended swing. The architecture drove the lines of the switched-on bank units to vss, which puts that whole peak across the units' thin gate oxide. Over the band curves of the vco bench (schematic) the tank nodes peak at 2.31 V at tt, 2.21 V at ss_hot and 2.40 V at ff_cold, so a unit on a vss line would see up to 2.40 V against the 1.95 V rating of the kit's 1.8 V devices. The upper bands swing most, about 1.0 V differential peak against 0.7 V at the lowest band, and still hold units that are on.

The bank driver now stops its falling lines at a low level set by a diode-connected nfet_01v8 (W = 8 um, L = 0.5 um) carrying the 20 uA bank bias. The level is 0.70 V at tt, 0.67 V at ss_hot and 0.72 V at ff_cold. A unit's on capacitance at that level is within about 3% of its value at vss, so the bank kept its step. The bench prints the peak gate-to-channel voltage as gate_stress_v, taken over every band curve and the full-level run, for both the units that are on and those that are off.

With the amplitude loop in the tail and the bias block in the bench, the peaks are as follows (vco bench, schematic, one run at each corner). The first three rows are the worst over every band curve, with vtune from 0.5 to 1.3 V from the bench's source.

| Peak gate voltage (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bank units, line at the low level | 1.49 | 1.44 | 1.55 |
| Tuning devices, vtune down to 0.5 V | 1.69 | 1.60 | 1.78 |
| Cross-coupled pair, gate to source or drain | 0.99 | 1.07 | 0.93 |
| Tuning devices, vtune held down by the pump | 2.02 | 1.90 | 2.15 |

## vtune at the pump's floor

The stress rows also run with the charge pump on vtune (fed from the bias block, en high and dn held on) and the loop filter in place, at the band nearest the preset. The operating point puts vtune at the pump's floor, and the run lasts 120 ns, of which everything after the first 30 ns counts. vtune does not settle there. It cycles with a period of about 20 ns between 0.17 and 0.64 V at tt (mean 0.43 V) between 0.19 and 0.67 V at ss_hot, and down to 0.13 V at ff_cold, so the tuning devices see 2.02, 1.90 and 2.15 V at the bottom of each cycle. A vtune held at the mean would leave them at about 1.8 V. The tuning_gate_stress row fails at tt and ff_cold until the pump's floor holds vtune steady. We have not lowered the swing for it, because the fault lies in the floor's loop and not in the tank.
