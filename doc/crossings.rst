Crossings of the ranges
=======================

The three sign-off corners pair slow transistors with heat and low supply, and fast ones with cold and high supply. The block benches were also run once at two crossings that those corners miss, outside CI, with ``signoff sim`` and ``--at``: slow transistors at -40 °C and 1.71 V (ss_hot moved to -40 °C), and fast transistors at 125 °C and 1.71 V (ff_cold moved to 125 °C and 1.71 V). All figures are from the schematic. Every block kept working and no row of the specification or of our own was missed, so no crossing needed a row of its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Slow, -40 °C, 1.71 V
     - Fast, 125 °C, 1.71 V
   * - vco
     - bands 4587 to 5739 MHz, overlap 307 %, gain 358 and 131 MHz/V at 0.7 and 1.2 V (band 1), bank gate 1.52 V, start-up margin 4.0, line slew 13.7 us
     - bands 4413 to 5385 MHz, overlap 277 %, gain 191 and 275 MHz/V (band 7), bank gate 1.52 V, start-up margin 2.5, line slew 8.8 us
   * - divider
     - ratio 32, and 32 at 6.13 GHz; first stage divides up to 6.38 GHz; delay 840 ps; output swing 1.35 V
     - ratio 32, and 32 at 6.11 GHz; first stage beyond 9.86 GHz; delay 584 ps; output swing 0.94 V
   * - pump
     - mismatch 0.85 % without mismatch samples, every stack margin above zero
     - mismatch 0.59 %, every stack margin above zero
   * - bias
     - Icp times R within 1.9 %
     - Icp times R within 1.5 %
   * - monitor
     - filter, preset and thresholds within our own rows
     - filter, preset and thresholds within our own rows

The slow and cold crossing is the tightest one for the first TSPC stage, which divides up to 6.38 GHz there against a test frequency of 6.13 GHz. It needs at least 0.4 V peak on each tank side near the top band, so the oscillator's swing there must not fall below that.

Not run yet at the crossings: the pfd_pump and loop benches, and the crossing of passives against transistors (slow transistors with low resistance and capacitance, and the reverse).
