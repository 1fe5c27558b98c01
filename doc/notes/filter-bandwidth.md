# Filter: resistor set from the measured detector gain

The first filter (12.7 kOhm, 37 pF, 0.9 pF) was sized for a detector that delivers Icp of charge per unit of phase. The redesigned detector and pump deliver 89 to 134 µA near lock against a DC pump current of 101 to 144 µA (gain_20_ua, schematic, pfd_pump runs at tt, ss_hot and ff_cold), so the product of detector gain and filter resistor is about 1.3 V rather than the 1.52 V of Icp times R. With four segments our loop-gain calculation put the bandwidth at 1.7 to 1.8 MHz at the geometric mean of the tracking window's least and greatest oscillator gain at tt.

The resistor is now five res_high_po segments of the same geometry (15.9 kOhm at tt), which brings that figure to 2.1 to 2.2 MHz. C1 stays at 21 plates, and C2 shrank for the reason given in the note on capacitance on vtune. The pump's reference resistor in the bias block must follow the filter to five segments, so that Icp times R still tracks over the corners.

## Loop gain over the corners

The figures below come from `bandwidth_and_margin` of the loop model on block-bench figures (schematic). The oscillator gains are the least, the lock-point and the greatest gain in 0.7 to 1.2 V for every band that holds 4.80 GHz there (vco bench, build/model/vco). The detector gains are gain_20_ua from the pfd_pump bench, the vtune load is the oscillator bench's worst tank load plus the pump's output capacitance, and the filter values are those of the monitor bench for four segments, scaled to five. The sampling delay of half a reference period and 0.7 ns of divider delay are included.

| Corner | Bandwidth | Phase margin | C1/(C2 + loads) |
|---|---|---|---|
| tt | 1.82 to 2.50 MHz | 64.9 to 67.7° | 32.9 |
| ss_hot | 1.72 to 2.24 MHz | 63.9 to 67.0° | 33.5 |
| ff_cold | 1.74 to 2.74 MHz | 65.3 to 67.2° | 31.2 |

With the resistor built from two of its five segments (the fault filter_half_resistor), the same calculation gives 0.82 to 1.34 MHz and a margin down to 43° at ff_cold, so both rows fail.
