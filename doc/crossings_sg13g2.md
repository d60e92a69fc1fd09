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
