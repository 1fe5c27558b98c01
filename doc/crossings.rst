Crossings of the ranges
=======================

The three sign-off corners pair slow transistors with heat and low supply, and fast ones with cold and high supply. Each block's shortest bench was also run once at four crossings that those corners miss, outside CI, with ``make crossings`` or the same ``signoff sim`` commands by hand:

- slow and cold: ss_hot moved to -40 °C (ss, 1.71 V),
- fast and hot at low supply: ff_cold moved to 125 °C and 1.71 V,
- slow transistors with low R and C: ss, 1.71 V, 125 °C, res and cap low (corner ss_lowrc of ``benches/crossings.toml``),
- fast transistors with high R and C: ff, 1.89 V, -40 °C, res and cap high (corner ff_highrc).

``--at`` moves only the supply, the temperature or a parameter, so the last two crossings are corners of their own in ``benches/crossings.toml``, which includes the sign-off configuration. All figures are from the schematic, with the blocks as they stood late in the same work, and the benches ran without mismatch samples. The pump's floor, which only acts below 0.44 V on vtune, was changed while these runs were being made, so the pump, bias, divider and monitor runs and some of the pfd_pump and model runs used its first clamp, and the vco and loop runs its present follower.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slow, -40 °C, 1.71 V
     - Fast, 125 °C, 1.71 V
     - ss, low R and C
     - ff, high R and C
   * - divider (test at 6.5 GHz, before it moved to 6.6 GHz)
     - ratio 32 at 4.8 and 6.5 GHz; first stage divides up to 7.36 GHz; delay 922 ps; CML swing 1.25 V
     - ratio 32 at 4.8 and 6.5 GHz; first stage up to 10.6 GHz; delay 641 ps; CML swing 0.98 V
     - ratio 32 at 4.8 and 6.5 GHz; first stage up to 7.75 GHz; delay 905 ps; CML swing 0.98 V
     - ratio 32 at 4.8 and 6.5 GHz; first stage up to 12 GHz or more; delay 532 ps; CML swing 1.14 V
   * - monitor
     - R 13.9 kOhm, C1 41.6 pF; preset, thresholds, hysteresis and power within our own rows
     - R 11.6 kOhm, C1 32.8 pF; as at slow and cold
     - R 11.4 kOhm, C1 32.8 pF; as at slow and cold
     - R 14.1 kOhm, C1 41.6 pF; as at slow and cold
   * - pump
     - mismatch 1.91 %, every stack margin above zero
     - mismatch 1.90 %, **up cascode margin -11.0 mV**
     - mismatch 2.82 %, **up source margin -12.3 mV, up cascode margin -3.7 mV**
     - mismatch 0.38 %, every margin above zero
   * - bias
     - Icp times R within 2.9 %
     - within 0.9 %
     - within 3.2 %
     - within 1.7 %
   * - pfd_pump
     - **static error 32.0 ps** (zero +12.3 ps), gain within 9.1 % of Icp, spur -48.1 dBc
     - static error 9.4 ps, gain within 9.8 %, spur -45.6 dBc
     - static error 6.4 ps, gain within 9.5 %, spur -44.6 dBc
     - static error 7.2 ps, gain within 13.6 %, spur -48.8 dBc
   * - model
     - **the bench stopped** (run build/cross2/model_slow_cold, after the fix of the band reach): the band search picked band 2, whose 4.80 GHz lies at about 0.697 V, just below the tracking window; the search runs read band 2 at 4821.7 MHz at 0.896 V where its stepped curve read 4894.6 MHz at 0.9 V
     - bandwidth 1.72 to 2.54 MHz, margin 66.3 to 67.9 degrees
     - bandwidth 2.05 to 2.64 MHz, margin 65.4 to 67.1 degrees
     - bandwidth 1.58 to 2.72 MHz, margin 63.8 to 69.4 degrees
   * - vco
     - bands 4661 to 6100 MHz, overlap 209 %, 4.80 GHz in bands 0 and 1; **gain flatness 0.43** (132 to 322 MHz/V); tuning stress 1.65 V; start-up margin 4.3
     - bands 4419 to 5596 MHz, overlap 187 %, bands 5 and 6; flatness 0.68 (188 to 285 MHz/V); tuning stress 1.64 V; start-up margin 2.2
     - bands 4520 to 5834 MHz, overlap 193 %, bands 3 and 4; flatness 0.79 (216 to 283 MHz/V); tuning stress 1.66 V; start-up margin 2.3
     - bands 4439 to 5932 MHz, overlap 169 %, bands 4 and 5; flatness 0.63 (199 to 329 MHz/V); tuning stress 1.85 V; start-up margin 3.8
   * - loop
     - **the bench stopped** (run build/cross2/loop_slow_cold): as the model bench, the searched band 2 does not hold 4.80 GHz within the window
     - **the bench stopped** in the ten-cycle pre-run, the detector never idle (run build/cross2/loop_fast_hot, rerun with the twins' reference edges following the pre-run)
     - settling 1.09 us, held 3.1 ps, lowest vtune 0.78 V; 32 counts in all ten cycles; ratio 0.40; twin drift 3.8 ps; model error 1.0 %; 14.4 mW
     - settling 1.04 us, **held -40.4 ps**, lowest vtune 1.03 V; 32 counts in all ten cycles; ratio 0.35; **twin drift 26.4 ps** (start lag -37.2 ps); model error 0.78 %; 11.9 mW (run build/cross2/loop_ff_highrc)

The misses in bold stand in the pending list under ``crossings``. The slow, cold crossing is the hardest for the detector: its null moves to +12 ps there, against -4 to -1 ps at the sign-off corners, so the static error of the nominal run already exceeds 25 ps. The pump's up stack runs out of headroom at 1.71 V when the transistors are fast and hot, or slow with low resistance, because its cascode bias is an IR drop on a resistor that the corner moves the other way.
