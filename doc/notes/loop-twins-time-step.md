# Loop bench: the twins stopped on a time step of 2.5e-24 s

In the fresh-clone run of `.ci/run` at commit 74b2435 the loop bench failed at ss_hot. Both twins (with and without the 100 ps step) stopped at 22.4909 ns with "Timestep too small; time = 2.24909e-08, timestep = 2.5e-24", at the reference source's corner where its fourth rising edge starts. Every waveform was normal up to that point, and tt and ff_cold ran through.

We reran the deck of that run (cycles.sp, cut to 30 ns) alone in ngspice with one change at a time. It stopped at the same time with the bank driver of commit cd6842e, with the tune monitor of that commit, without KLU, with gmin at 1e-10, with itl4 at 100, with reltol at 1e-4, with method gear, with minbreak at 1e-15 and 1e-13, and with delmin at 1e-27, each time naming a different node as the trouble. It ran through to 30 ns when that one corner of the reference moved 0.1 ps later. Delaying every edge of the reference by 50 fs did not help: the loop bench stopped at the same corner in both tries, since the corners then keep their spacing and the solver takes the same steps between them. So the circuit is not at fault. The solver's time lands a rounding error short of the source's corner and its next step is that error, far below the smallest step it allows.

## Fix

When a twin stops on too small a time step, the loop bench runs all its twins once more with every reference edge 0.1 ps longer (`nudged` in benches/loop.py), which moves each edge's two corners 0.05 ps apart about its time. Every twin gets the same reference, and the correction is the difference of two twins, so the longer edges move a compared figure by far less than its last printed digit. A second stop, or any other failure, still fails the bench. At ss_hot this costs one more pair of twins, about 6 minutes of the loop bench.

A signoff sim of the loop bench at ss_hot on the schematic with this change (2026-12-24) stopped in the first twins as before, ran both twins again with the longer edges and met every loop row there: 32 cycles in each of ten, twin ratio 0.519, twin drift 2.98 ps, model error 0.41 %. The bench took 15.8 minutes with the rerun, with power_up runs beside it for its first half.
