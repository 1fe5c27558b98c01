# The pump bench's DC sweeps

The pump bench sweeps the output from 0.5 to 1.3 V three times, with up on, with down on and with the pump disabled, and twice over the floor, in 20 mV steps and then in 2 mV steps around the crossing. Two more figures come from transients.

## Source stepping

Newton's method failed at nearly every point of those sweeps, and ngspice then went through gmin stepping before it found the solution. A run took about 3 minutes at ff_cold on a quiet machine, and the bench's longest run at ff_cold had taken 6.7 minutes in CI.

In one ff_cold mismatch seed the operating point found by gmin stepping was not the one that the circuit reaches. The pump's input (ibias) sat at 0.64 V with almost no current, and the ready detector's inverters sat between the rails, so every figure of that run was void. A transient from a supply ramp of the same netlist starts normally, with ibias at 1.10 V and ready high.

The bench now sets `.option gminsteps=0`, so ngspice goes straight to source stepping, which follows the supplies up from zero as a power-up does. In that seed it finds the normal state. At the nominal ff_cold corner every figure agrees with the run before the change to the printed digits (off_current_na moves from 0.0020 to 0.0023 nA), and the run takes 39 s in place of about 3 minutes (build/work/pump/dbgn and build/work/pump/run_ff_cold, schematic).

## Why every point starts from nothing

The start file that signoff writes for ngspice selects HSPICE compatibility (`ngbehavior=hsa`). In that mode ngspice 45 solves each point of a dc sweep as a new operating point from the junction guess, and Newton never starts from the point before. From the junction guess it doesn't reach the pump's state within its 100 iterations, so at tt every point of the up, down and floor sweeps, and 7 of the 41 points with en low, go on to source stepping from zero. The failed try and the source stepping take about 370 iterations a point.

The options tried before fit this. itl1, the operating point's limit, cut the source steppings, and itl2, the sweep's own limit, did nothing. With an ideal 0.685 V on vnm in place of the bias input stack, Newton from the junction guess converged at every point in 36 iterations, so that cut looked like a cure, but each point was still a full operating point.

Every deck and run named from here on is in build/work/pump_dc and comes from the schematic. We showed the cause with these decks at tt:

- stack/stack_probe.sp has the pump's bias input stack (XRN, XMNCI, XMNRI, XMNI) alone with an ideal 20 uA, a source outside the circuit swept over two points, and a Verilog-A probe that prints ibias, vnm, nis and nin at every load. The first iterate of the second point is ibias 1.908 V, vnm 1.531 V and nin -5.08 V, which is the first iterate of the first point, and the 27 loads after it repeat the first point's digit for digit, through 1.5e7 V and back. In ngspice's own mode (stack/stack_probe_own.sp) the second point starts from the first point's solution and converges in four loads.
- Over 41 points the same stack takes 1148 iterations in HSPICE mode and 112 in ngspice's own mode (stack/stack_hspice.sp and stack/stack_own.sp).
- The up sweep of the bench's tt run deck alone takes 15 159 iterations with 41 source steppings (sweep/up_hspice.sp). In ngspice's own mode it takes 577 iterations and one source stepping, at the first point (sweep/up_own.sp).
- With a source outside the circuit swept in place of vout, every point still goes to source stepping (sweep/outside_hspice.sp), so the swept voltage takes no part.
- With the ideal vnm the up sweep takes 1490 iterations and no source stepping (ideal_vnm/up_hspice.sp).

## Sweeping in ngspice's own mode

The bench now leaves HSPICE mode for each sweep and returns to it before the next reset, where the circuit is built again:

```
if $?ngbehavior
  set compat = $ngbehavior
end
unset ngbehavior
source /dev/null
option reltol=1e-5
dc vout 0.5 1.3 0.02
option reltol=1e-3
if $?compat
  set ngbehavior = $compat
end
source /dev/null
```

ngspice reads the mode again whenever it reads a file, which is what the empty `source` is for. Each point then starts from the one before, and only the first point of a sweep needs source stepping. The sweeps need reltol 1e-5 this way. At the default 1e-3 the convergence test allows 1.7 mV on the up side's nodes near vdd, and the up source margin moved by up to 0.10 mV (ss_hot sample 5, own_mode_default_reltol_samples, schematic). The two floor sweeps share one such block, since no reset lies between them.

CPU time of one run, user seconds, each deck run two or three times with one ngspice at a time (timing, schematic):

| Corner | HSPICE mode | Own mode for the sweeps |
|---|---|---|
| tt | 27.3 to 31.8 | 17.7 to 19.0 |
| ss_hot | 22.4 to 25.9 | 13.4 to 15.0 |
| ff_cold | 39.9 to 44.2 | 22.8 to 25.5 |

Most of what is left is the two transients.

## What moved

The change moves some printed figures in their last digits, far inside any limit. The two transient figures stay exactly as they are, and so do the down sweep's at the nominal corners. These move (main_nominal and own_mode_nominal, schematic). A signoff sim of the pump bench at the three corners with the change in benches/pump.sp (build/work/pump_own in the main checkout, schematic) printed the own mode's figures to the last digit.

| Figure | Corner | HSPICE mode | Own mode |
|---|---|---|---|
| floor_v | tt | 0.4595926 | 0.4595921 |
| floor_v | ff_cold | 0.4616477 | 0.4616480 |
| up_current_min_ua | tt | 119.849 | 119.846 |
| up_current_min_ua | ff_cold | 143.51 | 143.509 |
| margin_up_source_mv | tt | 85.3289 | 85.3256 |
| margin_up_source_mv | ss_hot | 63.9998 | 63.9997 |
| margin_up_source_mv | ff_cold | 106.419 | 106.41 |
| margin_up_cascode_mv | tt | 150.76 | 150.768 |
| margin_up_cascode_mv | ss_hot | 53.4615 | 53.4616 |
| margin_up_cascode_mv | ff_cold | 240.238 | 240.241 |
| drop_up_switch_mv | tt | 38.6672 | 38.6648 |
| drop_up_switch_mv | ff_cold | 37.7554 | 37.7621 |
| off_current_na | tt | 0.0186446 | 0.00318323 |
| off_current_na | ss_hot | 0.407908 | 0.387445 |
| off_current_na | ff_cold | 0.00227374 | 0.0177351 |

Over the 30 mismatch samples the largest moves are 9 uV in a margin, 4 nA in the up current, 0.0021 in mismatch_pct, 0.9 uV in the floor and 21 pA in the off current (main_samples and own_mode_samples, schematic).

The moves come from the solver and not from the pump:

- With reltol 1e-5 the present sweeps give the own mode's tt figures, except the floor's last digit and the off current (tolerance_tt/cold_reltol.sp). So the up sweep's figures that the bench prints now are up to 8 uV and 3 nA from where Newton settles at the tighter tolerance, and no quicker path can repeat them digit for digit.
- With en low the followers' nodes and the up source's have no DC path but leakage, and each path leaves them somewhere else. At ss_hot and 1.3 V, follow sits at 0.121 V after the source stepping and at 0.211 V after the point before, and the off current is 0.408 against 0.387 nA. Tightening reltol to 1e-5 and abstol to 1e-14 moves neither (tolerance, the cold and own_mode decks). Every off current is below 0.41 nA against the 18 nA limit.

The pump needs no change for this. A pump that Newton solved from the junction guess would still cost a full operating point at each point in HSPICE mode.
