# papillon-mix

papillon-mix is a 2.4 GHz double-balanced CMOS downconversion mixer for IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -20 to 85 C) that trims its own output offset when the receiver wakes
up. A Gilbert cell with a split PMOS load takes a 6-bit offset-binary PMOS current DAC into one
leg against a fixed mid-scale source in the other (code 32 is null, range -24% to +23.25% of leg
bias). A successive-approximation loop, closed through a StrongARM comparator on the baseband
outputs, finds the code in 7 cycles of the 16 MHz calibration clock. With TRACK high, a
gear-shifting loop then keeps the code on the offset while the receiver runs. The differential load is
rppd, not PMOS output resistance, so gain and swing stay flat across codes. The transconductor's
pair runs at 1.4 times the leg bias, because PMOS sources bleed 0.25 mA into each of its drains,
and a 100 ohm rppd between the sources of its split tail degenerates it, for linearity at the
same gain. The core (transconductor, quad, load and DAC) is drawn with Magic scripts and
simulated extracted; the CMFB amplifier, bias and comparator are schematics.

```
 VDD ─┬─────────────────────┬──────────────────────────────┬──────────────┐
      │ load: PMOS halves   │ dac: 63 binary + 32 mid-scale │ bias         │ cmfb: 5T OTA,
      │ gate PCM            │ units, unselected into CT     │ IBIAS ─► NB  │ rppd + cap_cmim
 OUTP ●──RL──CT──RL──● OUTN                                 │ NC PB VRF    │ CMS, VCMREF ─► PCM
      │  RS──CMS──RS │                                      │ VLO VCMREF   │
      quad: M5..M8, LO AC-coupled, VLOP, VLON from VLO      └──────────────┘
      gm_pair: M1/M2, RF AC-coupled, bias VRF, split tail M0P/M0N with RD between the sources,
               slave diode MD on the NB current, bleed MBP/MBM into IP/IN
 VSS ─┘
 OUTP/OUTN ─► strongarm (EN, CLK low evaluates) ─► Q ─► sar_cal + tracker (TRACK, RATE) ─► D[5:0] ─► dac
```

## Results

