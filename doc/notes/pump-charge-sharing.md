# Static phase error moved with the tuning voltage and between samples

In the first pump each source fed one cascode, and the steering switches sat below the cascode, between its drain and either the output or the dump node. The dump node was held near mid-supply by a resistor divider, so the cascode drain jumped by the difference between the tuning voltage and the dump voltage at every switch event and shared its charge with the output. The zero-charge search found a static phase error of 37 ps at 0.7 V, 8 ps at 0.95 V and 75 ps at 1.2 V (tt, no mismatch). We moved the switches between the source and the cascodes, with one cascode in the output path and one in the dump path, so the source drain stays put whichever path carries the current.

That build nulled its remaining offset by skewing the detector's switch drivers, and the worst of ten samples was 35.3 ps at ss_hot. Once the skew was gone and the reset had its delay, three further causes showed up, each in the detector and pump bench:

- The output cascode's source sits at a lower level while its switch is off, and the switches steer the current towards whichever cascode source is lower. With the dump at mid-supply, the off level followed vtune through the off cascode's drain voltage, and the null moved by 38 ps over 0.7 to 1.2 V (tt, no mismatch). Two source followers now hold the dump close to out, which brought this to about 10 ps.
- A threshold step between the output and dump cascodes moves the same steering point. With NMOS cascodes of 20/0.25 µm one sample of ten gave 27 ps at ss_hot by itself. Both cascode pairs are now twice as wide, which brought that sample to 7 ps.
- The keepers (see the note on the floating cascodes) put their current into vtune all the time, so their mismatch counts over the whole reference period. At L = 2.5 µm they spread the null by about 9 ps rms, and they are now 8 to 10 µm long.

The null is centred over the corners by the up keeper, which gives about 0.1 µA more than the down keeper. That current follows Icp, so its share of the period is the same at every corner.

The detector and pump bench finds the zero-charge lag at the lock point from the charge against lag over ±20 ps and one more run at the estimated zero, and at 0.7 and 1.2 V from the charge at zero lag and the same slope. The static phase error is the largest magnitude of the three, measured between the clock edges at the detector's inputs.

These are the bench's figures on the schematic. The nominal ones come from the detector and pump bench through signoff. The ten seeds (1 to 10) were run one at a time with the same bench and the kit's mismatch switched on, outside signoff, with the oscillator as it stood at the time.

| Corner | Zero at the lock point, nominal | Worst of 0.7 V, lock point and 1.2 V, nominal | Worst over ten seeds |
|---|---|---|---|
| tt | -3.7 ps | 5.7 ps | 20.6 ps |
| ss_hot | -0.7 ps | 5.5 ps | 24.6 ps |
| ff_cold | -4.2 ps | 7.4 ps | 15.5 ps |

The worst sample at ss_hot leaves only 0.4 ps to the specification's 25 ps, so the next change to the pump or the detector must be checked against it.

