# Corners and crossings

The rows of the specification are signed at four corners (tt, ss_cold, ss_hot, ff_cold) in CI.
We ran each block's shortest bench once more at the crossings of the specification's ranges
that those four leave out, from tb/crossings.toml with `make crossings` on commit 454009b (the
circuits and layouts of the CI run in the README), on the drawn and extracted core with the CMFB,
bias and comparator as schematics. Nothing failed, so no block was mended and no crossing was
added to CI.

| Case | Process | Supply | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -20 C | wcs, wcs |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_bcs_cold | ss | 1.08 V | -20 C | bcs, bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | bcs, bcs |
| ff_wcs_cold | ff | 1.32 V | -20 C | wcs, wcs |
| ff_wcs_hot | ff | 1.32 V | 85 C | wcs, wcs |

## Results

Margin is the distance to the specification's limit, or to the comparator's budget where the
specification sets none. The CMFB margin is the least of codes 0, 32 and 63, and the start-up
figures are for a 100 ns ramp, read 300 ns after it. The comparator's offset is given for the
two mismatch samples that the run took.

| Case | conv gain | margin | cmfb phase margin | margin | startup bias error | startup CM error | margin | decision | offset, two samples |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 9.75 dB | 4.75 dB | 93.5 deg | 38.5 deg | 0.030 % | 1.74 mV | 28.3 mV | 1.30 ns | -1.14, -0.47 mV |
| ff_hot_low | 6.94 dB | 1.94 dB | 90.7 deg | 35.7 deg | 0.011 % | 1.76 mV | 28.2 mV | 0.81 ns | -1.18, 1.21 mV |
| ss_bcs_cold | 8.50 dB | 3.50 dB | 86.7 deg | 31.7 deg | 0.0054 % | 0.19 mV | 29.8 mV | 1.29 ns | -1.15, -0.44 mV |
| ss_bcs_hot | 6.95 dB | 1.95 dB | 87.9 deg | 32.9 deg | 0.018 % | 1.15 mV | 28.9 mV | 1.27 ns | -1.51, 0.37 mV |
| ff_wcs_cold | 10.11 dB | 5.11 dB | 85.2 deg | 30.2 deg | 0.016 % | 0.91 mV | 29.1 mV | 0.53 ns | -1.02, 0.46 mV |
| ff_wcs_hot | 8.53 dB | 3.53 dB | 90.4 deg | 35.4 deg | 0.084 % | 4.99 mV | 25.0 mV | 0.59 ns | -0.90, 1.62 mV |

The supply current in conv stayed between 1.52 mA (ss_bcs_cold) and 1.77 mA (ff_wcs_hot), and
the comparator's kickback 10 to 30 ns after the edge at most 0.000015 mV (ff_wcs_hot). The decision
time for 1 mV has 1.7 ns of margin to its 3 ns budget in the worst case (ss_cold).

The least conversion gain is at ff_hot_low and ss_bcs_hot, where low rppd and hot devices meet,
1.9 dB above the limit and close to ss_hot's own 7.06 dB in CI. The CMFB keeps at least 85 degrees,
so the compensation zero's spread with the passives' corners (finding 5 of the design review)
costs little. The start-up at ss_cold is the slowest case and sets the RSTN minimum (README).

## Baseband load

The specification's load is 1 pF in parallel with 10 kohm on each output, and every bench uses
it unless told otherwise. Each deck that loads OUTP and OUTN takes that load from two parameters,
`cload` and `rload`, set by one `.param cload=1p rload=10k` line beside the load elements in
tb/fixture.spice (conv, flat, iip3), tb/cmfb.spice, tb/startup.spice, tb/top.spice, tb/nf.spice
and the model's quad and load runs, so `signoff sim ... --at cload=2p --at rload=1e9` reaches
them. ngspice needs a number for an open load, so open is run as rload = 1 Gohm (1e9), five
orders of magnitude above 10 kohm. The model bench passes no such parameter to its block runs and
always runs the specification's load. The strongarm bench's input network, kit rppd and cap_cmim
standing for the mixer's outputs into this load, keeps its own sizes.

