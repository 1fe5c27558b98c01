# Oscillator: bank units over their oxide rating with lines at vss

The centre tap holds the tank at vdd, so each tank node peaks at vdd plus its single-ended swing. The architecture drove the lines of the switched-on bank units to vss, which puts that whole peak across the units' thin gate oxide. Over the band curves of the vco bench (schematic) the tank nodes peak at 2.31 V at tt, 2.21 V at ss_hot and 2.40 V at ff_cold, so a unit on a vss line would see up to 2.40 V against the 1.95 V rating of the kit's 1.8 V devices. The upper bands swing most, about 1.0 V differential peak against 0.7 V at the lowest band, and still hold units that are on.

The bank driver now stops its falling lines at a low level set by a diode-connected nfet_01v8 (W = 8 um, L = 0.5 um) carrying the 20 uA bank bias. The level is 0.70 V at tt, 0.67 V at ss_hot and 0.72 V at ff_cold. A unit's on capacitance at that level is within about 3% of its value at vss, so the bank kept its step. The bench prints the peak gate-to-channel voltage as gate_stress_v, taken over every band curve and the full-level run, for both the units that are on and those that are off.

| Peak gate voltage (V) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bank units, line at the low level | 1.61 | 1.54 | 1.68 |
| Tuning devices, vtune down to 0.5 V | 1.79 | 1.69 | 1.88 |
| Cross-coupled pair, gate to source or drain | 1.21 | 1.24 | 1.18 |

The tuning devices reach their peak only with vtune at the bottom of its window. Inside the tracking window (0.7 V and up) they stay about 0.2 V lower.
