# Filter: capacitance on vtune

The phase margin holds only while C1 stays at least 30 times the whole capacitance on vtune, which counts the ripple capacitor C2, the tuning pair, the pump output, the preset switch, the monitor inputs and the wiring. The monitor bench reads C2 from the impedance on vtune with the preset switch off and the monitor attached, so its figure already includes about 70 fF of wiring, switch junctions, resistor parasitics and comparator gates on top of the MIM plate. We therefore drew the plate at 0.9 pF instead of 1.0 pF. The bench prints as filter_vtune_headroom_pf how much the pump and the tuning pair may still add with the ratio at 30, and reads 0.27 pF at tt, 0.31 pF at ss_hot and 0.22 pF at ff_cold (schematic, build/signoff/tune.sim.monitor).

The architecture counts 0.2 pF for the tuning pair. An AC run of the tank's two tuning devices alone, with their gates held at vdd and no swing, gives 0.19 pF at vtune = 1.3 V and 0.54 pF at 0.5 V (schematic, tt, outside signoff). The oscillation lowers the average, so the figure that counts is the one that the oscillator bench measures. If it comes out above about 0.2 pF at ff_cold, C2 has to shrink further (0.7 pF leaves about 0.4 pF) at the cost of some reference ripple.

The MIM plates have their met3 bottom plate on vss, so the bottom plate's capacitance to the substrate, which the kit's model leaves out, lands between vss and the substrate and does not load the filter nodes.
