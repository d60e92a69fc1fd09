# CI time budget of the SKY130 specification

CI must end within 60 minutes on 2 cores, and the trim bench is the largest part of the SKY130 specification: 40 mismatch samples at three corners, each sample searching 32 trim codes at 27 °C and then sweeping temperature at the chosen code. Design review finding 7 warned that this might not close, with model loads of 6 to 29 s and 190 to 315 ms a closed-loop point. We timed a stand-in for the trim bench before building the real one.

## The stand-in

`benches/sky130/ci_budget/bandgap_standin.spice` is a whole bandgap of the planned size drawn with SKY130 devices: the 24 + 1 pnp_05v5 units, R1, R2, R3 and the 31 trim segments of the current parameter file as res_xhigh_po units, a beta-multiplier bias, a two-stage op-amp with a MIM compensation capacitor, a start-up circuit and a five-level NMOS switch tree on the taps. It is sized only to settle near 1.2 V and is not a design. `run_trim_budget.py` writes one deck per corner and sample and runs it in its own ngspice process:

1. load the `_mm` section of `libs.tech/combined/sky130.lib.spice`, with the passive corner swapped in as `signoff` does it,
2. `setseed` with the sample number, then 32 operating points, one for each code, by `alterparam code` and `reset` (with `setseed` again before each `reset` so that the mismatch draw stays the same),
3. the best code solved once more, to check that the same code gives the same VREF,
4. `dc temp -40 125 15` at that code (12 points).

That is 45 closed-loop DC solutions a sample, as the plan expects of the real bench.

## Run

Made on 2026-12-25 on this machine, from commit bc6ae89 with the bench as committed next:

    taskset -c 0,1 python3 benches/sky130/ci_budget/run_trim_budget.py --jobs 2 --samples 40

It ran 120 decks (seeds 1 to 40 at tt, slow_cold and fast_hot, interleaved), two at a time on cores 0 and 1. Other ngspice runs of ours used other cores of the machine during the run. The per-sample table and the logs are written to `build/ci_budget/` and are not committed.

| Corner | Samples | Load (s) | 32 codes (s) | Repeat (s) | Sweep (s) | Sample mean (s) | Sample worst (s) |
|---|---|---|---|---|---|---|---|
| tt | 40 | 0.30 | 3.62 | 0.12 | 0.72 | 4.77 | 8.29 |
| slow_cold | 40 | 0.30 | 3.61 | 0.11 | 0.72 | 4.75 | 6.54 |
| fast_hot | 40 | 0.31 | 3.71 | 0.12 | 0.92 | 5.06 | 12.98 |

All 120 decks exited 0, every code and sweep point was present, every VREF lay between 1.0 and 1.4 V, and the repeated code gave exactly the same VREF in every sample. A closed-loop operating point took 0.15 s on average and 0.27 s at worst. 75 of the 120 decks fell back to gmin stepping at one point or more (95 times in all), which is where the slow sweeps come from.

The model load took 0.3 to 0.45 s, not the 6 to 29 s of the plan. The plan's figure fits the `libs.tech/ngspice` library, and `signoff` and our benches load `libs.tech/combined`.

A second run timed the other benches, one deck per corner and seed (`--bench others --samples 2`, same cores): an operating point, an AC run for PSRR and a noise run took under 0.3 s together, and a 60 µs start-up transient took 19 to 22 s. A whole deck took 19.7 to 23.0 s.

## Projection

| Part | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| trim | 120 | 4.9 mean, 13.0 worst | 583 |
| temp_sweep | 7 | about 1.3 | 10 |
| psrr | 6 | 0.7 | 4 |
| startup | 6 | 22 | 132 |
| output_noise | 1 | 0.7 | 1 |
| faults (temp_sweep, startup, LVS) | 3 | 1.3, 22, LVS time | 24 plus one LVS |

The simulations take about 750 CPU seconds, or about 6.5 minutes on 2 cores. If every trim sample were as slow as the worst one it would be 13 minutes. The DRC, LVS and extraction of the block, the install and pytest come on top and are printed by `.ci/run` as their own stages. In `.ci/run` on a fresh clone of commit f55d3d6 (2026-12-25, empty HOME) they took 20 s to install, 2 s to build the two cells, 4 s for pytest and 6 s for the sign-off of the two cells, 32 s in all. The budget closes with a wide margin, so one model load a sample, the code search at 27 °C and one temperature sweep at 15 °C steps stay as planned.

## Hazards found

Two fast_hot decks (seeds 26 and 38) printed `Error: ... out of range for ^` from the res_xhigh_po body expression during the temperature sweep, when a Newton step went far out, and then recovered by gmin stepping. Their values look right, but a runner that fails a point on any error text, as ours must, fails them. The sizing bench avoids this by sweeping from 27 °C outward in two halves, and the trim bench of use case 3 must handle it the same way.

Seed 26 came out about 25 mV low at every corner (1.175 V at tt) and chose code 0, so the stand-in's trim range did not reach 1.200 V for that sample. The stand-in is not the design, but the real trim range must be checked against such a sample in use case 3.

## Measured with the block at schematic level

With the op-amp, bias, start-up and trim tree, the temp_sweep and startup benches and the two faults, `.ci/run` on a fresh clone of commit 910ebb6 under `taskset -c 0,1` (2026-12-25, empty HOME) took 1290 s in all: 24 s to install, 32 s to size, 4 s for the netlists and layouts, 199 s for pytest and 1031 s for the sign-off run, of which the spec rows took 539 s and the faults 491 s. The same on all eight cores of this machine (commit 87e36fa) took 540 s.

