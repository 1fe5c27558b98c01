# Long-run loop: steps taken back behind Icarus, and feedback edges that Icarus lost

The long-run loop (`benches/long_loop.py`) runs the control logic in Icarus through d_cosim beside a behavioural loop in ngspice. Four faults showed up while it was built, each in the first runs at the logic bench's nominal values. None is a fault of the logic.

## The oscillator's step bound rejected its own steps

The first oscillator was a Verilog-A phase integrator that bounded each step with `$bound_step` to end 0.5 ps past its next feedback edge. ngspice hands an OSDI step bound to the truncation check, which rejects any step longer than the bound computed at its own end. A step that ends just short of an edge (one that lands on a reference edge, for example) computes a bound of a few picoseconds there and is thrown away, and in lock the feedback edge sits a few picoseconds from the reference edge in every cycle. So the oscillator is now XSPICE's digital oscillator (`d_osc`), which integrates the divided phase at every time point and queues its next edge as an event, so a time point lands on the edge itself. The divider delay is its rise delay.

## Rejected steps went back behind Icarus

Icarus can't go back in time. When ngspice rejects a step after the logic has already run to its end, the shim prints "time reversal in Icarus Shim VPI" and the logic stops answering (the harness log ended at 7.6 us of a 40 us run, with the pump still driven). Two causes were found and removed:

- XSPICE cuts trtol to 1 when A devices are present, so the truncation check rejected steps around every pump pulse. The deck sets `xtrtol=100`. The loop is linear between events, whose breakpoints and the 10 ns largest step hold its error down; the comparison run below measures what that costs.
- The pump's floor and ceiling were gated with min and max over 10 mV. Newton failed at the kink when the pump drove vtune into its floor (band forced from 8 to 4 at ready: 27 reversals in 20 us). A tanh over 20 mV ran the same 30 us with none.

## Icarus lost feedback edges

The first cold start searched 8, 4, 6, 5 and closed on band 6, since the logic read +16 edges at band 8 where ngspice gave the detector 66 more feedback edges than reference edges in that window. Counting fb_clk's rising edges inside the harness found 1037 of ngspice's 1086. Two mechanisms lost them:

- d_cosim's default output delay is 1 ns, and Icarus runs up to that far ahead of ngspice. An input edge that arrives behind Icarus's time is dropped. The deck sets `delay=1e-12`, after which Icarus counted 7678 of 7679 edges and COUNT read 65 for 65.7 expected.
- The harness generated the reference itself, and a feedback edge that reaches Icarus at the time of one of its own events is lost too. With band 8 at 0.2 % above 4.80 GHz the feedback edges walk through the reference edges, and 7 of 1537 coincided and vanished, so COUNT read -2 for +2.05. The reference now comes from a second `d_osc` in the deck (held at 1 Hz while a case stops it), and the harness keeps no clock or timer of its own. COUNT then read 2 and -5 for +2.05 and -5.12.

Icarus also takes an input change at its last event time rather than at ngspice's, so the harness logs no edge times. Edge times come from ngspice's `eprvcd` of the detector's own digital inputs, at 1 fs.

## Speed and accuracy

With the logic in the loop the deck runs 210 to 375 model microseconds a wall minute on one core (logic bench cases of 50 to 420 us, one or two runs beside it), and a 1 ms cold start took 3.8 minutes. About half of that time is the logic: 100 us of a locked case took 23.5 s with it and 10.5 s with band, en and preset held by constant digital sources. The edge times were compared with a run of the same deck at a largest step of 10 ps in place of 10 ns, in the logic bench's case with the band forced one step high (closing at 10 us on band 9 with the lines slewing, 30 us in all); the figures are in long-loop-edges.md.
