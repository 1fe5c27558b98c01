# monitor_tank: no operating point at ff_cold

The monitor_tank bench measures the filter's R, C1 and C2 from two AC runs and the oscillating tank's
load on vtune from a transient, in one deck. In the clean-clone run of `make test` on 2026-12-23 its
ff_cold run timed out after 30 minutes. With the tank powered, ngspice found no operating point for the
AC runs. Dynamic gmin, true gmin and source stepping all failed, and the transient fallback ran for the
rest of the time. The filter section alone converged by source stepping in a few seconds. The tank
alone converged at once. The pair together did not.

The two sections share only the supply, so the tank is now fed from its own source, which is off for
the AC runs and on for the transient (the filter section's own source is switched the other way, as
before). A signoff sim at tt, ss_hot and ff_cold gave the same figures at tt as before
(tank load 0.3686 pF, headroom 0.1302 pF) and 0.2944 pF and 0.1374 pF at ff_cold, in about 1.5 minutes.

An unpowered or stopped tank loads vtune less, so a tank that never ran could pass the headroom row.
The deck now prints the headroom only when the transient shows a swing above 0.3 V. A copy of the tt
deck with the tank's source held at zero printed a swing of 48 pV and no headroom.
