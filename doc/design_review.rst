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
     - the flow's slack rows at slow and fast corners with RSTN's input delay of 31.25 ns
       (flow/constraint.sdc); the sar bench releases RSTN 10 ps after a falling edge and 10 ps
       before the next rising edge in every case, in Icarus and Verilator
   * - 4
     - The model's switching factor had no block run behind it.
     - medium
     - A quad-only run at each corner gives the switching factor.
     - row model_gain at every corner: the model bench's quad run gives a factor of 0.41 to 0.45,
       and the model is within 0.16 dB of conv (doc/model.md)
   * - 5
     - CMFB at ff_cold: the compensation zero moves with the passives' corners against the bench
       load's output pole and can lose 6 degrees.
     - medium
     - 65 degrees at tt and 60 at every corner and code by design.
     - row cmfb_pm at codes 0, 32 and 63 at every corner; the cmfb bench at the passives'
       crossings (ss with bcs and ff with wcs resistors and capacitors, both temperature ends) in
       doc/corners.md
   * - 6
     - CPU time: 28 top runs at 5 minutes each are about 20 minutes on 8 cores before the
       leakage-scaling runs are counted.
     - medium
     - One top run is timed; simulated time is cut where it is slower, never corners or samples.
       The leakage scaling was cut to one 275 ns run with three windows, and the faster start-up
       (doc/failures/startup-bias-order.md) brought RSTN from 970 ns to 407.5 ns.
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
       dgain_db in both orders); bias_err_pct is an abs() in the startup deck, tested from both
       sides in tests/decks.test (startup-known, startup-signs)
   * - 10
     - RSTN may be released before bias and common mode have settled after a fast supply ramp, so
       bit 5 is decided on a dead comparator.
     - medium
     - RSTN must stay low for at least 300 ns after VDD, IBIAS and LO are valid (README), from
       the common-mode recovery of 225 ns at ss_cold; top releases RSTN 307.5 ns after the ramp.
     - top at every corner (pre_pct is read in the clock period before RSTN rises); startup
       rows at 100 ns and 10 us ramps, read 300 ns after the ramp

Review for the drawn core
-------------------------

The plan for the drawn core and the model was reviewed by reading once the first circuit met
every binding row on the schematic. Its findings (11 to 15) and two cases from the review of that
circuit (16 and 17) are listed with the run that covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Once a cell is drawn, a slip planted in its schematic reaches no simulation, and the noise
       bench froze the quad by altering a device by its schematic name, which extraction
       renumbers.
     - high
     - The circuit faults go into the CMFB and the bias, which stay schematic. The quad has one
       bias port for each LO phase, tied to VLO in the analog top; the noise bench ties the LON
       phase's port low instead.
     - fault_circuit (CMFB compensation caps entered in the wrong unit, caught by cmfb_pm);
       fault_circuit_model (the NB diode doubled, which halves the tail current and the model's
       gm, caught by gain at ss_hot: 2.68 dB in a single conv run on a patched copy); nf on the
       extracted core
   * - 12
     - In the core's configuration a listed cell with no layout fails core_gain.
     - medium
     - The core configuration lists only the four drawn cells, and the bench fixture includes the
       CMFB, bias and comparator netlists, which the whole-circuit configuration replaces with its
       own.
     - row core_gain
   * - 13
     - The quad-only run for the model's switching factor injected an IF current, which the
       quad moves to 2.4 GHz.
     - medium
     - Inject at LO + 8 MHz through the transconductor's output impedance and read at 8 MHz.
     - row model_gain; the quad run injects 20 uA a side at 2.408 GHz with the pair in place and
       reads the current into the load at 8 MHz (model/quad.spice)
   * - 14
     - A top run costs about 0.3 s of CPU a simulated ns, so even an instant start-up leaves
       about 5.5 minutes.
     - medium
     - The aim is 6 minutes a top run; the levers used are the start-up repair (RSTN from 970 ns
       to 407.5 ns) and a shorter leakage scaling (275 ns to 131 ns). The extracted core costs
       more, because every finger of a drawn device is its own transistor in the extracted
       netlist: one top run takes 13.4 minutes and whole CI 85 minutes with the model bench,
       the SAR bench and flow and three planted faults, both over their aims. The merged
       extraction (finding 26) then brought one top run to 6.0 minutes and whole CI to 32.
     - the times of one top run and of whole CI in the README
   * - 15
     - Resistor and capacitor corners come only from a corner entry, so the passive crossings
       can't be run with overridden supply and temperature.
     - low
     - tb/crossings.toml includes the whole-circuit configuration and adds the crossing corners;
       `make crossings` runs them outside CI.
     - doc/corners.md
   * - 16
     - Start-up: the outputs sat at VDD until the tail current arrived, collapsed, and recovered
       850 ns after the start of a 100 ns ramp at ss_cold, so RSTN waited 870 ns.
     - medium
     - Faster PB, VRF, VLO and NB, VCMREF's capacitors in the resistor ratio, and the CMFB
       compensation split 2:3 between the rails (doc/failures/startup-bias-order.md).
     - startup rows (read 300 ns after the ramp); top at every corner, released at 407.5 ns
   * - 17
     - Decks named an absolute path of one machine and carried their own kit library lines.
     - low
     - Every deck takes its models and cells from signoff and includes project files by
       relative path.
     - the whole CI run in a clean clone

