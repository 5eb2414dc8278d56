Design review
=============

The plan was reviewed once before design work, by reading and hand calculation against the
specification and the kit's data, and then fixed. Each finding is listed below with the test or
run that covers it. Findings 8 to 10 came from a second reading of the plan and were checked by
simulation where a bench exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gain at ss_hot: 4.5 mS of gm into about 600 ohm, less 1 dB of switching and 0.6 dB of RF
       coupling loss, gives 3.6 to 4.4 dB against the 5 dB limit.
     - high
     - Tail 1.2 mA, M1/M2 60u/0.13u (7.4 mS at ss_hot), RL raised from the plan's 850 ohm to
       1.1 kohm because the sine LO's switching loss was larger than budgeted (doc/failures).
     - rows gain, function and function_tt; conv and top print the gain at every corner
   * - 2
     - Verilator is two-state: with RSTN low from time zero an asynchronous reset never acts, the
       SAR sits at code 0 during the leakage scaling and pre_pct is scaled against the wrong code.
     - high
     - Synchronous reset; the reset state is the all-zero state of the flops and of d_cosim's
       outputs (code 32, EN low). The top deck voids its run with an Error line unless the code is
       32 and EN is low in every scaling run and pre_pct is within 0.5 of leak.
     - top's guard; tests/guard.sh plants a reset code of 0 in a copy and checks that the guard fires
   * - 3
     - RSTN released asynchronously: flops can disagree on the first edge and leave a +17% offset
       untrimmed.
     - medium
     - RSTN is synchronous to CLK, released after a falling edge, and timed with half a period
       of input delay.
     - open: the flow's slack rows and the sar bench, not built yet (signoff/pending)
   * - 4
     - The model's switching factor had no block run behind it.
     - medium
     - A quad-only run at each corner gives the switching factor.
     - open: row model_gain, not built yet (signoff/pending)
   * - 5
     - CMFB at ff_cold: the compensation zero moves with the passives' corners against the bench
       load's output pole and can lose 6 degrees.
     - medium
     - 65 degrees at tt and 60 at every corner and code by design.
     - row cmfb_pm at codes 0, 32 and 63 at every corner
   * - 6
     - CPU time: 28 top runs at 5 minutes each are about 20 minutes on 8 cores before the
       leakage-scaling runs are counted.
     - medium
     - One top run is timed; simulated time is cut where it is slower, never corners or samples.
       The leakage scaling was cut to one 275 ns run with three windows. One top run still takes
       9.3 minutes and CI 42 minutes on 8 cores, because RSTN must stay low for 870 ns while the
       common-mode loop recovers from the supply ramp; a faster recovery is the remaining cut.
     - the times of one top run and of whole CI in the README
   * - 7
     - The DAC range is -32 to +31 units: 17% leakage plus 3 sigma of mismatch needs about 29.
     - low
     - The range is stated as -24% to +23.25%.
     - row offset_mc at leak = +17
   * - 8
     - The leakage scaling absorbs each sample's mismatch: scaled to a total offset of 17%, a
       sample with 12% of its own offset gets only 5% of leakage, so the DAC range is never tested.
     - high
     - The leakage is scaled so that the change in offset current between leakage off and on, in
       the same sample at code 32, is {leak}% of leg bias; the sample's own offset stays on top.
     - top (pre_pct is that change); row offset_mc
   * - 9
     - Signed error figures pass rows that have only an upper limit (a residual of -40 mV against
       20 mV).
     - high
     - offset_mv, vcm_err_mv, dgain_db and bias_err_pct are magnitudes, taken before any worst is
       picked; gain_err_db will be too.
     - tests/measure.test (a known negative offset and common-mode error read as magnitudes;
       dgain_db in both orders); bias_err_pct is an abs() in the startup deck, whose own test is
       listed in signoff/pending
   * - 10
     - RSTN may be released before bias and common mode have settled after a fast supply ramp, so
       bit 5 is decided on a dead comparator.
     - medium
     - RSTN must stay low for at least 870 ns after VDD, IBIAS and LO are valid (README), from
       the common-mode recovery of up to 0.75 us at ss_cold; top releases RSTN at that minimum.
     - top at every corner; startup rows at 100 ns and 10 us ramps
