# Corners and crossings

The rows of the specification are signed at four corners (tt, ss_cold, ss_hot, ff_cold) in CI.
We ran each block's shortest bench once more at the crossings of the specification's ranges
that those four leave out, from tb/crossings.toml with the commands of `make crossings` on commit
b2e8198, on the drawn and extracted core with the CMFB, bias and comparator as schematics.
Nothing failed, so no block was mended and no crossing was added to CI.

| Case | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -20 C | wcs, wcs |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_bcs_cold | ss | 1.08 V | -20 C | bcs, bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | bcs, bcs |
| ff_wcs_cold | ff | 1.32 V | -20 C | wcs, wcs |
| ff_wcs_hot | ff | 1.32 V | 85 C | wcs, wcs |

## Results

Margins are given in parentheses, against the specification's limits: gain at least 5 dB,
supply current at most 3 mA (a row judged at tt alone), CMFB phase margin at least 55 deg over
codes 0, 32 and 63, start-up bias error at most 5 % and output common-mode error at most 30 mV,
both read 300 ns after a 100 ns ramp.

| Case | conv gain | conv idd | CMFB phase margin | startup bias error | startup CM error |
|---|---|---|---|---|---|
| ss_cold | 8.03 dB (3.03) | 2.16 mA (0.84) | 92.9 deg (37.9) | 0.20 % (4.80) | 5.10 mV (24.9) |
| ff_hot_low | 6.13 dB (1.13) | 2.47 mA (0.53) | 96.0 deg (41.0) | 0.17 % (4.83) | 0.08 mV (29.9) |
| ss_bcs_cold | 7.36 dB (2.36) | 2.12 mA (0.88) | 87.8 deg (32.8) | 0.075 % (4.92) | 0.66 mV (29.3) |
| ss_bcs_hot | 6.13 dB (1.13) | 2.21 mA (0.79) | 92.6 deg (37.6) | 0.085 % (4.92) | 1.34 mV (28.7) |
| ff_wcs_cold | 8.81 dB (3.81) | 2.52 mA (0.48) | 71.0 deg (16.0) | 0.24 % (4.76) | 0.25 mV (29.8) |
| ff_wcs_hot | 7.60 dB (2.60) | 2.62 mA (0.38) | 84.7 deg (29.7) | 0.27 % (4.73) | 2.34 mV (27.7) |

The least conversion gain is at ff_hot_low and ss_bcs_hot, where low rppd and hot devices meet,
1.1 dB above the limit and below ss_hot's own 6.26 dB. The resized transconductor costs gain
there as at ss_hot (doc/failures/iip3-linearity.md). The CMFB keeps at least 71 degrees, and the
start-up's common-mode error is largest at ss_cold, which sets the RSTN minimum (README).

The comparator alone (strongarm, two mismatch samples at each case, the same commit) decided
1 mV within 1.30 ns at worst (ss_cold), 1.7 ns inside its 3 ns budget. Its kickback at the next
decision stayed at the simulator's floor, at most 0.000002 mV without mismatch and 0.000038 mV in
a mismatch sample (ff_wcs_hot), and the offsets of the two samples lay between -1.51 mV
(ss_bcs_hot) and 1.62 mV (ff_wcs_hot).

## Baseband load

