# vlnggen reports success on a failed build

`ngspice vlnggen` returns exit status 0 when Verilator or the C++ compiler fails (checked with a
syntax error in sar_cal.sv). A make rule that trusts the status leaves the old library in place,
and the benches then run stale logic without any message.

The cosim rule removes build/sar_cal.so before the build and tests that a new one exists after it,
so a failed build stops make.
