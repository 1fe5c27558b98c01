# Loop: time step of the settling run in the judged window

The settling run used to allow steps of up to 1 ns, so the pump's switching tails of about 200 ps were integrated with a few points each, and the held phase error depended on where the steps happened to fall. In one loop bench run at tt on the schematic (behavioural oscillator and dividers, transistor detector, pump, filter, bias, preset and monitor) the loop held -21.0 ps from 3 to 5 us with the coarse steps. At 5 us the judged microsecond began with a step of at most 5 ps around each edge, and the same loop moved to -36.6 ps within a few cycles and stayed there.

The settling run now adds a grid of breakpoints 5 ps apart from 0.3 ns before to 1.2 ns after every reference edge in the last microsecond, from a dummy source with no load on the circuit. ngspice must land on every breakpoint, so no step near an edge is longer. The bench prints the longest step that it finds near the judged edges (loop.settling_step_ps, 2.6 ps in that run), the held error as a magnitude (loop.settling_error_ps) and its signed mean (loop.settling_mean_ps, negative when the feedback edge is early).

## Feedback edge at the detector

With the fine steps the settling run held +11.7 ps at tt, where the detector benches put the balance of the detector and pump at -1.7 ps (pfd_pump bench) and -4.7 ps (model bench), and the nominal ten-cycle twin on transistors stayed between -1.9 and -3.9 ps. The behavioural oscillator drove its feedback edge straight into the detector with a 30 ps rise, while on transistors the edge comes out of div4's kit buffer with 20 fF of wiring, and the detector's balance moves with the shape of that edge. The settling run now passes the behavioural edge through the same kit cell and load, and a 3 us settling run on the same blocks (scratch, not a bench) then held -7.9 ps.

The loop bench then held the signed means below, against the pfd_pump bench's signed zero without mismatch. The pfd_pump figures come from runs made before the detector and pump were last changed, so the comparison must be repeated once both benches have run on the same blocks.

| Corner | Settling run, held mean | pfd_pump signed zero |
|---|---|---|
| tt | -5.9 ps | -1.7 ps |
| ss_hot | -4.4 ps | -9.3 ps |
| ff_cold | +2.9 ps | -5.9 ps |

