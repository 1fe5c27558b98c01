# Loop: device bypass and the oscillator's load on vtune

With `.option bypass=1` in the loop bench's decks, the curve runs showed the oscillating tank drawing 7.5 to 10.8 uA from a forced vtune at tt, and the ten-cycle runs agreed with that, since vtune sagged by about the drop of such a current across the filter resistor. At ff_cold the same option left an operating point, reached only by gmin stepping, in which a forced vtune of 0.5 V fed 1.4 mA into the tank, and the oscillator then ran with a 3 V swing a side. Both come from ngspice skipping device evaluations whose terminal voltages moved little. Without bypass the tank draws 1.4 pA at that operating point and 0.05 to 0.3 uA while it oscillates at tt.

Bypass is no longer set. The behavioural oscillator carries the mean current that the oscillating tank draws from vtune as a load (ileak0 + ileak1 d), so that the settling run sees the same charge loss as the transistors.

Since the tail got its amplitude loop, the swing takes about 15 ns to come to rest, and while it settles the tuning pair's charge moves with it. The short points of a band curve then read 0.3 to 0.6 uA drawn from vtune, where a hold of the same tank at its lock point, measured after the swing has settled, reads 17 nA at tt and 47 nA at ss_hot (loop bench, schematic). The bench now takes the current from that hold at the lock point and sets its slope to zero. In the same run it moves vtune 40 mV up and down again over 4 ns each, and the difference of the mean currents on the two ramps gives the capacitance that the oscillating tank puts on vtune, with the leakage cancelled.
