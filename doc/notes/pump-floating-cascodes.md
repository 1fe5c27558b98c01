# Detector gain was set by the pump's floating cascodes

Once the detector had its reset delay and matched drivers, the net charge still did not follow Icp times the on-time. With the first pump's large output cascodes (PMOS 200/0.5 µm, NMOS 60/1 µm) the charge per cycle rose by only 83 to 97 µA per second of lag at tt against 120 µA of DC current, and after each pulse the output current decayed over several nanoseconds. When a steering switch opens, its output cascode keeps conducting until its source falls into cut-off, and the last part of that tail runs into the next cycle. How much of the stored charge lands in the measured cycle then depends on the pulse length, and the gain comes out low.

We made three changes to the pump:

- a keeper on each output cascode's source, about 2.7 µA from long copies of the mirrors (XMNK, XMPK), so the cascode never floats into cut-off and its source returns to a defined level within the cycle;
- short output and dump cascodes (L = 0.25 µm), whose sources hold little charge;
- half-size dummy switches on the cascode sources, driven from the opposite phase, which take up the channel charge of the output switches as they open.

With 0.5 µm cascodes of the same W/L the gain at ss_hot was 19% below Icp, and with 0.25 µm and half the present width it was 2 to 6% below Icp at the three corners. The present width is a compromise with matching (see the note on the static phase error). The detector and pump bench prints the gain over ±20 ps and ±100 ps of lag (pfd_pump.gain_20_ua, pfd_pump.gain_100_ua) next to the DC current (pfd_pump.icp_ua), and our own row holds the worst departure within 15%. These are its figures (schematic, no mismatch):

| Corner | Gain over ±20 ps | Gain over ±100 ps | DC pump current | Worst departure |
|---|---|---|---|---|
| tt | 109.1 µA | 110.8 µA | 120.0 µA | 9.1% |
| ss_hot | 89.0 µA | 90.4 µA | 101.4 µA | 12.2% |
| ff_cold | 133.6 µA | 135.9 µA | 143.6 µA | 7.0% |

Over ten mismatch seeds, run one at a time with the same bench outside signoff, the worst departure was 11.2% at tt, 14.4% at ss_hot and 9.2% at ff_cold. The loop model must take the measured gain, not Icp.