Review of the release and of the plan beyond it
-----------------------------------------------

The landed release was read for its circuits, benches and layout and for its model, logic, flow
and documents, and the plan for the merged extraction, the assembled core and the tracking mode
was reviewed by reading. Each finding was checked against the files that it names. Findings 18
and 19 concern two benches whose figures could not fail, and finding 20 is covered by crossings
outside CI. Findings 26 and 29 are covered by the merged extraction and the assembled core. Those
of the tracking mode follow with it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - comparator_kick could not fail: each input settled through about 0.72 ns, and the kick was
       read 10 to 30 ns after the falling edge, so a 1 V kick read under 1 uV. The reset kick at
       the next rising edge was outside the window.
     - medium
     - kick_mv is what two positive and two negative decisions leave on the inputs 0.5 ns before
       the next falling edge, against a run with the same inputs and CLK held high. The inputs are
       driven from 870 ohm a side at tt and 945 ohm at ss_cold (rppd into 10 kohm and 1 pF), as
       the mixer's outputs. The peak between the edge and the next decision is kick_peak_mv,
       printed only.
     - row comparator_kick; tests/decks.test: strongarm-kick-held (2 mV left by any one of the
       four decisions, on either pin, reads 2.0 mV), strongarm-kick-zero, strongarm-kick-late
       (4 mV present only while CLK is low reads under 1 uV, and 4.0 mV as the peak) and
       strongarm-slow-kick; strongarm at tt and ss_cold and two mismatch samples at tt on 755827e
       (at most 0.00003 mV)
   * - 19
     - startup_bias read the total supply current, which barely sees PB: a PB error of x % moves
       IDD by about 0.16x %, so PB 30 % short at the first decision passed the 5 % row.
     - high
     - bias_err_pct is the worst error, 300 ns after the ramp against the value 155 clock periods
       later, of five kit probe devices on the bias lines (one tail finger on NB, one DAC unit on
       PB, a copy of the CMFB tail on NC, quarter-size copies of the VRF and VLO replicas with
       their rppd) and of VCMREF.
     - row startup_bias; tests/decks.test: startup-known and startup-signs (PB 10 % short or over
       reads 10 %), startup-each (each of the six outputs alone), startup-worst (two unequal
       errors in both orders), startup-settled and startup-dead-probe; startup at the four
       corners with 100 ns and 10 us ramps on 755827e (at most 0.21 %, VCMREF at ss_cold); the
       bias needed no change
   * - 20
     - The README's port table allowed any load of at most 1 pF and at least 10 kohm, but every
       bench used 1 pF and 10 kohm, and the CMFB zero was placed on that load's pole. An open
       load halves the output pole and moves PCM.
     - medium
     - Every deck that loads the outputs takes the load from the parameters cload and rload, the
       specification's 1 pF and 10 kohm by default. `make crossings-load` runs conv, cmfb at codes
       0, 32 and 63, and startup at the four corners with 0.5, 1 and 2 pF, each with 10 kohm and
       open (1 Gohm). The README states the specification's load and the range that holds, and
       the datasheet only that range.
     - Corners and crossings, section Baseband load: `make crossings-load` on 7535c99. Every
       case holds except cmfb_pm at ff_cold with 2 pF and an open load (54.1 deg at code 32), so
       the stated range is 0.5 to 2 pF with 10 kohm, or 0.5 to 1 pF with 10 kohm or more. The
       CMFB was not mended.
   * - 26
     - signoff's extraction keeps one transistor a finger and one for each shorted dummy (327 in
       the core against 47 in its schematics), so one extracted top run took 13.4 minutes and
       CI 85.
     - high
     - layout/extract.tcl writes each drawn cell's netlist with capacitance only and parallel
       devices merged (the assembled core has 76 devices), flattened first so that every device
       keeps its own junction areas (doc/failures/merged-extraction-hierarchy.md); the cells'
       `extracted` keys name these netlists, and signoff's lvs and pex checks accept them.
     - conv at tt on both extractions (8.54151 and 8.54152 dB, 1.6435 mA in both); one top run
       at tt alone, 358 s of CPU on 964a51a against 13.4 minutes before; whole CI on 964a51a in
       31.8 minutes with SIGNOFF PASS for both configurations (README)
   * - 29
     - Listing the assembled core as the drawn cell takes the model's block runs, which
       instantiate the leaves, off the extracted cells, and the schematic reads 0.9 dB above the
       extracted core at ss_hot.
     - high
     - The four leaves stay listed with their own layouts and merged extractions for the block
       runs, and core is listed beside them for every bench that instantiates it. The block runs
       carry the assembly's wiring capacitance on the nets that they have, read from the
       extracted core less its leaves (model/wiring.tcl, tested in tests/model.test).
     - row model_gain on the assembled core (0.12 to 0.14 dB in CI on 964a51a); core_gain and
       every binding row on the assembled core in signoff/core.toml and signoff/papillon.toml,
       SIGNOFF PASS in the same run