The specification's load is 1 pF in parallel with 10 kohm from each output to VSS, and every
bench uses it unless told otherwise. Each deck that loads OUTP and OUTN takes that load from two
parameters, `cload` and `rload`, set by one `.param cload=1p rload=10k` line beside the load
elements in tb/fixture.spice (conv, flat, iip3), tb/cmfb.spice, tb/startup.spice, tb/top.spice,
tb/nf.spice and the model's quad and load runs, so `signoff sim ... --at cload=2p
--at rload=1e9` reaches them. ngspice needs a number for an open load, so open is run as rload =
1 Gohm (1e9), five orders of magnitude above 10 kohm. The model bench passes no such parameter
to its block runs and always runs the specification's load. The strongarm bench's input network,
kit rppd and cap_cmim standing for the mixer's outputs into this load, keeps its own sizes.

We ran conv, cmfb at codes 0, 32 and 63, and startup with a 100 ns ramp at the four corners with
0.5, 1 and 2 pF, each with 10 kohm and open, with the commands of `make crossings-load` (also
part of `make crossings`) on commit b2e8198. The circuit is the assembled core from its merged
extraction, with the CMFB, bias and comparator as schematics. The 1 pF, 10 kohm rows are the
specification's load, repeated in the same run for comparison.

Margins are given in parentheses, against these limits: gain at least 5 dB, supply current at most
3 mA (a row judged at tt alone), CMFB phase margin at least 55 deg over codes 0, 32 and 63,
start-up bias error at most 5 % and output common-mode error at most 30 mV, both read 300 ns
after the ramp.

| Corner | Load a side | conv gain | conv idd | CMFB phase margin | startup bias error | startup CM error |
|---|---|---|---|---|---|---|
| tt | 0.5 pF, 10 kohm | 7.55 dB (2.55) | 2.37 mA (0.63) | 89.3 deg (34.3) | 0.16 % (4.84) | 0.03 mV (30.0) |
| tt | 0.5 pF, open | 8.28 dB (3.28) | 2.23 mA (0.77) | 55.8 deg (0.8) | 0.17 % (4.83) | 0.82 mV (29.2) |
| tt | 1 pF, 10 kohm | 7.56 dB (2.56) | 2.37 mA (0.63) | 85.5 deg (30.5) | 0.16 % (4.84) | 0.03 mV (30.0) |
| tt | 1 pF, open | 8.29 dB (3.29) | 2.23 mA (0.77) | 54.7 deg (-0.3), missed | 0.17 % (4.83) | 0.82 mV (29.2) |
| tt | 2 pF, 10 kohm | 7.55 dB (2.55) | 2.37 mA (0.63) | 79.3 deg (24.3) | 0.16 % (4.84) | 0.02 mV (30.0) |
| tt | 2 pF, open | 8.27 dB (3.27) | 2.23 mA (0.77) | 53.0 deg (-2.0), missed | 0.17 % (4.83) | 0.80 mV (29.2) |
| ss_cold | 0.5 pF, 10 kohm | 8.01 dB (3.01) | 2.16 mA (0.84) | 97.2 deg (42.2) | 0.20 % (4.80) | 5.55 mV (24.5) |
| ss_cold | 0.5 pF, open | 8.79 dB (3.79) | 2.04 mA (0.96) | 66.7 deg (11.7) | 0.20 % (4.80) | 0.79 mV (29.2) |
| ss_cold | 1 pF, 10 kohm | 8.03 dB (3.03) | 2.16 mA (0.84) | 92.9 deg (37.9) | 0.20 % (4.80) | 5.10 mV (24.9) |
| ss_cold | 1 pF, open | 8.81 dB (3.81) | 2.04 mA (0.96) | 65.6 deg (10.6) | 0.20 % (4.80) | 0.54 mV (29.5) |
| ss_cold | 2 pF, 10 kohm | 8.03 dB (3.03) | 2.16 mA (0.84) | 85.8 deg (30.8) | 0.20 % (4.80) | 3.86 mV (26.1) |
| ss_cold | 2 pF, open | 8.80 dB (3.80) | 2.04 mA (0.96) | 62.8 deg (7.8) | 0.20 % (4.80) | 0.13 mV (29.9) |
| ss_hot | 0.5 pF, 10 kohm | 6.25 dB (1.25) | 2.21 mA (0.79) | 100.7 deg (45.7) | 0.13 % (4.87) | 5.09 mV (24.9) |
| ss_hot | 0.5 pF, open | 6.93 dB (1.93) | 2.09 mA (0.91) | 76.4 deg (21.4) | 0.14 % (4.86) | 0.55 mV (29.5) |
| ss_hot | 1 pF, 10 kohm | 6.26 dB (1.26) | 2.21 mA (0.79) | 96.8 deg (41.8) | 0.13 % (4.87) | 4.62 mV (25.4) |
| ss_hot | 1 pF, open | 6.95 dB (1.95) | 2.09 mA (0.91) | 72.0 deg (17.0) | 0.14 % (4.86) | 0.80 mV (29.2) |
| ss_hot | 2 pF, 10 kohm | 6.26 dB (1.26) | 2.21 mA (0.79) | 89.6 deg (34.6) | 0.13 % (4.87) | 3.49 mV (26.5) |
| ss_hot | 2 pF, open | 6.94 dB (1.94) | 2.09 mA (0.91) | 65.0 deg (10.0) | 0.14 % (4.86) | 1.01 mV (29.0) |
| ff_cold | 0.5 pF, 10 kohm | 8.04 dB (3.04) | 2.45 mA (0.55) | 72.6 deg (17.6) | 0.11 % (4.89) | 0.48 mV (29.5) |
| ff_cold | 0.5 pF, open | 8.74 dB (3.74) | 2.30 mA (0.70) | 46.0 deg (-9.0), missed | 0.11 % (4.89) | 1.17 mV (28.8) |
| ff_cold | 1 pF, 10 kohm | 8.04 dB (3.04) | 2.45 mA (0.55) | 70.0 deg (15.0) | 0.11 % (4.89) | 0.48 mV (29.5) |
| ff_cold | 1 pF, open | 8.73 dB (3.73) | 2.30 mA (0.70) | 45.0 deg (-10.0), missed | 0.11 % (4.89) | 1.16 mV (28.8) |
| ff_cold | 2 pF, 10 kohm | 8.02 dB (3.02) | 2.45 mA (0.55) | 66.0 deg (11.0) | 0.11 % (4.89) | 0.47 mV (29.5) |
| ff_cold | 2 pF, open | 8.71 dB (3.71) | 2.30 mA (0.70) | 44.0 deg (-11.0), missed | 0.11 % (4.89) | 1.23 mV (28.8) |

With 10 kohm every case holds every limit, and the CMFB keeps at least 66.0 deg (ff_cold, 2 pF).
With an open load the CMFB misses its 55 deg at ff_cold with every capacitance (44.0 to 46.0 deg)
and at tt with 1 and 2 pF (54.7 and 53.0 deg). Without the 10 kohm the output common-mode pole
is set by the outputs' own resistance, so the loop gain at DC rises by about 6.5 dB (53.8 to
60.4 dB at tt, code 32, 1 pF) and the crossing moves up, where the loop's other poles take more
phase.

The resized transconductor cost about 10 deg in the open-load cases. On the schematics at ff_cold,
code 32, 2 pF and open, the core of commit 0400689 read 54.5 deg at a crossing of 12.4 MHz, and
the resized one 44.7 deg at 15.4 MHz. Of the changes that make the resized core, the lower VLO,
the degeneration resistor, a 1 pF capacitor on NB or on the bleed's gate line, and a 10 % lower
leg current each moved it by under 1 deg, and ideal current sources in place of the bleed
devices lowered it to 39.1 deg. We have not found which node adds the phase; the common mode of
IP and IN, which now carries the bleed's drains and a larger pair, is the likeliest. The CMFB
was not mended here, and no limit was eased.

The open load raises the gain by 0.68 to 0.78 dB, because the 10 kohm no longer shunts the rppd
load, and lowers the supply current by 0.12 to 0.15 mA, the current that the output common mode
drives into the two resistors. The capacitance moves the gain by less than 0.03 dB. The start-up
figures hardly depend on the load. The common-mode error is largest at ss_cold with 0.5 pF and
10 kohm (5.55 mV).

The range that the crossings show to hold is therefore each output into 0.5 to 2 pF in parallel
with 10 kohm. Below 0.5 pF nothing was run, and a larger resistance than 10 kohm is outside it.
