# Loop: stress runs with the feedback early and late

The settling run starts with the feedback 1 ns late, so the pump asks for up and vtune never comes near the pump's floor. When the feedback is early at the enable, dn pulses of several nanoseconds pull vtune down by about Icp times R (1.5 to 1.9 V) within each pulse, and the tuning devices then see the tank's peak, vdd plus its swing, against a low vtune. The loop bench therefore adds two short stress runs on transistors at every corner, one with the feedback 3 ns early and one with it 3 ns late when the pump is enabled. They are judged only for stress.

## How the runs are made

Both runs carry the whole top level on transistors in the band that the bench's search found, with steps of at most 3.5 ps (60 a tank period). The preset holds vtune at its own level while the tank starts, and every filter node starts at the level that the band search read there. A pre-run of the same deck with the pump held off gives the feedback edges, which the stress runs repeat up to the enable because the reference does not reach the tank. The reference then reaches the detector 3 ns after (early) or 3 ns before (late) the first feedback edge that lets the enable come after the 28 ns warm-up, and follows the reference period from there. Two short reference pulses between the two feedback edges before it reset the detector from whatever state the operating point left it in, so that the first pair of edges after the enable is the pair with the 3 ns lead. The pump is enabled and the preset released 0.5 ns before the earlier edge of that pair, and each run lasts 400 ns from there.

The bench checks that the detector is idle at the enable, that the lead at the first reference edge after the enable is within 0.3 ns of 3 ns, and that the pump moves vtune by 50 mV at least 100 ns before the run ends. The pump's own ready comes about 225 ns after its enable at tt, so most of each run waits for it. The tank runs about 4 MHz slow at 3.5 ps steps (see the note on the pre-runs' step), so the feedback gains about a quarter less phase on the reference than it would before the pump is ready.

| Figure | Meaning | Limit |
|---|---|---|
| loop.stress_vtune_min_v | lowest vtune from the enable to the end, printed for each run | at least 0.40 V |
| loop.stress_tune_v | largest gate-to-channel voltage of the tank's tuning devices over the same span, printed for each run | at most 1.95 V |

The tuning devices are the X_tune instances of blocks/tank.spice. The bench reads their drain, gate and source nodes from the netlists of the tank, the oscillator and the top level, so that a change of the tank's wiring follows into the reading. Each run also writes stress_early.csv and stress_late.csv, with the lowest vtune and the peak device voltage in every nanosecond from the enable.

## Results

The first stress runs were made in loop bench run build/work/loop/new_tt (tt, schematic), on the blocks of the commit that moved the decks into their own module, so before the pump's floor was armed for held dn and before the filter's resistor was split. Only tt was run.

| Run | Pump moves vtune after the enable | Lowest vtune | Peak tuning-device voltage |
|---|---|---|---|
| feedback 3 ns early | 223 ns | 0.169 V, 27 ns later | 2.019 V |
| feedback 3 ns late | about 223 ns | 0.879 V | 1.295 V |

In the early run vtune fell from 0.944 V to 0.415 V within 7 ns of the pump's first pulses and reached 0.169 V 20 ns later. It then recovered over the next 150 ns, dipping with every dn pulse (0.22, 0.28, 0.35, 0.43, 0.50, 0.57 and 0.63 V at the bottom of successive dips), and was falling again in the last 5 ns of the run (0.41 V at its end), so a later dip may go lower than this run shows. In the late run vtune rose to 1.49 V and came back to 0.95 V by the end. Both rows miss at tt. This is the fault that the design review found with the feedback 2.5 ns ahead: the floor follower's gate slews up from ground on 2.2 uA, so the floor takes over only after vtune has fallen well below it. The fix is in the pump, whose floor is now armed while dn is held longer than a lock pulse. One scratch run of the early stress deck on the blocks with the armed floor (build/work/loop/main_stress, tt, schematic, with the band and preset level of the fit above rather than a fit of its own) still gave 0.222 V and 1.963 V, 23 ns after the pump first moved vtune at 228 ns. The rows stay in the pending list until the stress runs pass on the final pump at every corner.

## On the present circuits

With the pump's floor armed at the enable as well, the stress runs were rerun as `make stress` would run them (signoff sim of benches/stress.toml at each corner, schematic, runs build/work/lead/stress-tt and build/work/lead/stress-ext, 2026-12-23). Both rows are met at every corner. The run with the feedback 3 ns early is the worse one everywhere: lowest vtune 0.472, 0.464 and 0.518 V and peak gate-to-channel voltage of the tuning devices 1.715, 1.623 and 1.760 V at tt, ss_hot and ff_cold. With the feedback 3 ns late they were 0.879, 0.854 and 0.913 V and 1.294, 1.226 and 1.352 V. Each run took 20 to 23 CPU minutes on a loaded machine, so the runs stay outside CI.
