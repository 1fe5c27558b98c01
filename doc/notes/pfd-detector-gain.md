# One detector gain for the model and pfd_pump benches

The model bench and the pfd_pump bench read the detector and pump gain about 5% apart (118.5, 96.9 and 143.4 uA against 112.7, 92.7 and 137.2 uA at tt, ss_hot and ff_cold), and the filter was sized from the lower figure. The two decks differed in four ways: the lags (a wide set, two cycles each, against 3 runs of three cycles), the charge window, the fit (lags measured at the detector's inputs within 25 ps of zero, against the set lags of ±20 ps) and the load on vtune (a held source, against the loop filter with the tank's and the pump's capacitance).

## Cause

The load on vtune makes the difference. With the pfd_pump deck otherwise unchanged, at tt and vtune 0.95 V (schematic, scratch runs build/work/pfd/exp1 and exp2):

| vtune termination | Charge at -20, 0, +20 ps (fC) | Gain over ±20 ps |
|---|---|---|
| loop filter with 0.6 pF | -1.885, 0.398, 2.632 | 112.9 uA |
| held by a source | -2.188, 0.213, 2.559 | 118.7 uA |

With the filter on the node, vtune rises or falls by a few millivolts in each pulse and relaxes into C1 over about three reference periods (R times C2 and the loads), so the charge that the sense source counts in one cycle of a three-cycle run is not the charge that the pump delivers in steady state. The lags, the window and the fit change the gain by less than 0.5% once vtune is held.

## Method

Both benches now take the gain from the same deck, written by benches/detector.py. The reference and the divider's output stage (buf_4 cells of the kit, with the feedback's 20 fF of wiring as at the top level) drive the detector through 100 Ohm sources with 100 ps edges, the pump is fed from the bias block and drives vtune held at the lock point. Each lag runs for two cycles and the second is measured. `measure.detector_gain_near_lock` fits the charge against the lag measured at the detector's inputs, over the lags within 25 ps of zero, and the wide fit takes those within 105 ps. The loop model counts the pump's output capacitance and the filter as load on vtune, so the gain must not count them again.

The model bench runs the full lag set, whose charge curve its model uses. The pfd_pump bench runs ten of those lags (-100 to 80 ps), enough for the two fits.

| Corner | Shared deck, full lag set | pfd_pump bench, ten lags | DC pump current |
|---|---|---|---|
| tt | 118.4 uA (at 0.95 V, scratch run build/work/pfd/exp3) | 119.0 uA (at 0.918 V, build/work/pfd/pp_tt3) | 120.0 uA |

The model bench read 118.5 uA at tt with its own copy of this deck before the move. Its figures under the shared deck come from its own runs.

The pfd_pump bench still runs its zero-charge and ripple runs with the loop filter and the tank's load on vtune, now with the same stages and sources as the held run, so that its static phase error and spur see the loop as it locks.

The shared stages leave the reference input without the 5 fF of wiring that the pfd_pump deck used to add, as at the top level, where the reference buffer drives the detector directly. At tt this moved the static phase error at the lock point from -4.7 to -8.7 ps and the worst of the lock point and the two thresholds from 7.8 to 11.8 ps (build/work/pfd/pp_tt1 and pp_tt3, schematic). The new reading follows the top level more closely.

## Seeds

The pfd_pump bench at ten mismatch seeds, schematic (build/work/pfd/pp_tt_s, pp_ss_hot_s and pp_ff_cold_s, samples 4 and 8 at ff_cold rerun after the window deck's step was shortened).

| Corner | Near-lock gain | DC pump current | Gain error, worst |
|---|---|---|---|
| tt | 112.9 to 120.4 uA | 116.0 to 123.6 uA | 5.2 % (sample 1) |
| ss_hot | 91.0 to 99.1 uA | 98.0 to 104.3 uA | 9.2 % (sample 5) |
| ff_cold | 138.8 to 145.6 uA | 139.1 to 148.2 uA | 4.1 % (sample 1) |

At ss_hot sample 5 the old filter-loaded reading gave 15.4 %. Two seeds gave no figure, ss_hot sample 6 and tt sample 10, with the pump's armed output floor in the netlist. Near lock their charge falls with the lag (at tt sample 10, +47 fC at -91 ps down to +3.7 fC at +19 ps), so the detector has no zero and the bench stops. Before the arming, ss_hot sample 6 gave 99.0 uA against 102.8 uA of held pump current (scratch run build/work/pfd/exp5).