The findings on the model, the logic and the tracking mode were covered with the tracking loop.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The model's DC path used r_dc read with ideal sinks in place of the quad (about 880 ohm),
       while top's own scaling run read 720 ohm with the quad switching, so the model's LSB and
       offset per code were about 1.7 dB large and no row saw it.
     - medium
     - The quad block run reads r_dc with the LO switching and a 10 uA step into OUTP, as top's
       scaling window does, and the model bench runs the same reading on the whole core
       (model/rdc.spice).
     - row model_rdc (rdc_err_pct at most 10 %): 0.031 to 0.053 % over the four corners
       (model 673.8 to 783.1 ohm against 673.4 to 782.7 ohm), CI on a95d4c0
   * - 22
     - fault_circuit_model was caught by the transistor row gain, so the model bench never ran
       on the patched copy, and nothing showed that the slip moves a figure of the model.
     - medium
     - A project row on the model's own gain, at least 5 dB like the gain row, and a second
       fault entry with the same NB patch that must fail it.
     - row model_own_gain (6.88 dB worst, ss_hot); fault_circuit_model_own_gain caught by it
       (2.55 dB at ss_hot), CI on a95d4c0
   * - 23
     - The SAR flow's DRC count came from the platform's minimal deck (77 rule outputs against 491
       in the maximal one), while the documents said that only density rules were left out.
     - medium
     - flow/flow.tcl runs the platform's maximal deck with its density rules off (475 rule
       outputs) on one thread, and prints the deck's name and its number of rule outputs.
     - row flow_violations, 0 on the SAR with its tracker, CI on a95d4c0
   * - 24
     - tb/sar/sar_tb.sv accepted two codes for every non-integer ideal code, so a SAR that rounds
       the wrong way passed all 405 cases.
     - medium
     - Every case requires exactly the code that the comparator gives (the ideal code rounded
       down, clipped to 0 and 63); the ends sit 0.005 code off the thresholds, 409 cases.
     - row sar_bench, 0 in CI on a95d4c0; a SAR rounding up failed 393 of 409 cases (8 of 405
       on the old bench)
   * - 25
     - A misspelt or missing model parameter silently kept its design value.
     - medium
     - The model takes its parameters from one file or from the switch +design_values; a
       missing, repeated or unknown name, a garbled value, no parameters, or a file together
       with the switch stop it with an Error line, in the SV and in model.tcl and residual.tcl.
     - tests/model.test: a misspelt, a missing and a repeated name fail, the switch runs
   * - 27
     - A gear shift stepped twice: the fast state copied into the slow one was at least J - T, so
       the slow rule fired on the next decision.
     - high
     - A gear shift clears the slow path's count and sets the fast estimate on the new code, and
       any code move clears the count. A rule that let a shift go only the way of the last move
       was removed, because no test caught it and it cannot act with the present RATE table.
     - row track_bench (every shift moves the code once and then no move for the hold-off);
       fault_track (the shift that leaves the code in place) caught; moves per gear shift 1 in
       every model record. The rule on a shift's direction was removed because no test caught
       it. With the present RATE table the slow path steps first after every reversal, and
       `make sar` gives the same tracking bench logs with and without the rule in Icarus and
       Verilator (0 failures). The model records were not rerun, as the rule never acted.
   * - 28
     - Decisions are correlated: with no signal every decision has one sign, so a fast filter
       crossed J in about 20 decisions and the code hunted by two LSB, and a 10 kHz baseband
       signal held one sign for 800 decisions.
     - high
     - The fast estimate leaks towards the code and a slow step keeps it where it is, so one-signed
       decisions reach J only after the slow path has walked J codes; the RATE table was set from
       the records (doc/failures/tracker-rate-hunting.md, doc/failures/tracker-leak-rounding.md).
       RATE 3 takes 1024 net decisions a step.
     - track_bench (no signal: one move a slow period, no shift); `make records` on 200b05e: no
       gear shift with no signal or with 4 mV of random data at any RATE, RATE 3 within its limit
       cycle under a 10 kHz tone of 1 to 20 mV
   * - 30
     - A tone locked to CLK (8 MHz is fclk/2) is sampled at two phases, so the loop holds anywhere
       within A sin(phase) of the offset.
     - medium
     - The loop holds its code under a locked tone and never runs away; the datasheet states the
       locked-tone residual apart from the unlocked one.
     - track_bench (8 and 4 MHz at three phases, each RATE); `make records` on 200b05e: at most
       9.0 mV under 10 mV tones at 8 and 4 MHz over phase, no shift while holding
   * - 31
     - The transistor tracking run as first planned (calibration from the ramp, a tone, the step,
       full recovery) is about 5.5 us and 33 minutes of CPU.
     - medium
     - tb/track.spice starts from the settled supply, steps the leakage right after DONE and
       ends 2 us after the start, with the bench's minutes set to 45; full recovery is the
       model's.
     - rows track_residual (0.83 mV) and track_settle (390 ns) at tt, CI on a95d4c0; 739 s of
       CPU alone (README)

