# Oscillator: unequal and slow slew of the bank lines

The first bank driver mirrored the bias into each line with a PMOS source of L = 4 um and an NMOS sink of L = 8 um, both sized by W/L for the same 0.26 uA. At tt the line rose in 4.7 us and fell in 8.3 us (full swing at the 10 to 90% rate). The long devices do not follow the W/L ratio of their short references.

We set the pull-up source to L = 8 um and the sink to L = 10 um, which gave 9.5 and 10.1 us at tt. The slow and cold crossing (ss, 1.71 V, -40 C) then fell in 21 us. There the pull-down switch had barely 0.1 V of overdrive above the 0.75 V low level, and the stacked reference diode left the PMOS that feeds it close to the triode region. The pull-down switches, the sinks and the reference diode are now LVT devices, the diode four times wider and the sinks at L = 2.5 um to keep the ratio. A one-unit step now takes 9.5 us up and 10.9 us down at tt, 13.4 and 14.6 us at ss_hot, 7.5 and 8.1 us at ff_cold, and 8.5 and 13.7 us in the slow and cold crossing.
