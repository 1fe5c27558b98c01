# Enabling the pump pulled vtune to the floor

In the first build, raising en let the down side conduct long before the up side could. The up mirror's gate (vpm) carries about 11 pF of gate area and is charged from the 60 µA copy branch, so it takes 100 ns or more to fall from vdd after en rises, while the down mirror is already sinking. In the settling run at ss_hot vtune fell from 0.90 to 0.10 V within 0.2 µs of the start, although the detector was asking for up.

The pump now keeps both output cascodes off until its own bias is up. A copy of the up source (XMRP on vpm) races a copy of the down source of about half its current (XMRN on vnm), and two inverters turn the result into ready. Until ready is asserted, transmission gates hold the output cascode gates away from their bias and pull them to the rail, so the switches can only steer into the dump. The same signal keeps the floor clamp off. Small MIM capacitors on the two switched cascode gates hold them against the switch edges, since the transmission gates add a few kΩ.

We checked this with an ngspice run outside the benches (a scratch deck, not kept in the project): detector, pump, loop filter with 0.4 pF of load, and bias, the filter preset to 0.9 V, the feedback edge 1 ns late in every cycle and en rising 100 ns after the operating point. The run was made at ss_hot and ff_cold on the schematic, and not at tt.

| Corner | ready after en | dip of vtune | vtune at 600 ns |
|---|---|---|---|
| ss_hot | 242 ns | 7 mV | 1.20 V |
| ff_cold | 191 ns | 5 mV | 1.31 V |
