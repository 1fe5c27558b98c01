# Oscillator: a tank that started before its lines and vtune stood at their levels

The tail used to start as soon as its bias arrived. Its clamp then held the gate about |Vtp| above the reference diode, which let 4.3 mA through at ss_hot and 11 mA at ff_cold against running currents of 2.41 and 1.46 mA. Started from the operating point at ff_cold, the tank peaked at 3.28 V for about 5 ns before the amplitude loop pulled the tail down, so the tuning devices saw 2.78 V and the pair 3.1 V. From a 100 ns supply ramp the bank lines started at vss, because their capacitors returned to vss. The lines that hold a unit on reached 0.33 V only after 0.41 us and the lines of the units that are off took 9 us to reach 90% of vdd, so the units saw 2.2 to 2.36 V for microseconds (Rumelo design review, Review of the loop at every corner, case 27).

## Design

Three changes keep the tank quiet until its controls stand where the oxide needs them, and then start it gently.

The line capacitors and the on level's hold return to vdd, as C1 and C2 of the loop filter do. The centre tap is on vdd, so supply noise now moves the lines with the tank instead of tuning it (case 28 of the same review). On a supply ramp every line therefore rises with vdd, which leaves its units off and puts nothing across their oxide while the tank is quiet. The lines that hold a unit on then come down at the driver's slew rate of about 0.11 V/us.

With the capacitors on vdd, one run of the vco bench at tt (schematic) reads the bank units at 1.49 V over every band curve, the on level at 0.70 V, a one-unit step in 9.4 us up and 10.7 us down, the running tail at 1.84 mA and the start-up margin at 3.21, as before the change.

The bank driver holds a power-up latch whose output, ready, enables the tail. Its conditions are as follows.

| Condition | Sensed by | Met when |
|---|---|---|
| Lines commanded on are at the on level | 15 sense devices, each in series with its line's command, against a follower one Vgs below the on level | every such line is within about 0.25 V of the level, where the sense works (typical transistors at 27 C, slow ones at 125 C, fast ones at both ends); with typical ones at -40 C and slow ones at 27 C and below the sense reads every line as arrived from the start, so only vtune is waited for |
| vtune has come down from vdd | comparator against a tap at 0.8 vdd of an xhigh_po divider | vtune below 1.31 V (ss, 1.71 V, -40 C) to 1.47 V (ff_cold), from DC sweeps |
| set | both conditions through a NAND gate | the latch sets and stays set until the supply is lost |

The set device overrides the latch's long pull-up, so an operating point with the lines and vtune at their levels finds ready high and the tail running (the vco bench at tt starts that way). The latch's own capacitors and its pull-up bring it up clear on a ramp. Lines commanded off need no sense, since their capacitors hold them at vdd from the start. A bank step moves the lines after ready has set, and nothing clears it then.

Until ready rises, the tail's gate and the clamp's reference are held at vss. The reference then follows the reference diode through 25 kOhm of res_high_po into a 2.9 pF MIM plate, about 75 ns from the nominal values, so it rises over about 160 ns. The clamp starts near |Vtp| above vss, and the amplitude loop takes the tail over well before the clamp's full current. At an operating point the reference sits at the diode and the clamp bounds the gate as before, so the start-up margin of the vco bench is read at the same current.

## Power-up bench

The power_up bench ramps the supply from zero in 100 ns and in 2 us, with the oscillator, the bias block, the pump (en low), the loop filter, the preset (held on through 10 kOhm, as the control logic does at start-up), the monitor and the tank's loads. The band code is 8, the first trial of the band search. Each ramp runs twice. The first run takes long steps until ready rises, while the tail is off, and writes its state there. The second starts from that state with the supply at its level and steps 3.5 ps, about 60 steps a cycle, for 240 ns, and the bench fails unless the differential peak of its last 40 ns agrees with that of the 40 ns before within 2%. A run in which ready never rises within 200 us fails the bench. The oxide peaks are taken over both runs of a ramp.

The figures below are from the schematic, one signoff sim of the bench at each corner.

| Corner | Ramp | Ready (us) | Start over running current | Running current (mA) | Pair (V) | Tuning devices (V) | Bank units (V) |
|---|---|---|---|---|---|---|---|
| tt | 100 ns | 7.78 | 1.005 | 1.59 | 0.96 | 1.20 | 1.24 |
| tt | 2 us | 9.21 | 1.005 | 1.59 | 0.96 | 1.20 | 1.24 |
| ss_hot | 100 ns | 10.90 | 1.010 | 2.04 | 1.03 | 1.15 | 1.10 |
| ss_hot | 2 us | 12.31 | 1.010 | 2.04 | 1.03 | 1.15 | 1.10 |
| ff_cold | 100 ns | 5.34 | 1.151 | 1.28 | 0.95 | 1.25 | 1.37 |
| ff_cold | 2 us | 6.79 | 1.158 | 1.28 | 0.96 | 1.25 | 1.37 |

The start current is the largest tail current averaged over a cycle, and the running current is its mean over the last 40 ns. The running current here is lower than the vco bench's at the preset band because the on lines are still about 0.25 V above their level and vtune about 0.1 V above its preset when the tank starts. The bench took 7 to 9 minutes a corner on a shared machine (8.2 at tt, 8.5 at ss_hot, 6.9 at ff_cold), nearly all of it in the two 240 ns runs, which go in parallel.

At the bench's three corners ready comes 5 to 12 us after the ramp starts, set by the on lines' slew. The sequencer waits for ready itself, with a time-out of 100 us (doc/logic.rst and doc/notes/logic-reset-values.md).

## Limits

The latch has no supply-level sense of its own. With every line commanded off (code 15) it sets as soon as vtune falls below the tap and the bias is up, 0.71 us after a 100 ns ramp at ff_cold (a first run only, not judged). The bench runs code 8 only. Codes 0 and 15 were checked for their ready times alone (13.2 us at ss_hot for code 0 after a 2 us ramp).
