# Monitor: offset of the low threshold

With an input pair of 4 um by 0.5 um in pfet_01v8_lvt, six mismatch samples at tt put the low threshold (vt_lo asserting on a falling vtune) between 0.679 and 0.708 V, a sigma of 9 mV, while the high comparator's nfet_01v8 pair of the same area gave 3.7 mV. The kit's mismatch model gives the LVT PMOS about three times the threshold spread per square root of area of nfet_01v8, and a non-LVT PMOS pair has no headroom at a 0.7 V input on a 1.71 V supply. We made the pair 8 um by 1 um, which brings the sigma to 5.1 mV over six samples (0.690 to 0.704 V) at the cost of about 12 fF more gate on vtune (schematic, bench monitor, build/signoff/tune.sim.monitor.mc).
