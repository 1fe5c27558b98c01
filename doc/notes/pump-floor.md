# The pump could pull vtune to ground

With dn held on, the first pump pulled vtune down until its own stack ran out of headroom, close to 0 V. The tuning devices have their gates or channels on vtune and the tank near vdd, so at ff_cold a tuning device would see vdd plus the swing less vtune, about 2.3 V on 1.8 V oxide.

The pump now has a floor. An amplifier with a PMOS input pair compares out with a reference near 0.45 V and drives the gate of an NMOS source follower (XMFC, lvt) from vdd. Below the reference the follower sources what the down side sinks, and above it the amplifier pulls the follower's gate to ground, so the follower is off by several hundred millivolts inside the tuning window. The reference is a copy of the pump current (XMFR on vpm) through four res_high_po segments of the filter resistor's width, so it holds over corners in the same way that Icp times R does. The amplifier has gate inputs, so it draws nothing from out. Until the pump's bias is ready, readyb holds the follower's gate at ground.

Our first try was a single NMOS with its gate on out against a small current source. Its trip followed the threshold voltage and spread from 0.36 to 0.60 V over ss_hot and ff_cold for one size, which either lost the floor or left the clamp on inside the 0.5 to 1.3 V window.

## The floor oscillated

The second version drove a PMOS clamp from vdd through two inverters after the comparator, so the clamp was either fully off or fully on. In the oscillator bench's pump run (the pump with dn held on, the loop filter and the oscillating tank on vtune) the floor never settled. The clamp charged the 0.9 pF on vtune within a few nanoseconds, the comparator and inverters turned it off a little late, and the down current then pulled vtune through the filter resistor far below the trip before the clamp came back. Vtune cycled with a period of about 20 ns between 0.17 and 0.64 V at tt and down to 0.13 V at ff_cold, so the tuning gate stress reached 2.02 V at tt and 2.15 V at ff_cold against the 1.95 V rating.

The follower makes the floor a linear loop. Its output impedance is low, so the pole at vtune sits far above the amplifier's, and a 0.1 pF MIM capacitor on the follower's gate (XCF) sets the amplifier's output as the dominant pole. Without that capacitor a 0.5 pC kick on vtune at the floor rang at about 50 MHz in a scratch run (the pump with the filter and 0.4 pF on vtune), because the mirror and tail nodes add delay near the follower's pole. With it the same kick recovered without ringing at tt, ss_hot and ff_cold.

One case is still slow. When dn is switched on and held while vtune is well above the floor, vtune falls by Icp times R within a few nanoseconds and the follower's gate must first slew up from ground. In the same scratch run vtune then dipped to about 0.11 V for 60 to 110 ns before the floor took over. In the locked loop dn pulses last a fraction of a reference period, so we accept this transient.

## Figures

| Run | Corner | Floor (V) | Lowest vtune (V) | Tuning gate stress (V) |
|---|---|---|---|---|
| vco bench, pump run | tt | 0.435 | 0.433 | 1.755 |
| vco bench, pump run | ff_cold | 0.438 | 0.436 | 1.846 |

The oscillator bench figures come from the schematic (build/pump2/vco_tt and build/pump2/vco_ff_cold), where the floor is the mean of vtune after the amplitude loop has settled. The pump bench reads the floor from a DC sweep of out from 0.3 to 0.6 V with dn held on, as the voltage where the follower's current meets the down current. Our own row holds pump.floor_v at 0.4 V or more. The pump bench (schematic, build/pump2/pump_final) gave 0.435 V at tt, 0.436 V at ss_hot and 0.438 V at ff_cold, and no lower than 0.420 V in ten mismatch samples at each corner.

The follower's source adds about 8 fF to out. In the detector and pump bench at tt without mismatch (build/pump2/pfd_pump_tt) the pump's load on vtune rose from 88 fF with the PMOS clamp (build/pump/final_tt) to 96 fF, the static phase error from 5.7 to 6.0 ps, the gain error from 9.1 to 10.3% and the reference spur from -47.7 to -45.7 dBc.
