# Drift run: a forced band closes the loop on slewing lines

The model bench's drift run starts from a band whose lock point at -40 C lies near the threshold that the drift will cross first, and gives that band to the logic through BAND.force. The logic takes a forced band only when ready rises, and then closes the loop in the same cycle. Until then the bank lines stand at the reset band 8, so for the next 6 us, while six lines slew on, the tank runs several hundred MHz above 4.80 GHz with the pump already enabled.

In the first runs vtune fell to the pump's floor within 50 ns of the loop closing, vt_lo stayed asserted for the tracker's 2 us debounce, and the tracker stepped band 2 down to band 1, away from the target. It stepped back after its 60 us wait, and the loop locked at 133 us instead of about 70 us. This happened with ready at 10, 2 and 0.2 us after reset (long-run deck with the tt fit of the model bench, schematic fit, model). Aligning the divided phase with the reference at the start did not help, since the frequency error of the slewing lines, not the phase, drives vtune down.

## Fix

The drift run now writes CTRL with track_en low before it forces the band, raises ready 0.2 us after reset and sets track_en again at 100 us, once the loop has locked. With that the loop locked at 68.5 us on band 2, and no step was made before the sweep started at 150 us (same deck and fit).

The cold start is not exposed in the same way, because the search waits 30 us for the lines before each trial. It can still close the loop on a band one unit from its last trial, since the nearest trial wins (at tt it closed on band 4 after trying band 3), and that one-unit slew then happens with the loop closed. At tt this locked at 212 us.

A forced band that closes the loop with no wait for the lines is a property of the logic as built, which is not changed here. The logic bench met the same behaviour in its own cases and forces the reset band 8 with an offset instead (note on the logic bench's forced band). The drift run can't do that, since its bands and their lock points come from the fit.