We ran conv, cmfb at codes 0, 32 and 63, and startup with a 100 ns ramp at the four corners with
0.5, 1 and 2 pF, each with 10 kohm and open, with `make crossings-load` (also part of
`make crossings`) on commit 7535c99. The circuit is the assembled core from its merged extraction,
with the CMFB, bias and comparator as schematics. The 1 pF, 10 kohm rows are the specification's
load, repeated in the same run for comparison.

Margins are given in parentheses, against these limits: gain at least 5 dB, supply current at most
3 mA (a row judged at tt alone), CMFB phase margin at least 55 deg over codes 0, 32 and 63,
start-up bias error at most 5 % and output common-mode error at most 30 mV, both read 300 ns
after the ramp.

| Corner | Load a side | conv gain | conv idd | CMFB phase margin | startup bias error | startup CM error |
|---|---|---|---|---|---|---|
| tt | 0.5 pF, 10 kohm | 8.50 dB (3.50) | 1.64 mA (1.36) | 92.9 deg (37.9) | 0.17 % (4.83) | 0.88 mV (29.1) |
| tt | 0.5 pF, open | 9.21 dB (4.21) | 1.50 mA (1.50) | 72.1 deg (17.1) | 0.18 % (4.82) | 1.69 mV (28.3) |
| tt | 1 pF, 10 kohm | 8.51 dB (3.51) | 1.64 mA (1.36) | 87.8 deg (32.8) | 0.17 % (4.83) | 0.87 mV (29.1) |
| tt | 1 pF, open | 9.22 dB (4.22) | 1.50 mA (1.50) | 66.8 deg (11.8) | 0.18 % (4.82) | 1.68 mV (28.3) |
| tt | 2 pF, 10 kohm | 8.50 dB (3.50) | 1.64 mA (1.36) | 79.8 deg (24.8) | 0.17 % (4.83) | 0.84 mV (29.2) |
| tt | 2 pF, open | 9.21 dB (4.21) | 1.50 mA (1.50) | 59.3 deg (4.3) | 0.18 % (4.82) | 1.70 mV (28.3) |
| ss_cold | 0.5 pF, 10 kohm | 9.70 dB (4.70) | 1.54 mA (1.46) | 98.2 deg (43.2) | 0.21 % (4.79) | 2.25 mV (27.8) |
| ss_cold | 0.5 pF, open | 10.48 dB (5.48) | 1.41 mA (1.59) | 76.6 deg (21.6) | 0.22 % (4.78) | 1.74 mV (28.3) |
| ss_cold | 1 pF, 10 kohm | 9.71 dB (4.71) | 1.54 mA (1.46) | 93.2 deg (38.2) | 0.21 % (4.79) | 1.69 mV (28.3) |
| ss_cold | 1 pF, open | 10.50 dB (5.50) | 1.41 mA (1.59) | 71.9 deg (16.9) | 0.22 % (4.78) | 2.05 mV (27.9) |
| ss_cold | 2 pF, 10 kohm | 9.70 dB (4.70) | 1.54 mA (1.46) | 85.2 deg (30.2) | 0.21 % (4.79) | 0.13 mV (29.9) |
| ss_cold | 2 pF, open | 10.48 dB (5.48) | 1.41 mA (1.59) | 65.0 deg (10.0) | 0.22 % (4.78) | 2.24 mV (27.8) |
| ss_hot | 0.5 pF, 10 kohm | 7.02 dB (2.02) | 1.56 mA (1.44) | 95.4 deg (40.4) | 0.15 % (4.85) | 1.04 mV (29.0) |
| ss_hot | 0.5 pF, open | 7.70 dB (2.70) | 1.43 mA (1.57) | 77.7 deg (22.7) | 0.16 % (4.84) | 2.80 mV (27.2) |
| ss_hot | 1 pF, 10 kohm | 7.03 dB (2.03) | 1.56 mA (1.44) | 91.6 deg (36.6) | 0.15 % (4.85) | 0.53 mV (29.5) |
| ss_hot | 1 pF, open | 7.71 dB (2.71) | 1.43 mA (1.57) | 71.3 deg (16.3) | 0.16 % (4.84) | 2.67 mV (27.3) |
| ss_hot | 2 pF, 10 kohm | 7.02 dB (2.02) | 1.56 mA (1.44) | 84.8 deg (29.8) | 0.15 % (4.85) | 0.79 mV (29.2) |
| ss_hot | 2 pF, open | 7.70 dB (2.70) | 1.43 mA (1.57) | 62.2 deg (7.2) | 0.16 % (4.84) | 0.71 mV (29.3) |
| ff_cold | 0.5 pF, 10 kohm | 8.97 dB (3.97) | 1.69 mA (1.31) | 85.5 deg (30.5) | 0.12 % (4.88) | 0.91 mV (29.1) |
| ff_cold | 0.5 pF, open | 9.68 dB (4.68) | 1.53 mA (1.47) | 66.3 deg (11.3) | 0.12 % (4.88) | 1.65 mV (28.4) |
| ff_cold | 1 pF, 10 kohm | 8.97 dB (3.97) | 1.69 mA (1.31) | 80.2 deg (25.2) | 0.12 % (4.88) | 0.91 mV (29.1) |
| ff_cold | 1 pF, open | 9.67 dB (4.67) | 1.53 mA (1.47) | 61.2 deg (6.2) | 0.12 % (4.88) | 1.65 mV (28.3) |
| ff_cold | 2 pF, 10 kohm | 8.95 dB (3.95) | 1.69 mA (1.31) | 72.2 deg (17.2) | 0.12 % (4.88) | 0.91 mV (29.1) |
| ff_cold | 2 pF, open | 9.65 dB (4.65) | 1.53 mA (1.47) | 54.1 deg (-0.9), missed | 0.12 % (4.88) | 1.71 mV (28.3) |

