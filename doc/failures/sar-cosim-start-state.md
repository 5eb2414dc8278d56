# SAR code at zero before the first clock edge

The DAC must see code 32 from time zero while RSTN is low, but the first scratch runs showed code 0
at the start. With code[5:0] sent straight out of the wrapper, the DAC saw code 0 at the operating
point and for the first 0.2 ns of the transient. With a plain reset value of 32 in sar_cal, it saw
code 0 from 0.1 ns until the first rising CLK edge at 32 ns.

There are two causes, one in each simulator:

- d_cosim drives every output low from its initialisation until the library first reports a
  change, and the operating point is solved in that state.
- Verilator is two-state and starts every flop at zero. Before the first rising CLK edge no
  synchronous reset has acted, so a flop whose reset value is 1 still reads 0.

We made the all-zero state the reset state at both levels:

- sar_cal stores code bit 5 inverted and inverts it again at the port, so its flops at zero mean
  code 32, EN low and DONE low.
- sar_cal_cosim sends code bit 5 inverted, and the ngspice instance inverts it back with `~` on
  that node. The all-low vector that d_cosim drives before the library runs is then code 32.

After the fix the code read 32 from the operating point on, with EN low, in every scratch run.
Without the `~` on the instance line, bit 5 reaches the DAC inverted.
