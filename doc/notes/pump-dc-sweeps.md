# The pump bench's DC sweeps

The pump bench sweeps the output from 0.5 to 1.3 V three times and over the floor once. Newton's method failed from the previous point at nearly every point of those sweeps, and ngspice then went through gmin stepping before it found the solution. A run took about 3 minutes at ff_cold on a quiet machine, and the bench's longest run at ff_cold had taken 6.7 minutes in CI.

In one ff_cold mismatch seed the operating point found by gmin stepping was not the one that the circuit reaches. The pump's input (ibias) sat at 0.64 V with almost no current, and the ready detector's inverters sat between the rails, so every figure of that run was void. A transient from a supply ramp of the same netlist starts normally, with ibias at 1.10 V and ready high.

The bench now sets `.option gminsteps=0`, so ngspice goes straight to source stepping, which follows the supplies up from zero as a power-up does. In that seed it finds the normal state. At the nominal ff_cold corner every figure agrees with the run before the change to the printed digits (off_current_na moves from 0.0020 to 0.0023 nA), and the run takes 39 s in place of about 3 minutes (build/work/pump/dbgn and build/work/pump/run_ff_cold, schematic).