The CMFB loop misses its row at ff_cold with 2 pF and an open load: 54.1 deg at code 32, 54.2 deg
at code 63 and 55.4 deg at code 0. Every other case holds every limit. Without the 10 kohm the
output common-mode pole is set by the outputs' own resistance, so the loop gain at DC rises by
7 to 8 dB (54.0 to 61.3 dB at tt, code 32) and the crossing moves up, where the loop's other
poles take more phase. The open load costs 18 to 23 deg at each capacitance and corner. The CMFB
was not mended, and no limit was eased.

Two further cmfb runs at ff_cold on the same commit show where the margin runs out. With an open
load it reads 59.1, 57.3 and 55.6 deg at 1.25, 1.5 and 1.75 pF at code 32, the worst of the
three codes (`signoff sim signoff/papillon.toml cmfb --corner ff_cold --samples 0
--at code=0,32,63 --at cload=1.25p,1.5p,1.75p --at rload=1e9`). With 2 pF at code 32 it reads
63.9, 58.2, 56.2 and 54.8 deg at 20, 50, 100 and 300 kohm (the same command with
`--at code=32 --at cload=2p --at rload=20k,50k,100k,300k`), so the margin falls steadily as the
resistance rises from 10 kohm towards open.

The open load raises the gain by 0.68 to 0.79 dB, because the 10 kohm no longer shunts the rppd
load, and lowers the supply current by 0.13 to 0.15 mA, the current that the output common mode
drives into the two resistors. The capacitance moves the gain by less than 0.03 dB, because the
output pole stays far above 8 MHz even with 2 pF. The start-up figures hardly depend on the load.
The bias error is set by VCMREF in every case, and the common-mode error is at most 2.80 mV
(ss_hot, 0.5 pF, open).

The range that the crossings show to hold is therefore each output into 0.5 to 2 pF in parallel
with 10 kohm, or into 0.5 to 1 pF in parallel with 10 kohm or more, open included. Below 0.5 pF
nothing was run.
