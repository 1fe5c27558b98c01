# Oscillator: bands far above 4.8 GHz without fixed capacitance

The first tank held only the cross-coupled pair, the tuning pair and the fifteen bank units. On a scratch run at tt (tank with its lines held by sources, band 7, vtune at 0.9 V) it oscillated at 5.55 GHz instead of about 4.9 GHz. With the 2 nH coil the tank needs about 1.1 pF a side at 4.8 GHz. The pair, the loads, the coil's winding capacitance and the estimated wiring give only about 0.13 pF, and a minimum-length LVT unit swings only about 2:1 between its on and off states, so the bank's off capacitance could not fill the gap.

We added one thick-oxide nfet_g5v0d10v5 per side (L = 1 um, W = 55 um, about 0.17 pF) with source and drain on vss. It stays inverted over the whole swing and its capacitance moves by under 4% between corners. A thin-oxide device in the same place would see the tank's peak of about 2.3 V across its oxide. The fixed capacitance, this device included, is now about 0.32 pF a side, under the 0.35 pF the architecture allows, and the bands run from 4.44 to 5.60 GHz at tt. When the drawn tank adds wiring capacitance, this device is the one to shrink.
