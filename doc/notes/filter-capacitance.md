# Filter: capacitance on vtune

The phase margin holds only while C1 stays at least 30 times the whole capacitance on vtune, which counts the ripple capacitor C2, the oscillating tank, the pump output, the preset switch, the monitor inputs and the wiring. The monitor bench reads C2 from the impedance on vtune with the preset switch off and the monitor attached, so its figure already includes about 70 fF of wiring, switch junctions, resistor parasitics and comparator gates on top of the MIM plate.

The first build drew the plate at 0.9 pF and counted 0.2 pF for the tuning pair. The oscillator bench now measures the load of the oscillating tank on vtune at 0.38 pF at tt and 0.41 pF at ss_hot (worst over the band curve, schematic, build/model/vco), and the detector and pump bench puts the pump output at 84 to 92 fF. With those loads the old plate gave a ratio of about 26, so the plate is now 17 µm square (0.58 pF nominal). That keeps the ratio at 31 or more at every corner, the lowest at ff_cold where the MIM corner shrinks C1 to about 33 pF.

The smaller plate lets more of the pump's ripple through to vtune. The reference spur from the detector and pump bench with this filter is given in the note on the filter's bandwidth.

The MIM plates have their met3 bottom plate on vss, so the bottom plate's capacitance to the substrate, which the kit's model leaves out, lands between vss and the substrate and does not load the filter nodes.
