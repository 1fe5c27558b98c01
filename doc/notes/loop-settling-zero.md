# Settling run and detector bench disagree on the held error at ff_cold

The settling run holds its phase error at a signed mean that should match the zero of the detector and pump bench, where the pump's net charge in a reference period is zero. At tt and ss_hot the two lie within 5 ps of each other. At ff_cold the settling run held +2.9 ps (run build/loop/final_loop2_ff_cold, before the last changes of the pump's floor) and the pfd_pump bench's zero was -4.2 ps (run build/pump/final_ff_cold), 7.1 ps apart.

The detector bench holds the pump's output with a voltage source, so nothing but the pump moves charge there. In the loop the oscillating tank also draws a mean current from vtune, and the model bench measured 200 nA of it at the lock point at ff_cold, against -10 nA at tt and 47 nA at ss_hot. The pump must replace that charge every period, which needs the feedback late by

    0.2 uA x 6.67 ns / 134 uA = 10 ps

at the detector gain that the pfd_pump bench measured there (133.6 uA per second of phase). The zero shifted by that amount is about +6 ps, within 3 ps of the settling run. This accounts for the difference in size and sign, but it is an estimate from figures of separate runs, not a run of the detector bench with the tank's load on its output, so the case stays in the pending list (loop_settling_zero).

## Outcome

The estimate was right in direction but the 200 nA was itself wrong: the model bench read it while the tank's swing still settled (doc/notes/loop-ten-cycle-start.md). Read from 28 to 40 ns, the tank draws 10, 5 and 17 nA at tt, ss_hot and ff_cold. In the clean-clone make test run of 2026-12-22 (schematic) the settling run held -7.3, -5.7 and -3.6 ps against the detector bench's zeros of -4.7, -3.9 and -1.9 ps, so the two agree within 2.6 ps at every corner.
