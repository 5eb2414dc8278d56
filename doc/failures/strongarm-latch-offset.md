# strongarm: offset dominated by the latch NMOS

## Symptom
The first sizing (input pair 12u/0.5u, latch NMOS 2u/0.13u, tail 4u/0.13u) gave sigma(Vos) of 5.5 mV over 12 seeds at tt, against a budget of 3 mV. The input pair alone accounts for about 2.3 mV at that area.

## Cause
We measured how much of each device pair's threshold mismatch reaches the input, by putting a 10 mV source in series with one gate and searching the threshold again. With the strong tail the pair runs at high overdrive while it integrates, so it builds little differential at XP/XN before the latch NMOS turn on, and 0.39 of the latch NMOS mismatch appeared at the input. At 0.26 um2 those devices have a pair mismatch of about 11 mV, which gave 4.2 mV.

| Change | Latch NMOS share | Latch PMOS share |
|---|---|---|
| first cut | 0.39 | 0.05 |
| input pair 24u/0.3u | 0.30 | 0.03 |
| and tail 1u/0.13u | 0.19 | 0.02 |
| and latch NMOS 4u/0.3u | 0.19 | 0.04 |

## Fix
The input pair is 24u/0.3u (7.2 um2, W/L 80), the tail is reduced to 1u/0.13u so that it limits the current and keeps the pair near weak inversion, and the latch NMOS are 4u/0.3u (1.2 um2). The estimate is 2.1 mV from the pair and 0.9 mV from the latch NMOS, about 2.3 mV in all. The bench found 2.3 mV over 48 seeds at tt. The decision at ss_cold for 1 mV slowed from about 1.1 ns to 1.3 ns, well inside 3 ns.
