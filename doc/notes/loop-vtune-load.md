# Loop: device bypass and the oscillator's load on vtune

With `.option bypass=1` in the loop bench's decks, the curve runs showed the oscillating tank drawing 7.5 to 10.8 uA from a forced vtune at tt, and the ten-cycle runs agreed with that, since vtune sagged by about the drop of such a current across the filter resistor. At ff_cold the same option left an operating point, reached only by gmin stepping, in which a forced vtune of 0.5 V fed 1.4 mA into the tank, and the oscillator then ran with a 3 V swing a side. Both come from ngspice skipping device evaluations whose terminal voltages moved little. Without bypass the tank draws 1.4 pA at that operating point and 0.05 to 0.3 uA while it oscillates at tt.

Bypass is no longer set. The bench still measures the mean current that the oscillating tank draws from vtune over whole periods at each point of the band curve, and the behavioural oscillator carries it as a fitted load (ileak0 + ileak1 d), so that the settling run sees the same charge loss as the transistors.
