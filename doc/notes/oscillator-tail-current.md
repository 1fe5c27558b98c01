# Oscillator: swing set by the bias current

With the planned 3 mA tail, a scratch run at tt (band 7, vtune at 0.9 V) swung 0.79 V a side and the tank nodes peaked at 2.51 V, so the bank units and the tuning pair saw well over their 1.95 V rating. The kit models give the MOS capacitors almost no series loss, so the coil alone sets the tank's loss and the tank impedance is higher than the architecture assumed. We lowered the tail to 2.2 mA, a mirror of 22 times ib_tail, which held the swing near 0.44 V a side with an ideal 100 uA reference.

That mirror still carried the bias block's spread into the swing. ib_tail is a quarter PTAT and three quarters Vgs/R through res_high_po, so it runs from 85 uA at ss_hot to about 121 uA at ff_cold. The design review of the first loop (Rumelo design review, Review of the first loop, case 15) put the ff_cold tail at 2.67 mA and the tuning devices at about 1.95 V there. The coil now also carries the temperature coefficient of its metal, so its Q runs from about 13 at -40 C to 7.5 at 125 C and the swing of a fixed tail would spread further.

## Amplitude loop

The tail is now set by an amplitude loop inside vco_tail, which takes the tank nodes and vdd as extra ports. Two nfet_01v8 followers with their gates on outp and outn charge a 0.13 pF hold capacitor to the peak of the swing less one Vgs. The detector's 20 uA sink current flows through four segments of res_high_po of the bias resistor's own geometry (w = 1.41 um, l = 12.56 um), and the node below them is compared with a replica of the followers with their gates at vdd. The product of that current and that resistor holds within a few percent over the corners, so the swing no longer follows 1/R. A degenerated nfet pair with a PMOS mirror drives the tail gate, and a pfet clamp about |Vtp| above the reference diode bounds the gate while the tank has no swing. The tail source is an nfet_01v8 of L = 1 um and W = 80 um, and the cross-coupled pair is 40 um wide.

The loop settles in about 25 ns after the operating point, so every band-curve run of the vco bench holds its first point for 30 ns before it measures. The differential peak stays within 0.79 to 0.84 V over every band and tuning voltage at tt and ss_hot (vco bench, schematic), against 0.7 to 1.0 V over the bands with the mirror. The loop sets the tail to 1.84 mA at tt and 2.41 mA at ss_hot at the band nearest the preset.

## Start-up

The start-up margin is now read from the impedance across the tank at the operating point of the lowest band at 0.5 V, where the swing is zero and the clamp sets the tail current. At the frequency where that impedance is real, the admittance is the tank's loss less gm/2 of one pair device, so the margin is gm over twice that loss. With a 64 um tail and a 30 um pair the margin was 2.63 at tt and 1.83 at ss_hot (vco bench, schematic), where the clamp let only 3.5 mA flow against 2.4 mA in steady state. With the 80 um tail and the 40 um pair it is 3.21 at tt, 2.28 at ss_hot and 3.77 at ff_cold, from 7.5, 4.3 and 11.0 mA at the start.

The clamp alone did not stop an overshoot when the tank started. In a scratch run at ff_cold (band 0, vtune at 0.5 V, from the operating point) the tank nodes peaked at 3.15 V for about 5 ns before the loop pulled the tail down. The tail now stays off until the bank driver's ready and then starts softly, which the power-up bench judges from a supply ramp (see the note on the oscillator's power-up). A bench that starts from an operating point still starts at the clamp's full current, because the soft start's capacitor is charged there.
