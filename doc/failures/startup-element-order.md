# startup: timestep too small at ff_cold, set by the order of the extracted netlist

## Symptom
CI on 81fb3a3 failed startup_bias and startup_cmfb: the run at ff_cold with a 100 ns ramp stopped with "Timestep too small; time = 4.47455e-08, timestep = 2.5e-20: trouble with node vdd", with the supply at about 0.59 V. The same circuit had passed on 964a51a. The two merged extractions held the same elements, but Magic had written the coupling capacitors in another order, and the run passed with the old order and failed with the new one (`signoff sim signoff/papillon.toml startup --corner ff_cold --samples 0 --at tramp=1e-7`, about 3 s to the failure). A tighter reltol, maxord 2 and gminsteps made no difference; trapezoidal integration, chgtol=1e-16, trtol=1 and rshunt=1e12 each passed.

## Cause
Part way up the ramp every device on some nodes is still off, so those nodes are held only by capacitance and the matrix is close to singular. Whether the solver gets through then depends on the pivot order, which follows the order of the netlist's elements. Tying the extraction's cap-only nets to VSS through 1e12 instead of 1e15 ohm did not help, so the weak nodes are in the circuit, not floating metal. We did not trace which nodes they are.

## Fix
- The startup deck sets `rshunt=1e12`, a 1 Tohm shunt on every node (1.3 pA at 1.32 V). At the four corners and both ramps it gave the same figures as before to the printed digits (startup_bias 0.208 %, startup_cmfb 1.69 mV at ss_cold), with the old, the new and the sorted element order.
- layout/extract.tcl sorts the coupling capacitors by their nets and numbers them again, so every build writes the same netlist and CI runs the circuit that was checked.
