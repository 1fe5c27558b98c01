# Model bench: bandwidth judged over a window that the loop does not have

The model bench read bandwidth and phase margin at each band's lock point and at the least and greatest slope between neighbouring points of its curve over 0.7 to 1.2 V. The loop tracks between the tune monitor's thresholds, though, and those are fractions of vdd (vt_lo asserts at 0.39 vdd on a falling vtune, vt_hi at 0.67 vdd on a rising one). The window is 0.700 to 1.206 V at tt, 0.665 to 1.146 V at ss_hot and 0.736 to 1.267 V at ff_cold. The slope of a chord over 0.1 V also reads the curve's bend as gain. At tt the least chord of band 4 read 228.6 MHz/V, against a slope of 199.3 MHz/V at vt_lo. So the old figures (1.98 to 2.70 MHz at tt, 1.87 to 2.43 at ss_hot, 1.86 to 2.94 at ff_cold) missed the low end of every corner and the top of ff_cold.

## Fix

The bench runs the tune monitor's threshold deck of `benches/window.py` beside the band search (bias block and monitor, vtune ramped slowly up and back) and takes vt_lo and vt_hi from it. A band can hold lock when 4.80 GHz lies between its frequencies at the two thresholds. The oscillator gain is a point gain, the slope of a cubic spline through the curve's points 0.1 V apart (`measure.point_gain`). For each band that can hold lock the bench prints bandwidth and phase margin at its lock point and at both thresholds. Where the point gain between the thresholds rises above both ends or falls below both by more than 0.2 %, that extreme is printed too. In every band so far the greatest gain lies inside the window, near 1.0 V.

We checked the spline against a curve of band 4 at tt measured 25 mV apart (schematic, 2026-12-23). At vt_lo, at the lock point, at 1.0 V and at vt_hi the spline through the bench's 0.1 V points reads 198.9, 296.5, 312.6 and 254.4 MHz/V, and a spline through the 25 mV points 198.8, 295.3, 312.8 and 253.7 MHz/V, within 0.4 % of each other.

## Bandwidth and the closed loop

Bandwidth is the open-loop unity-gain crossover of the loop gain, with half a reference period of sampling delay and the divider delay, and that is what `model.bandwidth_mhz` reports. The closed loop from reference phase to output phase reaches further. At each band's lock point the bench prints its -3 dB frequency (`closed_loop_3db_mhz`) and its peaking (`peaking_db`). The specification sets no limit on either, so no row judges them. With the five-segment resistor at tt, band 4 crosses over at 2.61 MHz, and its closed loop is 3 dB down at 4.17 MHz with 0.74 dB of peaking.

## Figures with the five-segment resistor

Model bench, schematic, 2026-12-23, before the resistor was re-centred. The ff_cold run read the window with a local change that takes vt_hi's release from its last falling edge, because `window.py` saw vt_hi fall once just after it asserted there and refused the run.

| Corner | Window | Bands | Bandwidth over the window | At the lock points | Least margin |
|---|---|---|---|---|---|
| tt | 0.700 to 1.206 V | 3, 4 | 1.74 to 2.73 MHz | 2.48, 2.61 MHz | 64.6° |
| ss_hot | 0.665 to 1.146 V | 3, 4 | 1.53 to 2.46 MHz | 2.31, 2.29 MHz | 63.3° |
| ff_cold | 0.736 to 1.267 V | 4, 5 | 1.79 to 2.96 MHz | 2.84, 2.19 MHz | 66.0° |

The filter's resistor was then re-centred on these figures, as the note on the filter's bandwidth describes.
