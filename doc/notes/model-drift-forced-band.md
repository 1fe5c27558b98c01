# A forced band closed the loop on slewing lines

The first version of the sequencer took a band written through BAND.force when ready rose and closed the loop in the same cycle. The bank lines still stood at the reset band 8 then, and took 6 to 9 us to reach the forced code. The tank ran several hundred MHz off with the pump already on, vtune went to the pump's floor within 50 ns, vt_lo held through the tracker's 2 us debounce, and the tracker stepped the band away from the target before the lines had arrived.

Both users of the force met it. The model bench's drift run forced band 2 at tt, was stepped to band 1 and locked at 133 us instead of about 70 us, with ready at 10, 2 and 0.2 us after reset. The logic bench, with code 4 forced at its nominal values, locked on band 3 near 1.11 V instead of band 4 near 0.89 V (long-run loop, model). The search's end had the same flaw on a smaller scale: it closes on the nearest trial, which can be one unit from the last trial (at tt it tried band 3 and closed on band 4), so that unit slewed with the loop closed.

The benches first worked round it, the drift run by keeping the tracker off until 100 us and the logic bench by forcing only band 8. That hid a fault of the logic, since software that forces a band meets the same thing.

## Fix

The sequencer now has an ARRIVE state. A forced band, and a search result other than the last trial's band, is set with the preset on and the pump off for the same 30 us that each trial waits, and the loop closes after it. The drift run forces its band with the tracker on from reset and no longer turns it off. The register checks gained force_waits (band set, pump still off and preset on 20 us after ready), which the old sequencer fails.

With the fix the drift run locked at 84.9 us on its forced band with the tracker on, at tt and at ss_hot, and made the same steps as before (3 at tt, 5 at ss_hot, no loss-of-lock flag). The cold start locks at 242.0 us instead of 212.0 us at tt and ss_hot, since its search closes on band 4 after trying band 3. Every case of the logic bench passed, with the case times after a forced lock moved 30 us later (signoff sim of the model bench at tt and ss_hot and of the logic bench, 2026-12-25, schematic fit and model).
