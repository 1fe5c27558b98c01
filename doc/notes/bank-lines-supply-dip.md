# Bank driver: lines displaced by a supply step, and ready never cleared

Each bank line has 1.8 pF to vdd, and a line that switches a unit on was pulled to its on level only through its slew sink of about 0.2 uA, which sinks and does not source. A supply step therefore moved every on line by the full step through its capacitor, and the line came back at 0.2 uA. The design review found a step to 1.71 V for 1 us leaving the lines 68 mV high for about 2 us, and a dip to 1.2 V for 3 us leaving b8 at 0.93 V 2 us after the return (about 118 MHz on the running tank, more than vtune can pull). The on level itself was a diode fed by 20 uA, so it could sink hard but source only those 20 uA. ready, the latch that enables the tail, was cleared only at power-up, so the tail kept running through the dip.

## Fix

We hold an arrived line in both directions and let the on level source as hard as it sinks.

- Each line gets one long nfet (L = 1.5 um) that bypasses its sink while lines_ok is high, that is, once every line that is commanded on has come within about 0.25 V of the on level where the lines' sense works (Rumelo, Design notes), and from the start with typical transistors at -40 C and slow ones at 27 C and below. The line is then tied to the on level through its pull-down switch and the bypass, with a time constant of about 0.1 us. Where the sense works, lines_ok is low while any line still moves, and every line slews at the sink's rate as before. lines_ok rises while the moving line still stands about 0.4 V above the level at tt, because the 2 uA pull-up beats a sense device whose gate is less than about 0.9 V above sense_low, so the hold takes that line over its last 0.4 V in about 0.6 us (a step from code 8 to 7 in the supply bench's circuit, tt). A later arrival signal for the holds would keep the whole fall at the sink's rate and is not done yet.
- The on level is a follower from vdd on bias_low over the old diode at 20 uA, and bias_low comes from a 5 uA replica of the level stack. The level's voltage and the sinks' current are as before.
- A supply-loss detector in the bank driver compares the bias current through five segments of the bias resistor's geometry, hung from vdd, with the divider tap at 0.8 vdd. When it reads low it opens the latch's foot and pulls ready_b up, so ready clears and can't set again until the supply is back. The tail then stops and restarts through its soft start. A hysteresis current of about 0.4 uA adds 45 to 95 mV at the nominal corners.

Two hazards came up on the way. The comparator's nfet pair leaves its low output near its common source (about 0.75 V), so the stage after it must be a pfet, or an nfet there stays on at ss_hot. Below about 1.3 V the bias's own Vgs/R branch and bias_p's mirror lose headroom, the reference falls faster than the tap, and the comparator reads good again near 1.1 V. supply_good is therefore pulled up only by a copy of bias_p's current against a constant half of it from ibias, so it falls as soon as bias_p's current drops. A long pull-up on bias_down keeps supply_good low when the bias is not up at all.

## Detector mismatch

The detector first copied the driver's ibias diode (4 um by 1 um) with a sink of the same length, and over 10 seeds its trip spread from 1.255 to 1.739 V. Two ss_hot seeds released above 1.71 V, so ready never set there. Runs with mismatch on one group of devices at a time gave these rms moves of the trip. They are the bench's sweep alone in ngspice on the schematic, at tt with seeds 1 to 10 and the other devices without mismatch, on 2026-12-24.

| Devices with mismatch | Trip move, rms |
|---|---|
| ibias diode, reference and hysteresis sinks | 131 mV |
| bias block | 43 mV |
| tap segments (xhigh_po, w = 0.35) | 38 mV |
| comparator pair and its lvt mirror | 27 mV |
| reference segments | 6 mV |

The moves are large because ibias falls with the supply below about 1.6 V (the bias's Vgs/R branch loses headroom), by about 0.4 of itself per volt at tt near 1.5 V and more at ff_cold. The drop across the reference segments then follows the supply at about 0.12 V/V against the tap's 0.2 V/V, so an error of 1% in the reference current moves the trip by about 36 mV at tt, and more at a lower trip.

We gave the driver one diode of 12.9 um by 5 um, which the reference sink (12.45 um by 5 um) copies at the same length, and the short sinks of the driver copy it at L = 1. Its gate stands within 3 mV of the old diode's at 1.5 V at every corner, so those sinks keep their currents. A long diode beside the old short one would have passed the short diode's mismatch to the detector through their common gate, by about 30 mV rms at tt. The hysteresis sink is 1 um by 14 um, the pair and its mirror are 8 um by 4 um, and the tap's segments are 1 um wide and 100 um long (about the old resistance). The driver has one device less than before.

## Figures

Supply bench (benches/supply.sp), schematic, signoff sim at each corner with 10 seeds on 2026-12-24:

| Figure | tt | ss_hot | ff_cold | Specification |
|---|---|---|---|---|
| Line departure, 1.89 to 1.71 V for 1 us and back, worst of 10 seeds | 5.6 mV | 6.6 mV | 6.3 mV | at most 10 mV |
| Detector trip on a falling supply, nominal | 1.525 V | 1.576 V | 1.450 V | 1.40 to 1.65 V |
| Trip over 10 seeds | 1.479 to 1.607 V | 1.552 to 1.635 V | 1.383 to 1.596 V | 1.40 to 1.65 V |
| Release over 10 seeds | 1.550 to 1.658 V | 1.597 to 1.6795 V | 1.441 to 1.651 V | at most 1.68 V |
| Hysteresis over 10 seeds | 41 to 71 mV | 43 to 45 mV | 20 to 175 mV | at least 20 mV |
| Time from 1.71 V to ready, worse of two ramps, nominal | 6.4 us | 8.6 us | 4.6 us | at most 50 us |

Every seed now releases below 1.68 V, so ready sets at 1.71 V at every corner. Two ff_cold seeds still trip below 1.40 V (1.383 V at sample 3), and the trip stays in `signoff/pending`. What is left is mostly the bias block's own mismatch and the nominal trips' spread over the corners (1.450 to 1.576 V). A larger reference current lifts ff_cold but pushes ss_hot's release past 1.68 V, where its worst seed already sits at 1.6795 V. Meeting both ends needs a bias current that holds its value down to about 1.4 V, which is a change to the bias block. The other benches that hold the bank driver (vco, monitor_tank, pfd_pump, model and loop) have not been rerun on the long diode.

The vco bench at tt on the held lines, before the long diode (signoff sim, schematic, against the last CI run) moved as follows: the on level rose from 0.702 to 0.721 V, because the follower's drain sits at vdd, and the band curves moved by up to 0.15% (lowest 4483.4 to 4490.0 MHz). A line going on now falls in 6.1 us (10 to 90%) instead of 10.7 us, because the hold takes it over its last 0.4 V once lines_ok rises. The rise stays at 9.2 us, and the slower of the two, the row's figure, is 9.2 us against 10.7 us. Pushing at 10 MHz went from 27 to 33 MHz/V (ratio 0.092 to 0.112) and at DC from -537 to -560 MHz/V, since the held lines no longer follow the supply. The load on vtune read 174 and 160 fF at 0.95 and 1.3 V against 375 and 230 fF, which is the step-dependent reading already listed in `signoff/pending` as vco_load_step. Every other figure moved by less than 2%. The monitor_tank bench at tt gave 0.137 pF of room on vtune against 0.130 pF.

One band-curve deck of the vco bench (band 2, 80 ns at 7 ps) took 54.2 CPU seconds before and 55.5 after, about 2%, which is within what repeated runs scatter.
