# strongarm: SR latch loading the latch outputs

## Symptom
In the first cut, the latch outputs LP and LN drove pin A of the two sg13g2_nand2_1 cells of the SR latch directly. With nominal models the bench found an offset of 3.8 mV, and with the input 1 mV below that threshold Q stayed high after a high decision, so the threshold moved with the stored state.

## Cause
The input capacitance of a NAND input depends on its output state through the gate-drain overlap of its devices and the charge on its internal node. The two NANDs always hold opposite states, so LP and LN saw unequal loads in every evaluation, and the imbalance flipped with Q. That is a systematic offset and a hysteresis of a few mV.

## Fix
A kit sg13g2_buf_1 is placed between each latch output and its NAND input (DP, DN). Both buffers are in the same state during reset, so the latch sees equal loads whatever Q holds. The nominal offset fell to the 5 uV resolution of the search, and both signs of a 1 mV overdrive now resolve correctly. The cost is one buffer delay in the decision.
