# Logic: a preset that waited for the oscillator, and no ready port

The rules in doc/logic.rst had the sequencer wait "for the bias and the oscillator" after reset, and only then open the loop with the preset on. The tank can't start that way. C1 and C2 of the loop filter return to vdd, so after a supply ramp vtune stands at vdd, and only the preset brings it down. The bank driver raises ready only once vtune is below 0.8 vdd, and the tail stays off until ready is high. With preset held low at tt after a 100 ns ramp (code 8, en low), vtune still stood at 1.79 V after 60 us, ready at 38 mV, and fb never toggled (Rumelo design review, Review of the repairs, case 39). The power_up bench had always held the preset on from t = 0, so it never showed this. ready was also an inner node of the oscillator level, so a sequencer had nothing to wait on but fb edges, which never come from a dead tank, and no cal_fail rule covered that.

## Fix

The reset values are now part of the logic's rules: preset high, en low and the band at its preset code 8, from reset on, in a port table in doc/logic.rst. ready is a port of the oscillator level and of the top level, with a 10 fF wire load to the logic in the top level. The sequencer waits on ready with a time-out of 100 us that ends in cal_fail. ready falling at any time sends it back to its reset state and sets the sticky STATUS bit ready_lost. The logic bench gains two cases, power-up to lock and ready held low ending in cal_fail.

The power_up bench drives preset, en and band at those reset values, as it did before, and prints the time from the supply reaching 1.71 V to ready. Its limit on the wait for ready went from 40 to 200 us, so that a slow ready is measured rather than cut off.

No device changed. One model bench run at tt (signoff sim, schematic) printed every figure exactly as the last CI run's model bench at tt, except its own simulation speed. A short transient of the top level as the loop bench writes it, with ready on the new port, ran in ngspice with ready at 1.8 V and the tail enabled.