Review of the plan for linearity, the remaining cells and the start-up
----------------------------------------------------------------------

The plan's last four sections (linearity, the remaining cells drawn, the start-up and the
analog top drawn) were reviewed by reading and hand calculation once the tracking mode had
landed. Findings 33 and 34 are covered by the resized core. Findings 32 and 35 belong to the
drawing of the CMFB amplifier, the comparator and the bias, and are covered there, not yet here.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The start-up aids first planned act on the wrong current: PB settles within the ramp, so
       the DAC units pull the outputs up while the pair waits for VRF to charge its coupling
       caps, and pulling PCM to VDD or clamping it leaves the outputs to slew back for hundreds
       of ns.
     - high
     - Hold the DAC's current off until the pair and the quad conduct, hold the OTA's error at
       zero and preset PCM while the aid acts, with no state that an operating point can leave
       set; the startup bench runs the 100 ns ramp with the LO running.
     - not yet covered: it is built with the drawn CMFB amplifier, comparator and bias, and
       stands in signoff/pending until then
   * - 33
     - The tail's return ran through two metal1 spines 1 um wide and about 145 um long to one
       VSS pin (about 12 ohm), while NB's diode sat in the bias cell on the bench's ground, so
       the tail's source rose about 14 mV over the diode's in silicon, which a capacitance-only
       extraction can't see.
     - medium
     - The tail is biased by a 25 uA current on NB into a slave diode MD beside it in gm_pair.
       The core's VSS leaves from a metal5 pin at the pair's tail plates, under TopMetal1, and
       VDD from a TopMetal1 plate over the load's rail and the DAC's ring, with a metal5 and
       TopMetal2 strap up to the bleed; no supply current runs in a long metal1 line.
       layout/supply_res.tcl reads each supply path's resistance from the drawn geometry and the
       kit's sheet and via resistances.
     - `make supply` on b2e8198: the pair's return current 1.8477 mA with the drawn wiring
       against 1.8482 mA with ideal supplies, -0.024 % (README, Core assembly); DRC and LVS of
       gm_pair and the core in signoff/core.toml
   * - 34
     - The linearity plan let RL rise and kept 0.3 V for CT at code 0, ss_cold, but CT was
       already 0.28 V below VDD there, and a leg bias raised to 0.9 mA with the units scaled
       would leave about 0.20 V.
     - medium
     - RL stays. The pair's gain comes back from current bled into IP and IN, so the quad, the
       load and the DAC keep their 0.6 mA leg bias and CT stays where it was. flat prints VDD
       less V(CT) at code 0 as ct_room_v, and the project's row ct_room holds it at 0.2 V or
       more at every corner.
     - row ct_room; tests/measure.test flat-ct-room (0.25 and 0.5 V in both orders of the code 0
       and code 63 files) and flat-ct-room-missing
   * - 35
     - One analog configuration for each of the three remaining cells would re-sign the core for
       the cmfb and startup benches and add 10 to 15 minutes of CI.
     - low
     - One configuration of kind analog for the three cells, with the core's cells unlisted
       there.
     - not yet covered: it comes with the drawn CMFB amplifier, comparator and bias
   * - 36
     - A 1 ns supply step leaves the common mode unsettled at 300 ns (ss), and 10 kohm across
       the outputs leaves it unloaded.
     - low
     - Documents: 300 ns for ramps of 100 ns or longer, 10 kohm to VSS.
     - none
