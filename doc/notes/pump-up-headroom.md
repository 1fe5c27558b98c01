# Up cascode ran out of headroom at 1.71 V

The up stack has vdd less the tuning voltage to share between the source (XMPS), the steering switch and the output cascode (XMPCO). At 1.3 V on out and 1.71 V that is 0.41 V, and the source and cascode need about 0.15 and 0.12 V of Vdsat each when the transistors are hot. The cascode gate voltage vcp decides how the rest is split.

The first bias took vcp as an I·R offset of about 0.135 V below the up mirror's gate (vpm), so the source got Vsg of the L = 2 µm mirror, plus I·R, less Vsg of the L = 0.25 µm cascode. The I·R itself held within 0.130 to 0.141 V over every corner and crossing, because the bias holds Icp·R and the 60 µA copy follows it. What moved was the difference between the long and the short device. It was 0.17 V at ff, 125 °C against 0.13 to 0.15 V elsewhere, so at the fast and hot crossing the source kept 109 mV of margin while the cascode went to -25 mV. At ss with low R the pump current rises to 138 µA, and the source, switch and cascode all need more, so the cascode was left with 1 mV. Every corner gave the source about 100 mV, far more than it needs, and the cascode only what remained.

## Fix

The cascode gate is now set from a diode of the cascodes' own kind, so the source's share is the cascodes' Vsg plus a fixed step, less the switch drop:

```
 vdd ───────┬──────────────┐
            │ XMPB         │ XMPD ... XMPS (mirror, L = 2 um)
 vb  ──┬────┘ 27/0.25      │
       │   (diode)         │ XMPRD / XMPSWO (switch)
      XRS 0.34 V           │
       │                   │ XMPCD / XMPCO (cascodes, 0.25 um, 0.75 uA/um)
 vcp ──┴──────── gates ────┘
       │
      XMNBS 20 uA from vnm
       │
 vss ──┘
```

XMPB runs at the cascodes' 0.75 µA/µm and length, so its Vsg follows theirs with temperature and process, less their body effect of about 60 mV. The 20 µA through XRS (res_high_po, 0.35 × 15.5 µm) gives about 0.34 V, and it holds over corners for the same reason the old offset did. The length of XRS was chosen to split the headroom evenly at ss with low R, the tightest case. The diode branch of the up mirror now goes straight from its NMOS cascode to vpm, and the old XRP is gone.

Nothing here can start at zero. The 20 µA comes from vnm, which the bias block drives, and the diode has no feedback of its own. With en low, vnm is at ground and vcp rises towards vdd less a threshold, while ready keeps the output cascode off as before.

## Attempts

Everything below was read from the pump bench on the schematic without mismatch, unless it says samples. The scratch sweeps ran the same deck outside signoff.

| Try | Change | Fast, hot, 1.71 V (source / cascode) | ss, low R and C (source / cascode) | Note |
|---|---|---|---|---|
| Before | I·R of 0.135 V from vpm | 109.4 / -25.3 mV | 66.3 / 1.0 mV | runs build/helper_pump/before_* |
| Scratch | diode 0.42 µm / 0.25 µm at 10 µA, no resistor | 91.0 / -3.3 mV | 103.2 / -46.5 mV | strong inversion, Vsg grows with Icp faster than the stack needs |
| Scratch | diode 0.6 µm / 0.25 µm at 10 µA | 46.6 / 46.3 mV | 58.5 / 10.0 mV | close, but the slope with temperature depends on the exact density |
| Scratch | diode 1.4 µm / 0.25 µm at 20 µA | 46.7 / 46.2 mV | 52.2 / 17.2 mV | source down to 17 mV slow and cold |
| Scratch | diode at 0.75 µA/µm and XRS 14.7 µm | 45.8 / 47.1 mV | 24.1 / 48.7 mV | the step is nearly constant over corners |
| 1 | diode at 0.75 µA/µm and XRS 15.5 µm | 57.7 / 34.2 mV | 35.5 / 36.1 mV | kept, runs build/helper_pump/a1_* |

## Figures

| Corner | Up source | Up cascode | Down source | Down cascode | Mismatch | Up current | Floor |
|---|---|---|---|---|---|---|---|
| tt | 85.3 mV (102.4) | 150.8 mV (132.4) | 133.7 mV | 135.9 mV | 0.34 % (0.28) | 119.9 µA | 0.436 V |
| ss_hot | 64.0 mV (94.9) | 53.5 mV (19.6) | 104.4 mV | 110.7 mV | 0.54 % (0.44) | 101.3 µA | 0.439 V |
| ff_cold | 106.4 mV (113.1) | 240.2 mV (233.1) | 158.8 mV | 149.2 mV | 0.27 % (0.22) | 143.5 µA | 0.439 V |
| ff, 125 °C, 1.71 V | 57.7 mV (109.4) | 34.2 mV (-25.3) | 107.6 mV | 81.9 mV | 0.67 % (0.47) | 133.0 µA | 0.440 V |
| ss, low R and C | 35.5 mV (66.3) | 36.1 mV (1.0) | 89.8 mV | 86.1 mV | 0.79 % (0.64) | 138.0 µA | 0.451 V |
| ss, -40 °C, 1.71 V | 86.3 mV | 90.4 mV | 145.0 mV | 179.1 mV | 0.43 % | 106.5 µA | 0.428 V |
| ff, high R and C | 127.5 mV | 253.8 mV | 164.7 mV | 165.7 mV | 0.37 % | 105.5 µA | 0.432 V |

The figures in parentheses are the first bias at the same corner. The down side did not change. With ten mismatch samples at tt (build/helper_pump/a1_tt_samples) the up source margin was 77.6 to 90.3 mV, the up cascode 143.8 to 161.8 mV, the mismatch at most 1.22 % and the lowest floor 0.411 V. The first bias gave at most 1.26 % and 92.5 to 112.0 mV of source margin over the same seeds, rerun outside signoff.

## Effect on the charge per pulse

The source now sits about 30 mV closer to its edge at ss_hot, and it delivers a little more charge around each switch edge. In a scratch transient of the pump alone (out held at 0.9 V, up and dn both on for 200 ps in every 6.67 ns, 1 kΩ drive) the net up charge per cycle rose by 1.1 fC at ss_hot and by 0.4 fC at tt, about 11 and 3 ps of lag at those pump currents. The charge follows the source margin, not the way vcp is made: the old bias with its resistor shortened to 0.85 µm gave 0.7 fC more at 76 mV of source margin. The static phase error at ss_hot had only 0.4 ps in hand, so the detector and pump bench must be rerun with this pump, and the up keeper may need to move to recentre the null. Shortening XRS trades headroom at the crossings against this shift, about 0.037 fC per millivolt of source margin at ss_hot.
