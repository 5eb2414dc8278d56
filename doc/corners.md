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
