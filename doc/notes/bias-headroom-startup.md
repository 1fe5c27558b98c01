# Bias reference lost headroom and started wrongly at -40 °C

With pfet_01v8 mirrors the Vgs/R reference came up in a triode state at -40 °C. The PMOS diode needs about 1.28 V of source-gate voltage there, and the NMOS follower and the reference device's Vgs (0.51 V) did not fit under it in 1.8 V, so the follower sat with almost no drain-source voltage and the current was wrong. At the same temperature the PTAT start-up stayed on, because its sense device (W = 2 µm) could not pull the start-up node down against the pull-up at a gate voltage of 0.6 V, and it kept injecting current into the multiplier.

We moved every PMOS mirror in the bias to pfet_01v8_lvt, which lowers the diode voltage by about 0.5 V at -40 °C and leaves the follower in saturation at all corners and both temperature ends. The start-up sense devices went to W = 10 µm and their pull-ups to L = 20 µm, so the start-up node sits within a few millivolts of vss once the references run. The bias bench ramps the supply from zero, so every run also checks that both references start.
