# The pump's floor

The pump holds its output at about 0.46 V or above, so that vtune can't be pulled to a level where a tuning device (gates on vtune, tank near vdd) sees vdd plus the swing. Two paths drive one NMOS source follower (XMFC, lvt) from vdd to out.

The slow path is a linear loop. An amplifier with a PMOS input pair compares out with floorref and drives the follower's gate. floorref is a copy of the pump current through four res_high_po segments of the filter resistor's width, so it holds over corners in the same way that Icp times R does. Above the floor the amplifier pulls the gate to ground, and the follower is off by several hundred millivolts. The amplifier has gate inputs, so it draws nothing from out, and a 0.1 pF MIM capacitor on the gate (XCF) makes the amplifier's output the loop's dominant pole.

The fast path arms the follower while dn is held. A copy of the follower (XMR, at the follower's current density for 120 uA) sits on its own copy of the floorref ladder and sets varm, the gate voltage at which the follower sources the full pump current with its source at floorref. When dn has been high for 1.2 to 2.2 ns, a transmission gate (XMARM, XMARMN) ties the follower's gate to varm, so the follower is already biased when vtune arrives at the floor. Lock pulses last 0.4 to 0.6 ns and never arm it. While it is armed, a switch (XMFS) cuts the amplifier's pull-down, so the amplifier draws nothing from varm. Each arming also charges a hold node, which keeps the floor armed for about 30 ns after dn falls, so a train of long pulses keeps it armed between pulses. The arming ends 80 to 170 ns into a held dn (plus the hold), and the amplifier, whose output has been held at varm, takes over from there. The delay and the window are RC nodes on dn that dnb discharges at once, so every long dn pulse arms the floor again.

Until the pump's bias is ready, two resistors from vdd (XRPF, XRPV, switched off by ready) hold floorref and the replica near their levels, because the copies on vpm only charge those nodes once vpm has settled, which is the last thing to happen after en. So varm and floorref stand at about their levels before the pump is enabled (varm 1.19 V and floorref 0.44 V at ff_cold, against 1.21 and 0.47 V once ready, in scratch runs of build/work/pump2/s), and the early dn pulses that come right after ready find the floor biased. By their values the two resistors draw about 24 uA while the pump is disabled, and they draw nothing once it is ready.

| Signal | Role in the floor |
|---|---|
| dn, dnb | arm the follower after 1.2 to 2.2 ns of dn, for 80 to 170 ns |
| hold | keeps the arming for about 30 ns after each armed dn pulse |
| ready | no arming, the follower held off and floorref and varm held by their resistors, until the pump's bias is ready |
| varm | armed gate level, with 1 pF of MIM to supply the gate charge |
| floorref | the amplifier's reference, with 1 pF of MIM |

Every DC sweep of the pump bench holds dn for longer than the window, so it sees the amplifier alone, and the replica never loads vtune in lock. up and upb carry the same resistors, capacitors and gate loads as dn and dnb, so that the detector drives equal loads.

## How the floor came to be

The first pump pulled vtune down until its own stack ran out of headroom, close to 0 V, where a tuning device at ff_cold would see about 2.3 V on 1.8 V oxide. A single NMOS with its gate on out against a small current source was tried first as a floor. Its trip followed the threshold voltage and spread from 0.36 to 0.60 V over ss_hot and ff_cold.

A PMOS clamp from vdd driven through a comparator and two inverters then gave a floor that never settled. With the filter and the oscillating tank on vtune it charged vtune within a few nanoseconds, turned off a little late, and the down current pulled vtune far below the trip before it came back. Vtune cycled with a period of about 20 ns between 0.17 and 0.64 V at tt and down to 0.13 V at ff_cold. The follower turned the floor into a linear loop. Without XCF a 0.5 pC kick on vtune at the floor rang at about 50 MHz, because the mirror and tail nodes add delay near the follower's pole.

The linear loop alone was slow. Its gate slewed up from ground on the amplifier's 2.2 uA tail, so with dn switched on and held from 1.0 V (a lost reference, or the feedback early when the pump is enabled) vtune fell to 0.06 V at tt and stayed below 0.40 V for about 84 ns. Holding the gate just below conduction would not have been enough, because from there the gate still has to rise by 0.27 to 0.37 V to carry the pump current (a DC sweep of the follower at the three corners). A standing bias nearer conduction would load vtune at 0.5 V, where the mismatch is read. So the gate is switched to the full replica level, and only while dn is held.

Four details came from runs of that case.

- With XCF returned to vss, the gate charge came out of varm's capacitor and pulled varm down by 150 mV. Returned to varm, XCF is shorted rather than charged when the switch closes.
- With the replica in series with the floorref ladder, the dip of varm pulled floorref down as well. The replica now has its own ladder.
- When vtune falls by half a volt, vpm rises by about 20 mV for about 40 ns, and every copy of the pump current on vpm (floorref and varm among them) drops by up to 25 %. We did not trace the path. A capacitor on the up cascodes' bias (vcp) did not change it. The 1 pF capacitors on floorref and on the replica's ladder reduce the dip, and floorref was raised from 0.44 to 0.46 V (XMFR and XMFV at W = 38 um).
- A window of 40 ns handed the gate back to the amplifier while floorref was still low. In one ff_cold mismatch seed vtune then dipped to 0.397 V. The window now lasts until vpm has recovered.

## Enabled with the feedback early

The arming at first covered only a lost reference, when the pump has long been enabled. When the pump is enabled with the feedback 3 ns early, it sees 3.4 ns dn pulses from the moment ready rises. Each pulse takes vtune down by 0.3 to 0.4 V on the filter's small capacitor, so the floor has to catch every pulse within a nanosecond or two. In a scratch run of the pump, bias and filter with a constant 3 ns error (schematic), vtune fell to 0.21 V at tt and 0.17 V at ff_cold and spent 72 and 56 ns below 0.40 V in the first 250 ns after ready. Four things added up, and each was seen in scratch runs at ff_cold (build/work/pump2/s, schematic).

- varm and floorref follow vpm, which settles last after en. At ready varm stood at 0.74 V and vrep at 0.11 V, so even a fully armed follower sourced only about 30 uA at 0.2 V. The resistors that hold them until ready fixed this.
- XMARM was a PMOS alone, with its body on vdd. With varm at 0.75 V the follower's gate stayed below 0.3 V for more than 20 ns of arming. A parallel NMOS made it a transmission gate, and the gate then followed varm within the first nanosecond.
- Each pulse armed the floor only 1.2 to 2.2 ns after it began, and the arming ended with the pulse. The hold node keeps it armed between pulses.
- Between pulses vtune is above floorref, so the amplifier pulled the armed gate down with its 2.2 uA, which came out of varm through the arm switch. varm and vrep sagged by about 65 and 50 mV over the pulse train at ff_cold. XMFS cuts the pull-down while armed, and in the same scratch run the lowest output rose from 0.431 to 0.475 V.

With the hold and the transmission gate but varm still uncharged, vtune fell to 0.19 V at ff_cold. With the resistors as well it stopped at 0.43 V, and with the pull-down cut at 0.475 V. The same runs with 0.6 ns dn pulses every 6.67 ns never armed the floor (the hold node stayed below 3 mV at ff_cold and ss_hot).

## Figures

Every figure comes from the schematic.

| Run | Corner | Floor, dn held (V) | Lowest output, dn held 1 us from 1.0 V (V) | Lowest output, enabled with the feedback early (V) | Mismatch, worst of 10 seeds (%) |
|---|---|---|---|---|---|
| pump bench (build/work/pump2/cut_tt, cut_tt_seeds) | tt | 0.460 | 0.457 | 0.470 | 1.72 |
| pump bench (build/work/pump2/cut_ss_hot, final_ss_hot) | ss_hot | 0.464 | 0.461 | 0.467 | 1.74 |
| pump bench (build/work/pump2/cut_ff_cold) | ff_cold | 0.462 | 0.458 | 0.476 | 1.80 |

The pump bench reads the floor from a DC sweep of out from 0.35 to 0.55 V with dn held on, as the voltage where the follower's current meets the down current. Its lost-reference case switches dn on at 10 ns with the output at 1.0 V through the loop filter (ports vtune, vdd, vss) and reads the lowest output over the next microsecond. Its enable case starts from the same 1.0 V with en low, drives the detector's pulses for a feedback 3 ns early (3.4 ns of dn and 0.4 ns of up every 6.67 ns, from 10 ns, through 1 kOhm), raises en at 20 ns and reads the lowest output over the next microsecond. The floor and lost-reference rows are judged at the nominal run, and the enable row at every seed.

At ff_cold over the ten mismatch seeds the floor ranged from 0.416 to 0.480 V, the lost-reference case's lowest output from 0.413 to 0.475 V and the enable case's from 0.469 to 0.484 V. At tt the enable case read 0.463 to 0.477 V over the seeds (cut_tt_seeds). The DC floor spreads by about 16 mV (one sigma) over the seeds, and the lost-reference case follows it. The enable case spreads by only 5 mV, because the armed follower is set by the replica rather than by the amplifier. The ss_hot seeds (final_ss_hot) ran before XMFS was added, and read 0.427 to 0.466 V in the enable case, when the same version read 0.392 to 0.453 V at ff_cold. The seed draws changed when devices were added to the pump, so these ranges can't be compared seed by seed with earlier runs. The mismatch and margin figures are DC sweeps that the arming doesn't touch, and they read as before.

In scratch runs of the lost-reference case with 20 ps steps (build/work/pump/scratch, nominal, one corner each, with the floor before the hold, the transmission gate and the resistors that hold varm and floorref until ready), vtune took 1.10 ns at tt, 0.94 ns at ss_hot and 0.84 ns at ff_cold from passing 0.5 V to falling slower than 5 mV/ns, and it stopped at 0.476, 0.490 and 0.466 V. The lowest point of the microsecond came later, at 0.456, 0.461 and 0.454 V. The same runs with 0.6 ns dn pulses every 6.67 ns never armed the floor, since the delayed dn node peaked at 0.72 V at ff_cold, against an inverter threshold near half the supply.

The follower's source adds about 8 fF to out, and the arming adds no load on vtune. In the detector and pump bench at tt without mismatch (build/work/pump/pfd_new, against build/work/pump/pfd_base with the pump before the arming, schematic), the static phase error moved from 10.3 to 11.3 ps and its signed zero from -7.2 to -8.2 ps, the gain error from 1.56 to 1.50 % and the reference spur from -45.1 to -45.2 dBc. With the floor as it stands, that bench gives figures at every seed once its held charge run starts with the detector reset. The seed that failed there (tt sample 6) failed because its operating point held dn, not because of the floor, which never armed in that run (see the note "Detector and pump: a seed without a zero").
