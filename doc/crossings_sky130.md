# SKY130 bandgap at the crossing corners

CI holds the block at tt, slow_cold and fast_hot. The specification also names six crossings, each of which pairs a process corner with a temperature, supply or resistor corner that the CI corners do not combine. They are run once outside CI before the corners count as closed. This page gives that run on the schematic of `bandgap`, because the block has no layout yet.

## Run

We ran everything on 2026-12-25 in the project's root at commit 2975329. The work tree had uncommitted changes, among them the psrr, loop and noise benches in `kunrefsizer/benches.py` and their entries in `signoff/bandgap_sky130.toml`. `make all` was run first. It ran the sizer again, whose parameter file matched the committed one, and rebuilt nothing else. Then each corner of the table below was run once, one at a time, between 18:35 and 18:45 UTC:

```
signoff sim signoff/bandgap_sky130.toml psrr loop startup temp_sweep \
    --corner CORNER --schematic --at vdd=VDD --out build/signoff/crossings_sky130/CORNER_vdd_VDD
```

The `--at` option is needed because `--corner` alone runs every supply of the rows (2.7 and 3.6 V). Each run leaves its decks, command logs and ngspice logs in `build/signoff/crossings_sky130/CORNER_vdd_VDD/spec/BENCH/CORNER_vdd_VDD/`, and the figures below are read from those command logs. Before these runs, slow_cold_lowrc and fast_hot_highrc had also been run without `--at` (in `build/signoff/crossings_sky130/CORNER/`, at 18:32 UTC), and they gave the same figures at their own supply. The noise bench was not run at any crossing.

## Results

Note that temp_sweep always sweeps −40 to 125 °C, so only the process, supply and resistor corner matter to it. The corner's own temperature applies to psrr, loop and startup. At slow_hot and fast_cold the sweep therefore repeats the CI sweeps of slow_cold at 2.7 V and fast_hot at 3.6 V, and the figures are the same. The tc column is printed for information only, because tc_untrimmed is judged at tt alone.

