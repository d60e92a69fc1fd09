# SKY130 bandgap reference

The block is the op-amp-looped bandgap of `doc/sizing.md`, completed with its own op-amp, bias generator, start-up circuit and trim tree, all sized by `kunrefsizer size --kit sky130` and drawn as xschem schematics from `cells/sky130/bandgap.params.json`. It runs from 2.7 to 3.6 V and gives about 1.23 V from −40 to 125 °C. At this stage the block is held at schematic level: `signoff` simulates the netlists that xschem writes, and only the two arrays have layouts.

![Top cell bandgap](pictures/bandgap.svg)

The picture is written by `make pictures` from `cells/sky130/bandgap.sch` (the other cells have pictures beside it).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | the reference; every bench loads it with 2 pF |
| TRIM0 to TRIM4 | input, 3.3 V logic | trim code, TRIM4 the MSB; code 16 (TRIM4 high alone) is the untrimmed mid code |

## How it works

The core is unchanged from `doc/sizing.md`: R1 (72 units) from VREF to X over Q1, R2 (71 units) and the 31-segment trim string from VREF to the taps, and R3 (10 units) from TAP0 to the 24 Qn units. The trim tree (`bandgap_trim`) passes the selected tap to Y through five NMOS switches, each level driven by two inverters from its TRIM input, so no core current flows through a switch. X goes to the op-amp's non-inverting input and Y to its inverting one, because the loop is negative through Y and positive through X. The net feedback factor is 0.12.

The op-amp (`bandgap_opamp`) is a PMOS pair with an NMOS mirror load, then an NMOS common-source stage whose drain is VREF, pulled up by a PMOS current source. The pair sits in its own n-well on its common source (`tail`), which keeps the supply off X and Y and removes the body effect. A Miller capacitor with a series resistor from COMP to VREF sets the dominant pole.

The bias (`bandgap_bias`) is a beta multiplier in weak inversion on res_xhigh_po, so its current follows VT/R as the core current does. Its unit current is a quarter of the core's two branches, and every PMOS current source in the block is a copy of its 4/6 µm PMOS unit: the tail takes 7 units and the VREF pull-up 7, which keeps the pull-up at 1.7 to 1.8 times the core current at every corner.

The start-up (`bandgap_startup`) senses VREF. Six long PMOS in series pull the node `st` high while VREF is low. Then MSB joins the bias lines PB and NB so that the beta multiplier leaves its zero-current state, MSX2 feeds one PMOS unit of current into X, and MSO holds COMP low so that the output stage pulls VREF up. Once VREF passes the threshold of MSS, `st` falls and only the pull-up current is left, 0.28 to 0.36 µA at 3.6 V in the sizer's simulation of the chain. The kick moves only charge between the bias lines, so from the zero-current state the block draws nothing but leakage at t = 0, which the startup bench checks.

## Sizes

From `kunrefsizer size --kit sky130` (`cells/sky130/bandgap.params.json`, report in `build/sky130/size/sizing.txt`). Widths are totals in fingers of 4 µm, the width of the gm/ID tables.

| Device | Size | Notes |
|---|---|---|
| Input pair MP1, MP2 | 428/6 µm, 107 fingers | 2568 µm² each for σ(VOS), gm/ID 18.7 /V |
| Load mirror MN1, MN2 | 376/12 µm, 94 fingers | weak inversion, gm/ID 18.0 /V |
| Second stage MN3 | 84/3 µm, 21 fingers | at the load's gate voltage |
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
| σ(VOS), load included (40 samples) | 0.374 mV | 0.361 mV | ±30 % |
| Supply current, tt, 3.3 V | 7.56 µA | 7.60 µA | ±10 % |
| Supply current, fast_hot, 3.6 V | 12.0 µA | 12.27 µA | ±10 % |
| Least margin past saturation, ss, −40 °C, 2.7 V | 673 mV (MTAIL) | 670 mV (MTAIL) | ±100 mV |

The loop at the other corners, from the same run (not held by a test yet): slow_cold 79.3° at 94 kHz against 78.4° predicted, and fast_hot 72.9° at 188 kHz against 85.5° predicted. The pole model reads 13° high at fast_hot, so the sizer aims at 60°, well above the 45° that the loop must keep. The loop gain at 1 kHz is 38.8 to 43.4 dB.

With the model card's resistor TC, which ngspice does not apply to the res_xhigh_po body, every current in the block rises by the same factor at 125 °C. The sizer's hand figure for the supply at fast_hot and 3.6 V is then 15.2 µA, inside the plan's 16 µA budget.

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
| startup_time, ramp and zero-current start | ≤ 20 µs | 9.6, 9.1 / 5.5, 8.0 µs | 15.2, 15.7 / 7.6, 10.0 µs | 4.5, 5.8 / 2.6, 5.3 µs |
| supply current at t = 0 of the zero-current start | < 10 nA | 0.06 / 0.08 nA | 0.04 / 0.05 nA | 3.8 / 5.0 nA |

VREF at 27 °C and 3.3 V is 1.2303 V against 1.2300 V predicted by the sizer, and the box TC at tt 15.7 ppm/°C against 16.3 predicted, so `make accept` accepts use case 1 (limits 2 mV and 5 ppm/°C). Both faults were caught in the same run: with one R3 unit removed the TC at tt is 159.0 ppm/°C, and without MSB every one of the twelve start-up runs reports its whole length (40 or 50 µs).

The slowest start is from the zero-current state at slow_cold and 2.7 V, with the ramp start close behind. From the ramp the bias starts only after the ramp ends, and in both starts the pair's tail and the mirror's gate, both large for offset, then slew on the tail current; the last 5 µs are the loop settling into the 0.5 % band. At fast_hot the current at t = 0 of the zero-current start is the junction leakage of the large devices at 125 °C, half of the 10 nA that the bench allows.