The figures are from one whole CI run, `.ci/run` in a clean clone of commit 5a4692f (51.5 minutes
on 8 cores, SIGNOFF PASS for signoff/core.toml and for signoff/papillon.toml, all six planted
faults caught and the top bench's guard fired on its planted reset code). "Extracted" means the
assembled core (gm_pair, quad, load and dac placed and wired in one drawn cell) from its merged
extraction, with the CMFB amplifier, bias and comparator from their schematics; signoff's table calls such a mixed netlist "schematic". Worst over the four
corners, both leakage signs and, where marked, the 10-seed mismatch set at tt. The specification's
rows are read with TRACK low; the tracking rows and ct_room are the project's own. The datasheet
(doc/datasheet.md) gives the typical values too.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| residual offset after trim, corners | at most 20 mV | 4.35 mV | ff_cold, leak -17 | extracted |
| residual offset after trim, mismatch set | at most 20 mV | 5.62 mV | tt, leak +17, sample 7 | extracted |
| calibration cycles | at most 8 | 7 | every top run | extracted |
| IF gain after calibration, typical | at least 5 dB | 7.46 dB | tt, leak +17 | extracted |
| IF gain after calibration, corners | at least 5 dB | 6.15 dB | ss_hot, leak +17 | extracted |
| output common mode from VCMREF, downconverting | at most 30 mV | 0.84 mV | ss_cold, leak -17 | extracted |
| conversion gain, code 32 (gain, and core_gain in the core's configuration) | at least 5 dB | 6.26 dB | ss_hot (8.04 dB at ff_cold) | extracted |
| gain change, codes 0 and 63 | at most 0.5 dB | 0.076 dB | ff_cold | extracted |
| supply current, 1.2 V, 27 C, tt | at most 3 mA | 2.37 mA | tt | extracted |
| CMFB phase margin, codes 0, 32, 63 | at least 55 deg | 70.0 deg | ff_cold, code 32 | extracted |
| bias after a supply ramp, worst of the bias lines' probe currents and VCMREF | at most 5 % | 0.20 % | ss_cold, 100 ns ramp | extracted |
| output common mode 300 ns after a supply ramp | at most 30 mV | 5.10 mV | ss_cold, 100 ns ramp | extracted |
| IIP3 at -30 dBm a tone (stretch, printed only) | at least -5 dBm | -4.91 dBm | tt | extracted |
| DSB noise figure (stretch, estimate) | at most 18 dB | 14.8 dB | tt | extracted |
| supply less V(CT) at code 0, the DAC units' headroom (ct_room) | at least 0.2 V | 0.287 V | ss_cold | extracted |
| model gain against the transistors | at most 0.5 dB | 0.15 dB | tt | model against extracted |
| model DC transresistance against the whole core's (model_rdc) | at most 10 % | 0.055 % | ss_hot | model against extracted |
| model's own conversion gain (model_own_gain) | at least 5 dB | 6.12 dB | ss_hot | model |
| SAR bench failures, Icarus and Verilator | 0 | 0 | 409 cases each | model and RTL |
| tracking bench failures, Icarus and Verilator (track_bench) | 0 | 0 | 82 cases each | model and RTL |
| outputs unknown after reset, Icarus, TRACK high | 0 | 0 | 9 outputs | RTL |
| logic flow routing, antenna and DRC violations (maximal deck, density rules off) | 0 | 0 | SAR and tracker | logic layout |
| logic setup slack, 5 % derate | at least 0 ns | 4.93 ns | slow (5.69 ns fast) | logic layout |
| logic hold slack, 5 % derate | at least 0 ns | 0.24 ns | fast (0.58 ns slow) | logic layout |
| tracking: residual at the end of the run, RATE 0 (track_residual) | at most 20 mV | 0.84 mV | tt | extracted |
| tracking: step to residual under 20 mV for good, RATE 0 (track_settle) | at most 1260 ns | 407 ns | tt | extracted |
| comparator decision for 1 mV (budget) | at most 3 ns | 1.30 ns | ss_cold | schematic |
| comparator kickback left at the next decision (budget) | at most 1 mV | 0.000002 mV | tt and ss_cold | schematic |
| comparator sigma(Vos) (budget) | at most 3 mV | 2.19 mV | tt, 10 samples | schematic |

The tracking run (track bench) calibrates against +6 % of leg bias, then takes a further 6 % step
right after DONE with TRACK high and RATE 0 and a 6.11 MHz tone of 4 mV at the outputs: 8 code
moves and one gear shift, 9 codes in all, IF gain 7.51 dB with tracking on. The model's records
at each RATE are in doc/records.md and the datasheet's Tracking section.

The planted faults were caught as follows: fault_circuit by cmfb_pm (34.1 deg at ff_cold),
fault_logic by sar_bench (818 failures), fault_track by track_bench (466 failures),
fault_circuit_model by gain (3.22 dB at ss_hot), fault_circuit_model_own_gain by model_own_gain
(3.10 dB at ss_hot) and fault_layout by LVS of dac and core in signoff/core.toml.

The leakage reached 16.72 to 16.95 % of leg bias before trim in every top run (pre_pct). The
whole table, every value and its run folder are in build/signoff/papillon/spec/ after
`make test`. DRC, LVS and core_gain at every corner on the assembled core are signed in
signoff/core.toml (SIGNOFF PASS in the same run). The IIP3 stretch row is met at tt by 0.09 dB on
the resized transconductor (doc/failures/iip3-linearity.md, attempts 4 and 5), short of the aim
of -4 dBm. The one open item in signoff/pending is a load outside the specification's: with an
open output load the CMFB margin falls under 55 deg at ff_cold and tt (doc/corners.md).

## Layout

![The assembled core: quad at the top, the pair upside down below it, then load and dac](doc/plots/core_layout.png)

The picture is generated from build/layout/core.gds by layout/picture.py (`make picture`). Each
leaf is one Magic Tcl script in layout/ that places the kit's own device generators and wires
them by coordinates, and layout/core.tcl places the four leaves and draws the wires between them.
DRC (the kit's KLayout deck) and LVS are signoff's, in signoff/core.toml. Every bench simulates
the project's own extraction (below). Sizes, wiring and merged device counts are from the core's
configuration in CI on 5a4692f, and the transistor column is the count of signoff's own
extraction (`signoff extract` without the `extracted` keys), one per drawn finger and shorted
dummy.

| Cell | Size (um) | Transistors, signoff's extraction | Devices, merged extraction | Wiring (fF) | Matching |
|---|---|---|---|---|---|
| gm_pair | 76.4 x 75.5 | 143 | 17 | 349 | M1/M2 in 2-finger units ordered D ABBA ABBA ABBA ABBA D; M0P/M0N in two rows of 10-finger devices, A B B A over B A A B, with MD and MBN beside them between dummies; RD on the axis; MBP and MBM mirrored about MBD in one well with dummies; coupling caps and bias rppd beside the pair |
| quad | 60.8 x 43.1 | 20 | 9 | 104 | halves in a mirrored row D M5 M6 M7 M8, M8 M7 M6 M5 D, LO feeds and bias rppd as mirror images |
| load | 44.0 x 35.3 | 36 | 15 | 85 | PMOS halves in four devices each, A B B A A B B A with dummies, RL and RS as interleaved segments with dummies |
| dac | 45.0 x 51.6 | 195 | 45 | 352 | 95 units in one 5 x 19 common-centroid array (layout/dac_pattern.py) inside a ring of 52 dummies, switches and kit inverters below |
| core | 87.0 x 214.2 | 394 | 85 | 966 | the four leaves on one vertical axis, every wire pair drawn as mirror images |

The device counts of the merged extraction include its resistors and capacitors.

### Merged extraction

signoff's own extraction keeps one transistor for each drawn finger and each shorted dummy, which
made an extracted top run take 13.4 minutes. layout/extract.tcl (`make pex`, part of `make all`)
extracts each drawn cell with capacitance only and Magic's `ext2spice merge conservative`, which
makes parallel devices of equal W and L on the same nets one instance with M. The kit's MOS
passes M to the device as its multiplier and scales the mismatch sigma with it, so a merged group
keeps the composite device's statistics. The cell is flattened first, so that every device keeps
its own junction areas and the kit's rppd is recognised (doc/failures/merged-extraction-hierarchy.md).
A net that only capacitors touch is tied to VSS through 1e15 ohm, and the .subckt line takes the
schematic's port order. Each drawn cell's `extracted` key names build/pex/CELL.spice, and signoff
checks that it matches the schematic and holds Magic's capacitance (the figures above).

Before the core was assembled, conv at tt gave the same figures on both extractions: 8.54151 dB
and 1.6435 mA on signoff's own (commit 2d02d34, 203 s of CPU) and 8.54152 dB and 1.6435 mA on the
merged one (75 s), each `signoff sim signoff/papillon.toml conv --corner tt --samples 0 -j 1`
with two other runs on the machine. On the assembled core conv read 8.507 dB at tt before the pair
was redrawn for the split tail and the bleed, and 7.559 dB with 2.366 mA after it
(`signoff sim signoff/papillon.toml conv --corner tt --samples 0` on commit cdbaaaf).

### Core assembly

layout/core.tcl reads the four leaves' GDS, places them as subcells of `core` and draws only the
wires and pins between them. The leaves are stacked on the axis x = 0, from the bottom: dac, load,
gm_pair turned upside down, quad. Turning the pair over puts its tail rows next to the quad and
its drain straps about 26 um below the quad's IP and IN buses, so those two nets are joined by two
equal metal4 wires 2 um either side of the axis. Each wire crosses the other net's strap in the pair and its bus in the quad, so IP and
IN see the same crossings. The LO caps sit on the top edge, where LOP and LON are TopMetal1 pins
over the caps and VLOP and VLON are metal2 pins between them.

OUTP and OUTN leave the quad's buses outwards on metal3 and run down metal4 risers at x = -40
and +40 um beside the pair, tapping the load's straps and the dac's output line. Their pins are
at the dac's level on the left and right edges. The other pins are on the edges (NB, VRF and RFP
on the left; RFN, PB, PCM and CMS on the right), except CT, which stays on its riser, and D[5:0]
on the bottom edge.

The supplies run in upper metal, and no supply current runs along metal1 for more than a few um.

- VSS: the tail current leaves the pair's metal5 plate over the tail rows (11 um wide, with
  TopMetal1 over it) at the VSS pin on the left edge, level with the tail rows. Metal3 to metal5
  leave a 10 um slot on the axis for the IP and IN wires, which TopMetal1 bridges. A 2.7 um metal5
  strap down the left edge, outside the OUTP riser, joins the load's tie row and the dac's
  inverter rail to it. The quad's ring drops onto the pair's tie row.
- VDD: the pin is on the right edge of a plate stacked from metal1 to TopMetal1 over the dac's
  ring and the load's rail (5.7 um high). The dac's rows reach the plate through six metal4
  columns. A 2.7 um metal5 strap with TopMetal2 over it takes the bleed current up the right
  edge to the pair's TopMetal1 bar (3.45 um wide) over the bleed row.

`tclsh layout/supply_res.tcl` gives the wiring resistance of each supply path from the drawn
coordinates, with the kit's typical sheet and via resistances. Each figure is the mean drop over
the group's sources divided by its current. The script reads the bleed's finger count
(`bleedFingers`) from layout/gm_pair.tcl and the dac's VDD columns (`vddColumns`) from
layout/dac.tcl. The other lengths and widths are its own copies of the layout scripts'
coordinates and must be changed with them. The figures below are from
`make supply` on commit b2e8198.

| Path | From | To | Resistance (ohm) |
|---|---|---|---|
| tail_vss | M0P and M0N sources | VSS | 0.141 |
| load_vdd | load PMOS sources | VDD | 0.208 |
| dac_vdd | dac unit sources | VDD | 1.192 |
| bleed_vdd | MBP, MBM and MBD sources | VDD | 1.617 |

The supply bench (tb/supply.spice, run by `make supply` outside CI) puts each path's resistance
in series with its leaves' supply pins and reads the pair's return current (both tail halves, MD
and MBN) in one operating point with ideal supplies and one with the wiring, at code 32 with LO
and RF quiet. On commit b2e8198 at tt it read 1.8482 mA ideal and 1.8477 mA wired, an error of
-0.024 % against an aim of within 2 %. The quad's, load's and dac's
VSS pins stay on the ideal ground. Each path carries only its own group's current, as in
supply_res.tcl, so the drop that another group's current makes on a shared piece (the VDD
plate's run to the pin) is left out.

The assembly adds the capacitance below to each signal net. These figures are the sum of every
capacitance on the net in `signoff extract signoff/core.toml core gm_pair quad load dac`, core
less leaves, on the layout of commit cdbaaaf. The merged extraction (model/wiring.tcl, which the
model's block runs use) reads the same added capacitance. The quad's gate nets carry no label in
the merged extraction, so they are left out.

| Net | Leaves (fF) | Core (fF) | Added by the wiring (fF) |
|---|---|---|---|
| IP | 61.37 | 64.79 | 3.42 |
| IN | 58.90 | 62.32 | 3.42 |
| LOP | 5.52 | 5.89 | 0.37 |
| LON | 5.52 | 5.89 | 0.37 |
| OUTP | 65.72 | 93.75 | 28.03 |
| OUTN | 56.26 | 79.10 | 22.83 |

Before the tail's VSS plates had their slot, the IP and IN wires lay between two plates and the
assembly added about 15 fF to each. The outputs' risers now run beside the supply straps, VSS on
the left beside OUTP and VDD on the right beside OUTN, which adds 5 fF more to OUTP than to OUTN.
The leaves' own difference between IP and IN (the quad's IP bus lies next to its VSS shield) and
between OUTP and OUTN (the dac's switch row and output lines) is larger than the assembly's. With
the core listed, every bench that instantiates the core simulates the assembled core:
`signoff sim signoff/core.toml conv --corner ss_hot --samples 0` gave a conversion gain of
7.028 dB on commit 7aba7ef against 7.063 dB on 2d02d34, the leaves without their wiring, so the
wiring costs 0.036 dB at ss_hot. The supply current was 1.557 mA in both.

The four leaves stay listed with their own layouts and merged extractions for the model's block
runs, which instantiate them by name. Each block run carries the assembly's wiring as a
capacitor to ground on the nets it has, read from the extracted core less its leaves, so that
model_gain compares like with like (doc/model.md).

## Use

```
make test      # everything CI runs: netlists, layout, d_cosim library, measurement tests, signoff run
make sim       # the whole circuit (top) at the typical corner, printing its figures
make layout    # the four drawn cells' GDS and the assembled core's in build/layout/
make pex       # their merged extractions in build/pex/, which the benches simulate
make picture   # doc/plots/core_layout.png from that GDS
make crossings # the block benches at the range crossings, outside CI (doc/corners.md)
make crossings-load # conv, cmfb and startup at the baseband load's ends, part of make crossings
make sar       # the SAR's self-checking bench in Icarus and Verilator, and its reset test
make flow      # the SAR through the stock OpenROAD flow, with its violations and slacks
make residual  # the model's residual offset against leakage at every corner (doc/records.md)
make records   # the model's tracking records at each RATE, at tt (doc/records.md)
make ports     # RF and LO input impedance and the output swing at the four corners (doc/records.md)
make iip3-levels # IM3 against input level on the transistors at tt (doc/records.md)
make supply    # the tail current with the drawn supply wiring's resistance, at tt (Core assembly)
make plots     # the datasheet's plots, with gnuplot, outside CI
make plots-tracking # the tracking records' plot, from make records
```

`make test` ends with `signoff run` on signoff/core.toml (the drawn core: DRC, LVS, and
core_gain extracted at every corner) and on signoff/papillon.toml (the whole circuit). signoff is
a tool that the project needs, installed on the machine. Only its last line SIGNOFF PASS means
signed off; SIGNOFF OPEN means that all that failed stands in signoff/pending, which CI prints.

One top run at tt takes 6.9 minutes on one thread, alone on the machine (413 s of user CPU and
414 s of wall time, `signoff sim signoff/papillon.toml top --corner tt --samples 0 --at leak=17
-j 1` on commit e3034a6, whose circuits and layout are those of the CI run's 5a4692f), against
358 s on 964a51a before the transconductor's resize. The redrawn pair has 17 devices in its
merged extraction against 8, and the 6-minute aim of the first plan is missed by 55 s. On
signoff's own extraction, before the merge, the same command took 13.4 minutes (786f204).

The tracking run (track bench) takes 739 s of CPU alone on one thread (12.3 minutes,
`signoff sim signoff/papillon.toml track --corner tt --samples 0 -j 1` on a95d4c0), for 2 us
simulated; its `minutes` is 45. It was not timed alone again on the resized core; in CI it took
13.0 minutes beside the tail of the top runs.

The whole of CI, `.ci/run` in a clean clone of 5a4692f with an empty HOME, took 51.5 minutes of
wall time on 8 cores (3092 s), nothing else running. signoff's spec check of the whole circuit
was 38.3 minutes and its five planted faults 9.2 minutes (the two model faults rerun the model
bench at four corners); the core's configuration, the netlists, layouts, extractions, logic
library and measurement tests before them took about 4 minutes. That is 1.4 minutes more than
the CI before the resize (50.1 minutes on a95d4c0), and over the specification's 30-minute aim. What holds it above 30 minutes is the order of the long runs: the
28 top runs take 25.3 minutes on the 8 cores, the tracking run (13.0 minutes) starts only as they
end, and the planted faults' reruns follow the spec check. On 2 cores the same CI would take about
four times as long, past a 120-minute limit.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs the benches over corners and mismatch and holds each figure to the locked limits |
| IHP SG13G2 kit under PDK_ROOT | devices, models, standard cells, xschem symbols |
| xschem | leaf-cell netlists |
| Magic with the kit's device generators | the drawn core (layout/), its merged extraction (layout/extract.tcl), and signoff's extraction and LVS with Netgen |
| KLayout | the kit's DRC deck, run by signoff; its Python module ($PYTHON_EXE) draws doc/plots/core_layout.png |
| ngspice 45 with XSPICE d_cosim | every bench |
| Verilator (through `ngspice vlnggen`) | the SAR and tracking logic inside ngspice |
| tclsh with tcltest | measurement scripts and their tests |
| Icarus Verilog (`iverilog -g2012`) | the SAR's and the tracking loop's self-checking benches around the real-number model, their four-state reset test (tb/sar/, `make sar`), and the model's records |
| Verilator (`--binary --timing`) | the same SAR and tracking benches in two-state simulation |
| OpenROAD flow scripts under FLOW_HOME, with Yosys, OpenROAD, OpenSTA and KLayout | the SAR's stock flow for ihp-sg13g2 at slow and fast corners (flow/, `make flow`), without the flow's `make lvs`, which fails as installed |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFP, RFN | input | RF, AC-coupled on chip |
| LOP, LON | input | LO at 2.4 GHz, AC-coupled on chip, 0.3 V amplitude a side |
| IBIAS | input | 20 uA into the IP |
| CLK | input | 16 MHz calibration clock, CMOS levels, into a kit buffer |
| RSTN | input | synchronous to CLK, released after a falling edge |
| OUTP, OUTN | output | baseband, specified into 1 pF in parallel with 10 kohm from each output to VSS. Holds into 0.5 to 2 pF with 10 kohm; with more resistance the CMFB margin falls, to 44 deg at ff_cold with an open load (Corners and crossings, section Baseband load). A resistance across the outputs loads the common mode no more than an open load does |
| TRACK | input | high: after DONE the comparator keeps deciding and the code tracks the offset; low: the code is held from DONE |
| RATE[1:0] | input | tracking rate, 0 fastest, 3 slowest, set while TRACK is low (a change while tracking restarts the loop's estimates) |
| DONE | output | high once the calibration's code is final |
| CODE[5:0] | output | trim code, offset binary, 32 is null |
| SHIFT | output | high for one clock period after each gear shift of the tracking loop |

## Calibration

CLK must run from power-up. While RSTN is low the SAR holds code 32 and the comparator is off.
RSTN must stay low for at least 300 ns after VDD, IBIAS and the LO are valid, so that the bias
and the output common mode have settled before the first decision. This holds for a supply ramp
of 100 ns or longer. The slowest case is ss_cold, where the outputs come within 30 mV of VCMREF
225 ns after the end of a 100 ns supply ramp (doc/failures/startup-bias-order.md), and the
startup rows read both 300 ns after the ramp. After a supply step of about 1 ns the 300 ns is
not enough, because at the slow corners the output common mode is still settling 300 ns later.
The top bench releases RSTN 1.25 ns after the falling clock edge at 406.25 ns, 307.5 ns after
the ramp, and the first rising edge samples it at 437.5 ns. The first rising edge that sees RSTN
high enables the comparator, each of the next six resolves one bit, and the seventh applies the
final code and raises DONE, after which the comparator's clock is gated off unless TRACK is
high. The comparator evaluates while CLK is low, so the DAC and the outputs settle during the
high phase.

With TRACK high the comparator keeps deciding at every clock after DONE, and rtl/tracker.sv
moves the code: a slow path that steps once per 2^slow_bits net decisions of one sign, and a
fast estimate that shifts gear, moving the code once by four codes or more, when it stands four
codes from the code. RATE sets the rates (2 to 1024 decisions a slow step). The datasheet's
Tracking section gives the settings, their settle times, the signal allowed while tracking and
the transistor run. The specification's rows are read with TRACK low.

## Benches

The benches are plain ngspice decks in tb/, run by signoff with the kit's models at each corner;
their waveform measurements are Tcl scripts in tb/post/ with tests in tests/measure.test. The
model bench's and the records' measurements are tested in tests/model.test, and the measurements
inside the cmfb, startup and strongarm decks in tests/decks.test, on ideal circuits with known
answers.

| Bench | What it does |
|---|---|
| top | supply ramp with RSTN low, leakage scaling, wake-up calibration through d_cosim, then a tone at LO + 8 MHz |
| conv | code forced on the D inputs, LO running, tone at LO + 8 MHz: gain_db, idd_ma |
| flat | conv at codes 0 and 63 in one run: dgain_db, and the supply less V(CT) at code 0, where the DAC units have the least headroom: ct_room_v |
| cmfb | common-mode loop gain by double injection at PCM, at a DAC code |
| startup | VDD and IBIAS ramped over tramp, LO quiet: bias_err_pct, the worst error 300 ns after the ramp against the settled value of five kit probe devices on the bias lines (one tail finger on NB, one DAC unit on PB, a copy of the CMFB tail on NC, quarter-size copies of the VRF and VLO replicas) and of VCMREF; vcm_err_mv |
| iip3 | two tones 10 MHz apart at IF 20 and 30 MHz, IM3 at 10 MHz |
| nf | an estimate: .noise at 2.408 GHz with the quad frozen, scaled by pi^2/8 for switching and both sidebands |
| strongarm | the comparator alone, driven from 870 ohm a side at tt (945 ohm at ss_cold) into 1 pF: offset of one sample, decision time, kick_mv and kick_peak_mv |
| model | a command bench: block runs at the corner (quad while switching, also reading r_dc with a DC test current into OUTP, gm_pair, load with CMFB, dac, strongarm), each carrying the assembly's wiring capacitance, give the real-number model its parameters in one file, the model's gain runs in Icarus, the conv deck runs on the same netlists, and a deck reads the whole core's DC transresistance as top's scaling run does: gain_err_db with both gains, gain_model_db, rdc_err_pct |
| track | top's leakage scaling at the settled supply, then calibration against +6 % of leg bias with TRACK high and RATE 0, a further 6 % step right after DONE and a 6.11 MHz tone of 4 mV at the outputs: settle_ns, residual_mv, moves, shifts, if_gain_db |
| sar | a command bench: the SAR's self-checking bench around the model in Icarus and Verilator (failures, 409 cases each, each requiring the one code that the comparator gives), the tracking bench (track_failures: offset steps in both signs at each RATE, TRACK and RATE changing, the code held at 0 and 63, RSTN low while tracking, no signal, random data, tones locked to CLK), and the four-state reset test in Icarus with TRACK high (unknowns) |
| flow | a command bench: the stock OpenROAD flow on sar_cal with its tracker, routing violations, antenna violations and the platform's maximal KLayout DRC deck with its density rules off, and setup and hold slack at the slow and fast Liberty corners with a 5 % derate |

The strongarm bench finds the offset with a bracket that starts at plus and minus 20 mV and
doubles outwards up to 320 mV, then bisects. kick_mv is what two positive and two negative
decisions leave on the inputs just before the next falling edge, against a run with the same
inputs and CLK held high. The kick decays with the source's time constant of about 0.9 ns, so
kick_mv sits at the simulator's floor (0.000002 mV at tt and ss_cold in CI on 964a51a, 0.00003 mV
in two mismatch samples at tt in `signoff sim` on 755827e). kick_peak_mv, the largest swing
between the edge and the next decision, is printed and judged by no row (1.07 mV at tt,
0.75 mV at ss_cold and 1.31 mV in a mismatch sample, the same runs on 755827e).

In the startup bench each probe device loads its line only by its gate and has its drain held at
half the supply by a source of its own, so it reads as a current what its line sets in the
circuit. In the startup runs on 755827e at the four corners the probes had settled
within 0.01 % at the check, and VCMREF, 0.12 to 0.21 % low after a 100 ns ramp, set the figure
(0.12 to 0.21 % again in CI on 964a51a). Moved to 30 ns after the ramp at ss_cold (a
trial run, not kept), the check read 45 % (the VRF replica) with PB 7 % short.

The model's equations, its block runs and its agreement with the transistors are in
doc/model.md. The records too long for CI, the model's residual offset against leakage at every
corner, its tracking records at each RATE, IM3 against input level, and the input impedance and
output swing, are in doc/records.md.

`make crossings` runs conv, cmfb, startup and strongarm once at the crossings of the supply,
temperature, process and passive ranges that the four corners leave out, from tb/crossings.toml,
outside CI. It also runs `make crossings-load`: conv, cmfb and startup at the four corners with
0.5, 1 and 2 pF on each output, each with 10 kohm and open, through the decks' `cload` and
`rload` parameters (open is 1 Gohm). The results are in doc/corners.md. With an open load the
CMFB loop misses its 55 deg at ff_cold with every capacitance (44.0 deg at 2 pF, code 32) and at
tt with 1 and 2 pF, so the range in the port table keeps the 10 kohm.

Conversion gain is the differential voltage gain from the RF pins to the outputs. In top the
leakage is an LO-frequency tone at the RF pins whose amplitude is scaled in the same run, with
the SAR in reset, so that the change in offset current between leakage off and on is {leak}% of
the design leg bias (0.6 mA); the sample's own mismatch offset stays on top, and pre_pct prints
what was reached. The deck voids its run with an Error line unless the code is 32 and the
comparator is off during scaling and pre_pct is within 0.5 of {leak}.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. The quad is held in one state through its two bias ports (VLOP at VLO,
VLON grounded). Noise of the switches at the LO crossings is not in it.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit | the CMFB compensation caps entered as 3.27u and 4u instead of 32.7u and 40u | cmfb_pm (signoff/papillon.toml) |
| fault_layout | one DAC unit wired to the bit 5 drain track instead of bit 4 | LVS (signoff/core.toml) |
| fault_logic | the SAR keeps the trial bit when Q is 1 instead of clearing it | sar_bench (signoff/papillon.toml) |
| fault_circuit_model | the bias cell's reference diode M0 entered as two 4 um fingers, which halves PB and the NB current into the tail's slave diode, and so the tail, the bleed and the model's gm | gain at ss_hot (signoff/papillon.toml) |
| fault_circuit_model_own_gain | the same M0 slip | model_own_gain, the model's own gain (signoff/papillon.toml) |
| fault_track | a gear shift clears the tracker's evidence and raises SHIFT but leaves the code where it was | track_bench (signoff/papillon.toml) |

tests/guard.sh also plants a reset code of 0 in the SAR and checks that the top bench's guard
voids the run.
