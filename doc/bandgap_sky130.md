# SKY130 bandgap reference

The block is the op-amp-looped bandgap of `doc/sizing.md`, completed with its own op-amp, bias generator, start-up circuit and trim tree, all sized by `kunrefsizer size --kit sky130` and drawn as xschem schematics from `cells/sky130/bandgap.params.json`. It runs from 2.7 to 3.6 V and gives about 1.23 V from −40 to 125 °C. At this stage the block is held at schematic level: `signoff` simulates the netlists that xschem writes, and only the two arrays have layouts.

![Top cell bandgap](pictures/bandgap.svg)

The picture is written by `make pictures` from `cells/sky130/bandgap.sch` (the other cells have pictures beside it).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | the reference, unbuffered (the op-amp's output): drive gates only. Every figure holds with 2 pF and no DC load, the load of every bench; a resistive load or a larger capacitor needs a buffer |
| TRIM0 to TRIM4 | input, 3.3 V logic | trim code, TRIM4 the MSB; code 16 (TRIM4 high alone) is the untrimmed mid code |

## How it works

The core is unchanged from `doc/sizing.md`: R1 (72 units) from VREF to X over Q1, R2 (71 units) and the 31-segment trim string from VREF to the taps, and R3 (10 units) from TAP0 to the 24 Qn units. The trim tree (`bandgap_trim`) passes the selected tap to Y through five NMOS switches, each level driven by two inverters from its TRIM input, so no core current flows through a switch. X goes to the op-amp's non-inverting input and Y to its inverting one, because the loop is negative through Y and positive through X. The net feedback factor is 0.12.

The op-amp (`bandgap_opamp`) is a PMOS pair with an NMOS mirror load, then an NMOS common-source stage whose drain is VREF, pulled up by a PMOS current source. The pair sits in its own n-well on its common source (`tail`), which keeps the supply off X and Y and removes the body effect. A Miller capacitor with a series resistor from COMP to VREF sets the dominant pole.

The bias (`bandgap_bias`) is a beta multiplier in weak inversion on res_xhigh_po, so its current follows VT/R as the core current does. Its unit current is a quarter of the core's two branches, and every PMOS current source in the block is a copy of its 4/6 µm PMOS unit: the tail takes 7 units and the VREF pull-up 7, which keeps the pull-up at 1.7 to 1.8 times the core current at every corner.

The start-up (`bandgap_startup`) senses VREF. Six long PMOS in series pull the node `st` high while VREF is low. Then MSB joins the bias lines PB and NB so that the beta multiplier leaves its zero-current state, MSX2 feeds one PMOS unit of current into X, and MSO holds COMP low so that the output stage pulls VREF up. Once VREF passes the threshold of MSS, `st` falls and only the pull-up current is left, 0.28 to 0.36 µA at 3.6 V in the sizer's simulation of the chain. The kick moves only charge between the bias lines, so from the zero-current state the block draws nothing but leakage at t = 0, which the startup bench checks.

## Sizes

From `kunrefsizer size --kit sky130` (`cells/sky130/bandgap.params.json`, report in `build/sky130/size/sizing.txt`). Widths are totals in fingers of 4 µm, the width of the gm/ID tables. The pair and load are sized from the A_VT that the sizer extracts by Monte Carlo on pairs (12.49 mV·µm for the pfet and 8.02 for the nfet, against the card's 12.0 and 8.2), since commit 573c55e. Before that they were 428/6 µm and 376/12 µm, sized from the card, and the second stage 84/3 µm. The sections below that name an earlier run describe that sizing.

| Device | Size | Notes |
|---|---|---|
| Input pair MP1, MP2 | 464/6 µm, 116 fingers | 2784 µm² each for σ(VOS), gm/ID 18.7 /V |
| Load mirror MN1, MN2 | 356/12 µm, 89 fingers | weak inversion, gm/ID 18.1 /V |
| Second stage MN3 | 80/3 µm, 20 fingers | at the load's gate voltage |
| Tail, VREF pull-up | 7 and 7 PMOS units of 4/6 µm | |
| Miller capacitor | 4 × MIM 21 × 21 µm, 3.53 pF | |
| Zero resistor | 21 coarse units, 178 kΩ | |
| Bias MB1, MB2 | 8/6 µm and 32/6 µm | RB 15 coarse units |
| Start-up pull-up | 6 × 0.42/20 µm | |
| Trim switch | 1.45/0.5 µm | |

Two choices are worth knowing about. The load mirror runs in weak inversion because the first stage's headroom is smallest at the hot corners, where X falls to about 0.49 V. During the design we first drew the load as a stack of four 28/18 µm NMOS in strong inversion, in a hand-written netlist of the same circuit. At the fs_hot crossing that left the pair with 70 mV across it, and there the start-up's kick pushed the pair into triode, so the block settled at 0.39 V with the start-up stuck on. With the weak-inversion load the committed netlists keep 0.57 V or more across the pair (tail to mirror) at every corner of the limits file, crossings included, and an operating point started with `st` high and VREF at 0.4 V lands on the normal state at every one of them (operating points at 2.7 and 3.6 V, run once on 2026-12-25 with a script that is not kept; the start-up bench itself has not been run at the crossings). The tail current is what is left of the 8 µA supply budget, because slewing the pair's tail and the mirror's gate, both large for offset, sets the start-up time.

## Op-amp figures, predicted and simulated

The sizer predicts each figure from its gm/ID tables and pole model. `tests/test_block_figures.py` holds them against ngspice runs of the committed netlists at tt within the tolerances below. The simulated column is from one run of that test's functions on 2026-12-25, on the sources of the commit that adds this page.

| Figure | Predicted | Simulated | Tolerance |
|---|---|---|---|
| Op-amp DC gain with the core's load | 66.5 dB | 65.8 dB | ±3 dB |
| Unity-gain frequency | 2.41 MHz | 1.97 MHz | ±30 % |
| Phase margin in the loop, tt | 81.4° at 133 kHz | 76.7° at 134 kHz | ±10° |
| Loop gain at 1 kHz, tt | 41.7 dB | 41.4 dB | ±3 dB |
| σ(VOS), load included (40 samples) | 0.374 mV | 0.361 mV | ±30 % |
| Supply current, tt, 3.3 V | 7.56 µA | 7.60 µA | ±10 % |
| Supply current, fast_hot, 3.6 V | 12.0 µA | 12.27 µA | ±10 % |
| Least margin past saturation, ss, −40 °C, 2.7 V | 673 mV (MTAIL) | 670 mV (MTAIL) | ±100 mV |

The two loop rows are taken from the loop bench below at tt and 3.3 V. The pole model reads high at the hot corner (85.5° predicted at fast_hot against 72.9° measured at 3.6 V), so the sizer aims at 60°, well above the 45° that the loop must keep.

## Loop stability

The loop bench (`python -m kunrefsizer.benches loop`) rebuilds the block from its six sub-cells and breaks the loop at the op-amp output. A voltage source sits between the op-amp's OUT (`oa`) and everything that it drives (`vref`: the resistor array, the start-up's sense gate), and a current source feeds `vref`. Two AC runs, one with each source, give the voltage and current loop gains Tv and Ti, and Middlebrook's combination T = (Tv·Ti − 1)/(Tv + Ti + 2) is the loop gain with every load in place (finding 13). The 2 pF is on `oa`. The combination does not care on which side of the break a load sits, and a test moves the 2 pF to `vref` and gets the same margin within 0.1°. Every path from the op-amp back to X and Y passes the break, the start-up's included. The bench fails when T is not positive at 1 Hz, because then the positive path through X wins over the negative one through Y, and when T never falls through 1.

![Loop gain at tt, 3.3 V](pictures/loop_tt.svg)

The picture is the bench's own plot (`loop.svg` in its run folder) from a run at tt and 3.3 V with signoff's header, on the sources of the commit that adds this section. Crossover is at 134 kHz with 76.7° of margin. The loop gain is 47 dB up to a few hundred hertz (the dominant pole sits near 500 Hz) and then falls at about 20 dB per decade, 22.7 dB at 10 kHz.

The own row `phase_margin` of `signoff/bandgap_sky130.toml` holds the margin at 45° or more. From `signoff run signoff/bandgap_sky130.toml --only spec` on the same sources (2026-12-25):

| Corner | Supply | Phase margin | Crossover | Loop gain at 1 kHz |
|---|---|---|---|---|
| tt | 2.7 V | 75.8° | 128 kHz | 41.0 dB |
| tt | 3.6 V | 77.0° | 136 kHz | 41.6 dB |
| slow_cold | 2.7 V | 79.3° | 94 kHz | 38.8 dB |
| slow_cold | 3.6 V | 80.9° | 103 kHz | 39.5 dB |
| fast_hot | 2.7 V | 72.0° | 179 kHz | 42.9 dB |
| fast_hot | 3.6 V | 72.9° | 188 kHz | 43.4 dB |

The margin is held once against a second method in `tests/test_block_figures.py::test_loop_against_steps_in_a_transient_at_tt`. With 77° of margin the closed loop has no overshoot to read, so the test injects a 1 mV step through the voltage source and a 100 nA step through the current source in two transient runs, transforms the sampled responses, and combines them as above. It gets 76.8° at 134 kHz against the AC run's 76.7°, and holds them within 2°. After extraction the top cell is one flat netlist with no place for a break (finding 16), so the bench takes the sub-cells from their own netlists with `--cells FOLDER`, which a test exercises on a stand-in.

## Supply rejection

The psrr bench puts 1 V of AC on VDD with the block at code 16 and 2 pF on VREF and prints psrr_db, the rejection at 1 kHz, with the figures at 10 Hz and 10 kHz beside it. It first checks that the operating point has VREF between 1.15 and 1.30 V, since the rejection of a block that has not started means nothing. Same run as the loop table:

| Corner | 2.7 V: 10 Hz, 1 kHz, 10 kHz | 3.6 V: 10 Hz, 1 kHz, 10 kHz |
|---|---|---|
| tt | 77.7, 66.1, 46.5 dB | 79.2, 66.4, 46.6 dB |
| slow_cold | 77.3, 65.1, 45.4 dB | 79.2, 65.4, 45.6 dB |
| fast_hot | 77.2, 67.3, 47.7 dB | 78.4, 67.5, 47.9 dB |

The specification asks for 50 dB at 1 kHz, and the worst is 65.1 dB at slow_cold and 2.7 V. Above a few hundred hertz the rejection falls with the loop gain, 20 dB per decade. `tests/test_block_figures.py::test_psrr_against_a_ripple_in_a_transient_at_tt` holds the AC figure against a transient with 10 mV at 1 kHz on VDD, fitting sine and cosine to VREF over the last two of five periods. It reads 4.82 µV of ripple, 66.34 dB against 66.34 dB from the AC run, with the same phase (−76.6°).

![VREF over VDD at tt, 3.3 V](pictures/psrr_tt.svg)

The picture is the psrr bench's plot from the run at tt and 3.3 V named above.

## Output noise

The noise bench runs `.noise` from VDD to VREF over 10 Hz to 100 kHz and prints vn_uv, the integrated noise, and nv_1k, the density at 1 kHz. It fails on a density that is not finite and positive at some frequency. At tt it prints 160.1 µV and 1238 nV/√Hz, which is not the block's true noise, for two reasons that lie in the kit's models.

- The res_xhigh_po subcircuit writes its body as a resistor whose value depends on the voltage across it, and ngspice runs such a resistor as a behavioural source with no noise. Only the heads make noise. One 8475 Ω unit gives 1.50 nV/√Hz against 11.85 nV/√Hz for 4kT·R. This costs the figure 24 µV (13 %). The same mechanism is why ngspice drops the body's temperature coefficient (see the supply current below).
- A fully-on nfet_g5v0d10v5 has a slightly negative channel thermal noise in this card (BSIM4 version 4.5 without the later clamp on the noise correlation). One trim switch at 3.3 V on the gate gives 2.6 % of 4kT·Ron, and at 3.6 V its noise is negative and printed as nan. The five switches on the code-16 path cost the figure 3.3 µV (2 %).

A copy of the block deck with plain resistor bodies and the tree path as a plain 10.3 kΩ gives 188 µV and 1280 nV/√Hz (a one-off run outside the repository on the committed netlists). The sizer's hand estimate, `kunrefsizer/noise.py`, printed at the end of `sizing.txt`, gives 197 µV. We trust the 188 to 197 µV range and not the bench's 160 µV. `signoff/pending` lists the difference. Referred to VREF through the noise gain 1/β = 8.34 at 1 kHz, the hand estimate is:

| Contributor | At 1 kHz | Share of the power, 10 Hz to 100 kHz |
|---|---|---|
| Q1, mostly the PNP's base-current flicker | 1006 nV/√Hz | 26 % |
| Qn array | 607 nV/√Hz | 11 % |
| Load mirror | 316 nV/√Hz | 18 % |
| Input pair | 291 nV/√Hz | 18 % |
| R3 and the segments below the tap | 270 nV/√Hz | 16 % |
| R2 and the segments above the tap | 137 nV/√Hz | 4 % |
| Trim tree (the sizer's 24 kΩ) | 166 nV/√Hz | 6 % |
| R1 | 37 nV/√Hz | 0.3 % |
| Total | 1299 nV/√Hz | 197 µV |

The pair's thermal noise is taken as 2qI per device in weak inversion. The op-amp alone, simulated open loop with the core's load, gives 19.8 nV/√Hz of pair thermal noise at its input where 2qI gives 34.1, which the kit's noise model explains. Its flicker noise agrees with the hand figure within 1 % for the pair and 16 % for the load. The sizer's tree resistance of 24 kΩ is high, since the five switches measure 10.3 kΩ, so the tree share is overstated. A third of the power comes from the kit's PNP flicker model, which we have not compared with any measured data. `tests/test_block_figures.py::test_noise_bench_against_the_hand_estimate_at_tt` holds the bench at 0.75 to 1.0 times the hand figure, which catches a factor of 2 and would flag a bench that read high.

## Supply current with the card's resistor TC

ngspice keeps the res_xhigh_po body flat over temperature, because the kit gives its TC only in the `.model` of a resistor whose value is an expression, and only the heads' TC is applied. The card's body TC (tc1 = −1.47e-3 − 5e-7·rs, tc2 = 2.7e-6, with rs = 1700 Ω/sq at the low corner) lowers one coarse unit at 125 °C from 7187 Ω to 5734 Ω, so RB falls from 107.8 to 86.0 kΩ. The bias runs in moderate inversion (MB1 at an inversion coefficient of 1.9), so its current rises faster than 1/RB. The EKV law of the beta multiplier, evaluated in a short script of the equations outside the repository with IS fitted at MB1's operating point, gives a bias unit current of 0.909 µA, and the block's sixteen PMOS units (two bias branches, seven for the tail, seven for the pull-up) with the start-up's 0.28 µA give 14.8 µA at fast_hot and 3.6 V, 15.1 µA with the mirrors' output conductance. A one-off ngspice run of the committed netlists with the body's TC written into a scratch copy of the kit's resistor model gives 0.959 µA and 15.94 µA, within the plan's 16 µA budget and about half of the specification's 30 µA. The core current rises from 2.85 to 3.57 µA in that run, and the second stage takes what the pull-up leaves.

| Term at fast_hot, 3.6 V | Hand, body flat | ngspice, body flat | Hand, card TC | ngspice, card TC |
|---|---|---|---|---|
| Bias unit current | 0.682 µA | 0.732 µA | 0.909 µA | 0.959 µA |
| Tail and pull-up, 7 units each | 4.78 µA each | 5.25 µA each | 6.36 µA each | 6.85 µA each |
| Core | 2.81 µA | 2.85 µA | 3.52 µA | 3.57 µA |
| Supply | 11.2 µA | 12.27 µA | 14.8 µA | 15.94 µA |

The sizer reports the card figure as 15.99 µA, from its simulated bias copies read at the RB that the card's TC gives. Its earlier figure of 15.2 µA scaled the bias as 1/RB and read 4 % low.

## Faults

| Fault | Patch | Must fail |
|---|---|---|
| One coarse unit removed from R3 after the refinement | `tests/faults/r3_unit_removed.patch` | `spec:tc_untrimmed` (the sizer predicts 156 ppm/°C) |
| The bias kick MSB left out of the start-up | `tests/faults/startup_removed.patch` | `spec:startup_time` from the zero-current start |

## Rows measured on the schematic

From `.ci/run` on a fresh clone of commit 20b25ab with an empty HOME, 2026-12-25 (`build/signoff/bandgap_sky130/spec/`). Every row was met on the schematic of `bandgap`. signoff still lists the rows as open, because it judges them after extraction and the block has no layout yet.

| Row | Limit | tt 2.7 / 3.6 V | slow_cold 2.7 / 3.6 V | fast_hot 2.7 / 3.6 V |
|---|---|---|---|---|
| vref_untrimmed, −40 to 125 °C | 1.15 to 1.30 V | 1.2271 to 1.2304 V | 1.2284 to 1.2316 V | 1.2257 to 1.2291 V |
| tc_untrimmed (tt, 3.3 V) | ≤ 40 ppm/°C | 15.7 ppm/°C (15.7 at 2.7 and 3.6 V) | 14.8 / 15.0 | 16.4 / 16.4 |
| supply_current, −40 to 125 °C | ≤ 30 µA | 9.80 / 10.24 µA | 8.40 / 8.80 µA | 11.76 / 12.27 µA |
| startup_time at code 16, from the end of the 10 µs ramp and from t = 0 of the zero-current start, until VREF stays within 0.5 % of its final value | ≤ 20 µs | 9.6, 9.1 / 5.5, 8.0 µs | 15.2, 15.7 / 7.6, 10.0 µs | 4.5, 5.8 / 2.6, 5.3 µs |
| supply current at t = 0 of the zero-current start | < 10 nA | 0.06 / 0.08 nA | 0.04 / 0.05 nA | 3.8 / 5.0 nA |

VREF at 27 °C and 3.3 V is 1.2303 V against 1.2300 V predicted by the sizer, and the box TC at tt 15.7 ppm/°C against 16.3 predicted, so `make accept` accepts use case 1 (limits 2 mV and 5 ppm/°C). Both faults were caught in the same run: with one R3 unit removed the TC at tt is 159.0 ppm/°C, and without MSB every one of the twelve start-up runs reports its whole length (40 or 50 µs).

The slowest start is from the zero-current state at slow_cold and 2.7 V, with the ramp start close behind. From the ramp the bias starts only after the ramp ends, and in both starts the pair's tail and the mirror's gate, both large for offset, then slew on the tail current; the last 5 µs are the loop settling into the 0.5 % band. At fast_hot the current at t = 0 of the zero-current start is the junction leakage of the large devices at 125 °C, half of the 10 nA that the bench allows.

The block was also run once at the crossing corners of the limits file, outside CI (`doc/crossings_sky130.md`). Every row holds there after the temp_sweep bench was mended for a spurious sweep solution at fast_hot_highrc, which is kept as an own row.
