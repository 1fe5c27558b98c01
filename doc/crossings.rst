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
     - mismatch 0.43 %, up stack margins 86 and 90 mV (source and cascode), floor 0.428 V
     - mismatch 0.67 %, up stack margins 58 and 34 mV, floor 0.440 V
     - mismatch 0.79 %, up stack margins 35 and 36 mV, floor 0.451 V
     - mismatch 0.37 %, up stack margins 127 and 254 mV, floor 0.432 V
   * - bias
     - Icp times R within 2.9 %
     - within 0.9 %
     - within 3.2 %
     - within 1.7 %
   * - pfd_pump
     - static error 10.4 ps (zero -0.1 ps), gain within 7.4 % of Icp, spur -46.8 dBc (run build/helper_pfd_null/try1_slow_cold, the present detector with the pump before its up cascode change; the detector before its change read 31.8 ps with its zero at +20.4 ps)
     - static error 9.4 ps, gain within 9.8 %, spur -45.6 dBc
     - static error 6.4 ps, gain within 9.5 %, spur -44.6 dBc
     - static error 7.2 ps, gain within 13.6 %, spur -48.8 dBc
   * - model
     - band 0 at 0.996 V (band 1 also holds, at 0.803 V); bandwidth 1.22 to 2.93 MHz, margin 63.0 to 70.1 degrees, the least from band 0's least gain of 130 MHz/V near 1.2 V (model part of loop run build/loop_slow_cold, with the present detector and pump; with the detector before its change, run build/helper_search/after, the least bandwidth was 1.18 MHz)
     - band 6 at 0.886 V; bandwidth 1.74 to 2.56 MHz, margin 66.3 to 67.9 degrees (run build/helper_search/fast_hot)
     - band 4 at 0.823 V; bandwidth 2.03 to 2.61 MHz, margin 65.5 to 67.1 degrees (run build/helper_search/ss_lowrc)
     - band 4 at 1.056 V; bandwidth 1.70 to 2.72 MHz, margin 64.0 to 69.1 degrees (run build/helper_search/ff_highrc)
   * - vco
     - bands 4661 to 6100 MHz, overlap 209 %, 4.80 GHz in bands 0 and 1; **gain flatness 0.43** (132 to 322 MHz/V); tuning stress 1.65 V; start-up margin 4.3
     - bands 4419 to 5596 MHz, overlap 187 %, bands 5 and 6; flatness 0.68 (188 to 285 MHz/V); tuning stress 1.64 V; start-up margin 2.2
     - bands 4520 to 5834 MHz, overlap 193 %, bands 3 and 4; flatness 0.79 (216 to 283 MHz/V); tuning stress 1.66 V; start-up margin 2.3
     - bands 4439 to 5932 MHz, overlap 169 %, bands 4 and 5; flatness 0.63 (199 to 329 MHz/V); tuning stress 1.85 V; start-up margin 3.8
   * - loop
     - settling 2.34 us, held 1.7 ps (signed +0.1 ps), lowest vtune 0.85 V; 32 counts in all ten cycles; ratio 0.44; **twin drift 8.8 ps** (start lag 1.2 ps, the nominal twin heading for about +13 ps); model error 2.85 %; 10.7 mW (run build/loop_slow_cold, the present circuits and benches)
     - settling 0.90 us, held 2.3 ps, lowest vtune 0.85 V; 32 counts in all ten cycles; ratio 0.40; twin drift 2.1 ps; model error 0.66 %; 13.9 mW (hand run build/helper_prerun/after of the loop bench's script, with the detector and pump before their changes; the pre-run had no idle detector and was repeated with the twins' reference edges)
     - settling 1.09 us, held 3.1 ps, lowest vtune 0.78 V; 32 counts in all ten cycles; ratio 0.40; twin drift 3.8 ps; model error 1.0 %; 14.4 mW
     - settling 0.43 us, held 1.0 ps (signed -0.9 ps), lowest vtune 0.93 V; 32 counts in all ten cycles; ratio 0.34; twin drift 5.0 ps (start lag 2.0 ps); model error 0.57 %; 12.0 mW (run build/loop_ff_highrc, the present circuits and benches; before the tank's draw on vtune was read after the swing settles, run build/cross2/loop_ff_highrc held -40.4 ps and its twin drifted 26.4 ps)

The misses in bold stand in the pending list under ``crossings``. The slow, cold crossing is the hardest for the oscillator. Its tuning pairs flatten near 1.2 V there, so the gain falls to 130 MHz/V and the model's least bandwidth to 1.22 MHz, just inside the range. The same crossing had moved the detector's null to +20 ps until the complementary switch drive was tied together by weak cross-coupled pairs (doc/notes/pfd-null-slow-cold.md). The pump's up stack ran out of headroom at 1.71 V when the transistors were fast and hot, or slow with low resistance, until its cascode bias came from a diode at the cascodes' own density (doc/notes/pump-up-headroom.md).

The pump, pfd_pump, model and loop runs of this table were made in one stretch of work in which the detector, the pump and the benches changed, so each cell names its run and what it ran with. The model runs of build/helper_search ran with the detector and pump as they stood in the tree at the time, some of them with the detector part way through its change.