Every point of a temp_sweep needs dynamic gmin stepping, because the res_xhigh_po body expression overflows in the first Newton step at each new temperature, so a sweep takes 20 to 60 s rather than the 1.3 s estimated above. A sweep in which ngspice printed such an error has its temperatures solved again one by one, which the tt runs needed in this run. The trim bench of use case 3, with its 120 temperature sweeps, must be timed against this.

With the psrr, loop and noise benches and the own phase-margin rows, `.ci/run` on a fresh clone of commit d238553 under `taskset -c 0,1` (2026-12-25, HOME unset) took 1106 s: 20 s to install, 31 s to size, 3 s for the netlists and layouts, 205 s for pytest and 847 s for the SKY130 sign-off run (spec 474 s, faults 372 s). The small-signal benches take 2 to 4 s a run. The SG13G2 sign-off run, added next, took 81 s on the eight cores of this machine (spec 33 s, faults 48 s), because its temperature sweeps need gmin stepping far less often (4 notes of it in the log of the tt sweep, against 76 on SKY130).

With the SG13G2 block and the sizer's loop remedies, `.ci/run` on a fresh clone of commit 3b3b151 under `taskset -c 0,1` (2026-12-25, empty HOME) took 1430 s: 20 s to install, 45 s to size both kits, 5 s for the netlists and layouts, 297 s for pytest, 828 s for the SKY130 sign-off run (spec 476 s, faults 352 s) and 235 s for the SG13G2 one (spec 101 s, faults 134 s). On two cores the SG13G2 run takes about three times its 81 s on eight. The remedy tests (`tests/test_loop_remedies.py`) add about a minute to pytest, most of it the sizing of a core with a collector ratio of 2.

## The trim bench, first form, and use case 2

The trim bench loads a sample once and solves code 16 at 27 °C, with every node checked, and signoff runs it for 40 samples at each of tt, slow_cold and fast_hot, 240 runs in all. The sizer now also extracts the kits' mismatch coefficients (cold in CI, because HOME is empty), and pytest gained the matching, spread and trim-bench tests.

`.ci/run` on a fresh clone of commit 62aeb00 under `taskset -c 0,1`, with an empty HOME, on 2026-12-26, took 3136 s and passed, with nothing else of ours running on the machine. An earlier run of commit 5fc6593 in the same way took 3410 s while our crossing runs and a timed pytest run kept the other six cores busy; its stages are in the second column.

| Stage | 62aeb00, quiet (s) | 5fc6593, other cores loaded (s) |
|---|---|---|
| install | 28 | 31 |
| sizing of both kits, with the cold Monte Carlo on pairs | 105 | 134 |
| netlists and layouts | 7 | 12 |
| pytest (922 or more passed, 4 expected failures) | 786 | 861 |
| SKY130 sign-off | 1606 (spec 914, faults 691) | 1752 (spec 950, faults 801) |
| SG13G2 sign-off | 603 (spec 395, faults 207) | 619 (spec 417, faults 201) |
| acceptance of use cases 1 and 2 | 1 | 1 |
| total | 3136 | 3410 |

The trim bench's own time a sample in the run of commit 5fc6593, from the line that it prints on stderr (model load and points, without Python's start and signoff's work):

| Kit | Runs | Median (s) | Worst (s) | Sum (s) | DC points | Steppings | Retries |
|---|---|---|---|---|---|---|---|
| SKY130 | 120 | 2.6 | 15.7 | 343 | 120 | 98 | 0 |
| SG13G2 | 120 | 2.8 | 49.7 | 407 | 128 | 134 | 3 |

Three SG13G2 samples were solved again (slow_cold seed 13 and fast_hot seed 12, which found no operating point from scratch, and fast_hot seed 9, whose VREF of 1.1456 V lies outside the window). fast_hot seed 12 started from the end of a supply ramp, a transient of 50 µs, which makes it the worst sample. The trim runs cost about 6 minutes of the run on 2 cores. The larger parts are the SKY130 start-up bench, about 2 minutes a run on one core (the same with the netlists of the earlier sizing), and the start-up fault, whose six runs go to their full length and took 13 minutes of the 801 s of faults.

pytest is serial, so it takes as long on 6 cores as on 2 (845 s with `--durations` on six free cores). Its slowest cases are the 40-seed test of the trim bench (82 s), the sizings of the loop-remedy and acceptance tests (each sizing of a new core also extracts the coefficients at its own bias once, 15 to 24 s), the transient second methods of the block figures and the spread's checks against the ideal-amplifier core.

The budget still closes, with 52 of the 60 minutes used, so with little room left. The later form of the trim bench adds the code pick, a repeat and a 12-point sweep to each of the 240 samples, about 17 points a sample against today's one, so its cost will be set by the points rather than the load. The plan's KLU measurement (six operating points 2.4 times faster) is the first thing to try there. The sizer's warm path is as fast as before: `make bench` pinned to one core gave 63.8 s cold and 50.2 s warm for SKY130 and 42.2 s cold and 20.0 s warm for SG13G2, against 50.4 s and 19.9 s for commit d3a6a9f timed the same way on the same core, on 2026-12-26. Earlier timings of 32.8 s and 12.4 s for that commit were made on another day, and that commit does not reach them on this machine today.