| Corner | Process | Temp (°C) | VDD (V) | R/C | VREF min (V) | VREF max (V) | TC (ppm/°C) | Max IDD (µA) | PSRR 1 kHz (dB) | PM (deg) | Gain 1 kHz (dB) | t_start ramp (µs) | t_start zero (µs) | IDD at t = 0 (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_lowrc | ss | −40 | 2.7 | low | 1.2270 | 1.2302 | 15.6 | 11.81 | 67.5 | 72.7 | 42.6 | 10.95 | 12.32 | 0.04 |
| fast_hot_highrc | ff | 125 | 2.7 | high | **0.7160** | 1.2302 | **2533** | 8.40 | 64.9 | 79.3 | 39.1 | 8.78 | 10.01 | 3.82 |
| sf_cold | sf | −40 | 2.7 | typical | 1.2240 | 1.2276 | 17.7 | 9.56 | 66.0 | 75.7 | 40.1 | 11.71 | 7.96 | 0.04 |
| fs_hot | fs | 125 | 3.6 | typical | 1.2286 | 1.2316 | 14.8 | 10.50 | 66.3 | 77.0 | 41.9 | 4.95 | 7.27 | 0.91 |
| slow_hot | ss | 125 | 2.7 | high | 1.2284 | 1.2314 | 14.8 | 8.40 | 65.2 | 79.2 | 39.3 | 9.97 | 10.76 | 0.60 |
| fast_cold | ff | −40 | 3.6 | low | 1.2258 | 1.2291 | 16.4 | 12.27 | 67.5 | 74.1 | 43.3 | 4.69 | 6.33 | 0.05 |
| fast_hot | ff | 125 | 2.7 | low | 1.2257 | 1.2290 | 16.4 | 11.76 | 67.3 | 72.0 | 42.9 | 4.49 | 5.84 | 3.82 |

The limits are those of the specification (VREF 1.15 to 1.30 V over temperature, supply current at most 30 µA, PSRR at 1 kHz at least 50 dB, start-up at most 20 µs from both starts) and our own phase margin of at least 45°. The zero-current start also needs a supply current below 10 nA at t = 0.

## Misses and near misses

Only fast_hot_highrc at 2.7 V misses a limit. Its temp_sweep gives VREF 0.7237 V at 12.6 °C and 0.7160 V at 17.4 °C, with 0.76 to 0.77 µA of supply current, while every other temperature sits between 1.2271 and 1.2302 V. These two points spoil the box TC as well (2533 ppm/°C). The ngspice log of the run (`build/signoff/crossings_sky130/fast_hot_highrc_vdd_2.7/spec/temp_sweep/fast_hot_highrc_vdd_2.7/ngspice_temp_sweep/worker_1/ngspice.log`) shows dynamic gmin stepping at 12 of the 15 steps of the downward sweep from 27 °C, which is common to every corner. At these two steps it converged on a second DC solution. We repeated that sweep with the same header, cells and options in a plain ngspice deck outside the repository, and the same two points came back with the start-up still on (`st` at 1.93 V), COMP held at 0.3 mV by MSO and PB at 1.71 V, so the bias runs at a fraction of its current and the pull-up holds VREF at 0.72 V. That state does not hold. In a transient at 17.4 °C started from it (nine nodes set to the sweep's values by .ic), VREF was at 0.89 V after 1 µs and at 1.2301 V after 100 µs. A fresh operating point gives 1.2301 V at 17.4 °C and 1.2300 V at 12.6 °C, and the 10 µs ramp and the zero-current start at 17.4 °C both end at 1.2301 V. With those two operating points in place of the sweep's, the range is 1.2271 to 1.2302 V and the box TC about 15.7 ppm/°C. As far as these checks go, the miss is in the bench's sweep rather than in the block. The bench solves a temperature again only when ngspice reports an error or VREF leaves 0 V to VDD, and 0.72 V is inside that window. At 3.6 V, in the earlier run without `--at`, the same corner gave 1.2275 to 1.2304 V.

No other figure comes within 10 % of its limit. The slowest start is 12.3 µs (slow_cold_lowrc, zero-current start), the least phase margin 72.0° (fast_hot, 2.7 V), the least PSRR 64.9 dB (fast_hot_highrc) and the largest supply current 12.27 µA (fast_cold, which is the fast_hot sweep at 3.6 V).

The supply current at t = 0 of the zero-current start is 3.82 nA at fast_hot_highrc, 0.91 nA at fs_hot and 0.60 nA at slow_hot, and 3.82 nA at fast_hot at 2.7 V. The two ff runs at 125 °C and 2.7 V give the same figure although their resistor corners differ. Every one is under the 10 nA at which the bench counts the whole run as a failure, and the highest is 38 % of it.

## The bench mended

The temp_sweep bench now solves every temperature again from a fresh operating point when the sweep gives a VREF outside 1.15 to 1.30 V, the window of the row, and keeps the fresh figure for the row to judge. It still fails the run when a fresh VREF lies outside 0 V to VDD. With that change, `signoff sim signoff/bandgap_sky130.toml temp_sweep --corner fast_hot_highrc --schematic --at vdd=2.7 --out FOLDER` (a scratch folder outside the repository), run once on 2026-12-25 on the working tree that adds this section, gives 1.2271 to 1.2302 V and 15.66 ppm/°C at fast_hot_highrc. The case stays in CI as the project's own row `vref_untrimmed_fast_hot_highrc` of `signoff/bandgap_sky130.toml`, and `tests/test_benches.py::test_vref_outside_the_window_is_solved_again` plants a 0.716 V point in a stand-in sweep.

A second solution inside the window would still pass unseen. No run so far has shown one, but the sweep's gmin stepping at nearly every step leaves that possible.

## After the pair and load were sized from the extracted A_VT

The input pair grew to 464/6 µm and the load shrank to 356/12 µm (`doc/offset_and_spread.md`), so the crossings were run again on 2026-12-26 at commit 5fc6593, with the same command for each corner, one corner after the other on six cores of the machine while CI ran on the other two. The benches now check every node at their operating points (README, Operating points).

| Corner | VDD (V) | VREF min to max (V) | TC (ppm/°C) | Max IDD (µA) | PSRR 1 kHz (dB) | PM (deg) | Gain 1 kHz (dB) | t_start ramp, zero (µs) | IDD at t = 0 (nA) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold_lowrc | 2.7 | 1.2270 to 1.2302 | 15.6 | 11.82 | 67.5 | 72.3 | 42.7 | 10.73, 7.95 | 0.04 |
| fast_hot_highrc | 2.7 | 1.2271 to 1.2302 | 15.6 | 8.40 | 65.0 | 78.9 | 39.1 | 8.59, 9.87 | 3.82 |
| sf_cold | 2.7 | 1.2240 to 1.2276 | 17.6 | 9.56 | 66.0 | 75.4 | 40.1 | 10.61, 8.50 | 0.04 |
| fs_hot | 3.6 | 1.2286 to 1.2317 | 15.2 | 10.50 | 66.4 | 76.5 | 41.9 | 4.74, 7.15 | 0.91 |
| slow_hot | 2.7 | 1.2284 to 1.2314 | 14.8 | 8.40 | 65.2 | 78.8 | 39.3 | 9.51, 10.26 | 0.60 |
| fast_cold | 3.6 | 1.2258 to 1.2293 | 17.3 | 12.27 | 67.6 | 73.6 | 43.3 | 5.47, 6.78 | 0.05 |
| fast_hot | 2.7 | 1.2257 to 1.2290 | 16.4 | 11.76 | 67.3 | 71.3 | 42.9 | 4.34, 5.68 | 3.82 |

Every row holds at every crossing. The sweep at fast_hot_highrc found no second solution this time, but the one at fs_hot did: at 31.9 °C it gave VREF 1.4212 V with a node inside a bias resistor (`xdut.xbias.xrb_1.x0.t1`) at −32.2 V. The node check caught it, and solved again from the 27 °C solution as nodeset the point gave 1.2315 V, in line with its neighbours. The least phase margin is 71.3° (fast_hot, 2.7 V), 0.7° under the earlier sizing's, and the slowest start 10.7 µs.
