# Logic bench: a forced band closed the loop on slewing lines

The first logic bench cases that did not test the search wrote BAND with force set before ``ready``, to reach lock sooner. The sequencer then closes the loop at once on the forced code, while the bank lines still stand at the reset code 8 and take 6 to 9 us to slew to it. With code 4 forced at tt (nominal values of the logic bench, long-run loop, model), the tank ran about 270 MHz fast when the pump came on, vtune went to the pump's floor, ``vt_lo`` held for more than the 2 us debounce, and the tracker stepped the band down to 3 before the lines had arrived. The loop then locked on band 3 near 1.11 V instead of band 4 near 0.89 V, and a case built around band 4's lock point would have judged the wrong loop.

This is the logic doing what its rules ask: the tracker acts from the moment the loop closes, so that a band picked one step off is corrected during acquisition. Only the bench's use of the force was at fault.

## Fix

The cases that don't test the search force code 8, the reset code, so no line moves when the loop closes, and move every band by a constant offset so that band 8 holds 4.80 GHz where the case needs it (near the preset, or near 1.15 V for the drift that lands a step). The case of a band one step off forces code 9 on that offset, so exactly one line slews, as after a search that ends one step off. The case of 4.80 GHz beyond code 15 reaches code 15 through the search. Every case of the logic bench then passed (signoff sim of the logic bench on 2026-12-25, model).
