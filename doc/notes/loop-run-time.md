# Loop: run time of the transistor runs

The whole loop on transistors is about 660 devices and 2900 circuit equations. With ngspice's default sparse solver a 1 ps step cost about 7.5 ms at tt (three Newton iterations a step), so the two ten-cycle runs alone, 70 ns each, took over 15 minutes and the bench as first written ran past its 20 minute budget.

We now set `.option klu` in every deck of the loop bench. On a 1.5 ns slice of the pre-run the transient went from 11.5 s to 7.1 s with the same 1517 time points and the same iteration count. Device bypass (`bypass=1`) saved another 13%, but at ff_cold it left an operating point that needed gmin stepping with 1.4 mA flowing from a forced vtune into a tank that draws 1.4 pA without it, so bypass is not used. The pre-runs were also cut to 7.5 ns (3 ns of start-up and 4.5 ns of frequency measurement, enough for one divider edge), and feedback edges after a pre-run are extrapolated from its last edge and its measured frequency, so that no pre-run has to wait for a second divider edge.

A clean-clone run of `make test` on 2026-12-22 (the one whose times stand in the README) took 79 minutes on 8 cores: about 33 minutes a corner for the loop bench, 37 for loop_offset, 11 for the model bench and 13 to 14 for the vco bench. The loop bench is still over its 20 minute aim, mainly for the settling run's 5 ps steps through the judged microsecond, and the model bench is a minute over its 10 minute aim on a fully loaded machine. These stay open.
