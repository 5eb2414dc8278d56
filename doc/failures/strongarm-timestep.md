# strongarm: timestep too small at a clock breakpoint

## Symptom
The bench stopped with "Timestep too small; time = 1.7125e-07, timestep = 2.5e-23" exactly at the start of a CLK rising edge, after EN had gone low. Trapezoidal or gear integration, abstol, gmin, rshunt and maxord made no difference, and neither did swapping the inputs of the clock-gate NOR. Setting chgtol=1e-16 happened to pass.

## Cause
The step of 2.5e-23 s is about one floating-point unit at 171 ns, so the simulator was stepping onto a pulse breakpoint it had all but reached, not fighting the circuit. ngspice takes the print step as the largest internal step when that is the smaller one, and derives its least step (1e-11 of the largest) and its breakpoint merging from it. The transient was run with a 20 ps print step. We did not trace further why the step collapsed there.

## Fix
Every transient in the bench uses a 100 ps print step, so the largest internal step is 100 ps. A 50 ps step also passed. The adaptive step still resolves the clock and latch edges, and the decision time moved by less than 0.01 ns between 20, 50 and 100 ps.
