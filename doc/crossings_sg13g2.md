# SG13G2 bandgap at the crossing corners

CI holds the SG13G2 block at tt, slow_cold and fast_hot. The six crossings of `signoff/bandgap_sg13g2.limits.toml`, and fast_hot at 2.7 V, were run once outside CI on the schematic of `bandgap`, on 2026-12-25, from the project's root on the working tree of the commit that adds this page. Each corner was run at its own supply, one after the other:

```
signoff sim signoff/bandgap_sg13g2.toml psrr loop startup temp_sweep \
    --corner CORNER --schematic --at vdd=VDD --out build/signoff/crossings_sg13g2/CORNER_vdd_VDD
```

The noise bench was not run at the crossings. temp_sweep always sweeps −40 to 125 °C, so only the process, supply and passive corners matter to it, while psrr, loop and startup run at the corner's own temperature.

| Corner | Process | Temp (°C) | VDD (V) | Resistor | VREF min to max (V) | TC (ppm/°C) | Max IDD (µA) | PSRR 1 kHz (dB) | PM (deg) | Gain 1 kHz (dB) | Start-up, slowest (µs) | IDD at t = 0 (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_lowrc | ss | −40 | 2.7 | bcs | 1.1872 to 1.1908 | 18.5 | 19.85 | 69.8 | 64.5 | 51.8 | 3.70 | < 0.001 |
| fast_hot_highrc | ff | 125 | 2.7 | wcs | 1.1998 to 1.2030 | 15.9 | 14.95 | 67.4 | 72.7 | 47.3 | 3.80 | 3.44 |
| sf_cold | sf | −40 | 2.7 | typ | 1.1935 to 1.1953 | 9.1 | 17.20 | 68.8 | 67.3 | 50.2 | 3.83 | 0.002 |
| fs_hot | fs | 125 | 3.6 | typ | 1.1936 to 1.1953 | 9.0 | 17.36 | 67.9 | 70.7 | 48.9 | 4.01 | 1.74 |
| slow_hot | ss | 125 | 2.7 | wcs | 1.1998 to 1.2030 | 15.8 | 15.24 | 68.0 | 73.5 | 47.2 | 3.85 | 0.84 |
| fast_cold | ff | −40 | 3.6 | bcs | 1.1872 to 1.1909 | 18.5 | 19.87 | 68.9 | 63.4 | 52.0 | 3.08 | 0.19 |
| fast_hot | ff | 125 | 2.7 | bcs | 1.1872 to 1.1908 | 18.5 | 19.39 | 69.0 | 66.2 | 50.6 | 3.56 | 3.44 |

Every row holds at every crossing: VREF stays within 1.15 to 1.30 V, the supply current under 30 µA, the rejection above 50 dB, the start-up under 20 µs from both starts and the phase margin above 45°. The nearest figure to its limit is the supply current at t = 0 of the zero-current start, 3.44 nA at the hot ff corners against the bench's 10 nA. The least phase margin is 63.4° at fast_cold. The TC column is printed only, since tc_untrimmed is judged at tt.

## After the pair and load were sized from the extracted A_VT

The input pair went to 144/6 µm and the load to 172/10 µm (`doc/offset_and_spread.md`), so the crossings were run again on 2026-12-26 at commit 5fc6593, with the same command for each corner, one corner after the other on six cores of the machine while CI ran on the other two. The benches now check every node at their operating points (README, Operating points).

| Corner | VDD (V) | VREF min to max (V) | TC (ppm/°C) | Max IDD (µA) | PSRR 1 kHz (dB) | PM (deg) | Gain 1 kHz (dB) | t_start ramp, zero (µs) | IDD at t = 0 (nA) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_lowrc | 2.7 | 1.1872 to 1.1909 | 18.6 | 19.85 | 69.8 | 63.4 | 51.9 | 3.49, 4.02 | < 0.001 |
| fast_hot_highrc | 2.7 | 1.1998 to 1.2030 | 15.8 | 14.95 | 67.4 | 71.7 | 47.3 | 3.05, 3.73 | 3.44 |
| sf_cold | 2.7 | 1.1935 to 1.1953 | 9.1 | 17.20 | 68.8 | 66.3 | 50.3 | 2.90, 3.81 | 0.003 |
| fs_hot | 3.6 | 1.1935 to 1.1953 | 9.1 | 17.36 | 67.9 | 69.7 | 48.9 | 0.93, 4.08 | 1.74 |
| slow_hot | 2.7 | 1.1998 to 1.2030 | 15.8 | 15.24 | 68.0 | 72.5 | 47.3 | 3.44, 4.01 | 0.84 |
| fast_cold | 3.6 | 1.1872 to 1.1909 | 18.5 | 19.86 | 68.9 | 62.3 | 52.1 | 8.67, 6.21 | 0.19 |
| fast_hot | 2.7 | 1.1872 to 1.1909 | 18.5 | 19.39 | 69.0 | 65.1 | 50.6 | 2.00, 3.75 | 3.44 |

Every row holds at every crossing. The least phase margin is 62.3° (fast_cold), 1.1° under the earlier sizing's. The ramp start at fast_cold now takes 8.67 µs against 3.08 µs before, the slowest of the table but still well inside the 20 µs of the row. We have not looked into why the larger load slowed that one start.
