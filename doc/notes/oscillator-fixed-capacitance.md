# Oscillator: bands far above 4.8 GHz without fixed capacitance

The first tank held only the cross-coupled pair, the tuning pair and the fifteen bank units. On a scratch run at tt (tank with its lines held by sources, band 7, vtune at 0.9 V) it oscillated at 5.55 GHz instead of about 4.9 GHz. With the 2 nH coil the tank needs about 1.1 pF a side at 4.8 GHz. The pair, the loads, the coil's winding capacitance and the estimated wiring give only about 0.13 pF, and a minimum-length LVT unit swings only about 2:1 between its on and off states, so the bank's off capacitance could not fill the gap.

We first added one thick-oxide nfet_g5v0d10v5 per side (L = 1 um, W = 55 um, about 0.17 pF) with source and drain on vss. That device brought its own problems. With NQS the channel of a 1 um device gives it a Q of about 23 at 4.8 GHz, the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise in .noise, and it brings thick-oxide layers into the drawn tank. A thin-oxide device with source and drain on vss would see the tank's peak of about 2.3 V across its oxide, and the tank has no port at the bank's on level to hold always-on units there.

## Larger coil instead

The fixed devices are gone. Each half of the coil is now 1.16 nH instead of 1 nH (2.32 nH differential), which needs about 0.18 pF a side less capacitance at 4.8 GHz. With Q held at 10 the coil's parallel resistance rises with its inductance, so the tank runs from less tail current for the same swing. The pair is 40 um wide and the tuning pairs were made a quarter smaller to bring the gain down, so the bands run from about 4.5 to 6.0 GHz at every corner (vco bench, schematic). At tt 4.80 GHz lies in band 3 near 1.0 V, which leaves twelve bands above it for the capacitance that the drawn tank will add.
