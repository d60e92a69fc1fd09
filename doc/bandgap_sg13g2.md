# SG13G2 bandgap reference

The SG13G2 block is the SKY130 block of `doc/bandgap_sky130.md` on IHP's kit: the same op-amp, bias generator, start-up circuit and trim tree, drawn from the same xschem templates with the kit's own symbols (`sg13g2_pr`) and sized by `kunrefsizer size --kit sg13g2` into `cells/sg13g2/bandgap.params.json`. The core is a diode-connected npn13G2 pair on rppd resistors. Its zero-TC voltage is near 1.05 V on this kit, so the core hangs from the tap T of an output divider (`bandgap_divider`, 6 units from VREF to T and 40 units from T to VSS), and VREF is V(T)/k with k = 0.87. The op-amp drives VREF, the divider and the start-up's sense gate. The block is held at schematic level for the first release: `signoff run signoff/bandgap_sg13g2.toml` simulates xschem's netlists, and no cell has a layout.

## Ports

The ports are those of the SKY130 block.

| Port | Direction | Meaning |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | supply | ground and substrate |
| VREF | output | the reference, unbuffered (the op-amp's output): drive gates only. Every figure holds with 2 pF and no DC load, the load of every bench; a resistive load or a larger capacitor needs a buffer |
| TRIM0 to TRIM4 | input, 3.3 V logic | trim code, TRIM4 the MSB; code 16 is the untrimmed mid code |

## What differs from SKY130

| Part | SKY130 | SG13G2 |
|---|---|---|
| Bipolar | pnp_05v5, emitter on the node | npn13G2, collector and base on the node, emitter on VSS |
| Resistor | res_xhigh_po 1.41 × 5.705 µm units | rppd 0.5 × 14.67 µm units |
| MOS | nfet/pfet_g5v0d10v5 | sg13_hv_nmos/pmos, fingers as ng |
| Miller capacitor | cap_mim_m3_1, 2 fF/µm² | cap_cmim, 1.5 fF/µm² |
| Output | VREF at the core's top | VREF through the divider to the core's top T |
| Supply budget at tt | 8 µA | 14 µA, since VREF also sources the divider's 4 µA |

The sizer's core model carries the divider: the feedback factor is multiplied by the tap's gain, the op-amp's load is the divider's top in series with its bottom and the core in parallel, and the VREF pull-up must source the core and the divider's bottom. The NMOS mismatch coefficient of the kit is 7.0 mV·µm against 4.5 mV·µm for the PMOS (`sg13g2_moshv_mismatch.lib`), so the pair takes only 35% of the offset budget, where SKY130 gives it 80%. With a larger share the weak-inversion load mirror grew to 1388/10 µm and the second stage, biased at the mirror's gate voltage, to 1500/3 µm.

## Sizes

From `kunrefsizer size --kit sg13g2` (report in `build/sg13g2/size/sizing.txt`). The pair and load are sized from the A_VT that the sizer extracts by Monte Carlo on pairs (4.55 mV·µm for the pmos and 7.34 for the nmos, against the card's 4.51 and 7.00), since commit 573c55e. Before that they were 140/6 µm and 152/10 µm, sized from the card, with a second stage of 144/3 µm, and the sections below that name an earlier run describe that sizing.

| Device | Size | Notes |
|---|---|---|
| Input pair | 144/6 µm, 36 fingers | gm/ID 17.4 /V, own n-well on its common source |
| Load mirror | 172/10 µm, 43 fingers | gm/ID 21.0 /V |
| Second stage | 164/3 µm, 41 fingers | |
| Tail, VREF pull-up | 7 and 19 PMOS units of 4/6 µm | bias unit 0.488 µA |
| Miller capacitor | 3 × cmim 20 × 20 µm, 1.80 pF | |
| Zero resistor | 9 units, 68 kΩ | |
| Bias | RB 16 units | |
| Start-up pull-up | 12 × 0.3/10 µm | |
| Trim switch | 1.3/0.45 µm | |

The sizer predicts 80.5 dB of op-amp gain, 2.86 MHz unity-gain frequency, σ(VOS) 0.372 mV, 13.96 µA at tt and 19.8 µA at fast_hot and 3.6 V, and a loop margin of 73.7 to 75.9°. `tests/test_block_figures_sg13g2.py` holds them against ngspice runs of the committed netlists at tt, within the tolerances of the SKY130 block. The simulated figures below are from one run of that test's functions on 2026-12-25, on the sources of the commit that adds this sentence.

| Figure | Predicted | Simulated | Tolerance |
|---|---|---|---|
| Op-amp DC gain with the core's load | 80.5 dB | 80.4 dB | ±3 dB |
| Unity-gain frequency | 2.86 MHz | 2.58 MHz | ±30 % |
| Phase margin in the loop, tt, 3.3 V | 75.3° | 69.5° | ±10° |
| Loop gain at 1 kHz, tt | 49.1 dB | 49.6 dB | ±3 dB |
| σ(VOS), load included (40 samples) | 0.372 mV | 0.311 mV | ±30 % |
| Supply current, tt, 3.3 V | 13.96 µA | 13.94 µA | ±10 % |
| Supply current, fast_hot, 3.6 V | 19.80 µA | 19.87 µA | ±10 % |

The DC gain first came out 86.2 dB against 80.4 dB simulated. The first stage's output resistance was the whole error: the tables gave gds/ID at VDS = 1.65 V, while the pair sits at 0.79 V and the load at 0.56 V, where PSP gives about twice that, so the sizer had 50.0 MΩ where the circuit has 25.7 MΩ. The SG13G2 tables therefore also sweep each finger at 0.6 V (`gds_vds_v` in the kit file), and the sizer reads ln(gds/ID) linearly in ln(VDS) at each device's own drain voltage. That changed no size (the sizer wrote the same parameter file), only the predicted figures. SKY130's tables have no second drain voltage and are read as before. The margins past saturation at ss, −40 °C and 2.7 V are held within 100 mV by the same test. Note that the sizer's corner tables use the typical HBT, while signoff runs hbt_wcs and hbt_bcs at slow_cold and fast_hot.

## Rows measured on the schematic

From `signoff run signoff/bandgap_sg13g2.toml` on the working tree of the commit that adds this page (2026-12-25, `build/signoff/bandgap_sg13g2/spec/`). Every row was met on the schematic. signoff lists them as open, because it judges rows after extraction.

| Row | Limit | tt 2.7 / 3.6 V | slow_cold 2.7 / 3.6 V | fast_hot 2.7 / 3.6 V |
|---|---|---|---|---|
| vref_untrimmed, VREF at 27 °C | 1.15 to 1.30 V over temperature | 1.1953 / 1.1953 V | 1.2024 / 1.2024 V | 1.1905 / 1.1905 V |
| tc_untrimmed (tt, 3.3 V) | ≤ 40 ppm/°C | 9.05 ppm/°C | 15.8 (not a row) | 18.5 (not a row) |
| psrr_1khz | ≥ 50 dB | 68.6 / 68.3 dB | 68.2 / 68.0 dB | 69.0 / 68.5 dB |
| phase_margin (own row) | ≥ 45° | 69.3 / 69.5° | 71.2 / 71.4° | 66.2 / 66.4° |
| loop gain at 1 kHz | printed | 49.5 / 49.7 dB | 48.4 / 48.6 dB | 50.6 / 50.7 dB |
| startup_time at code 16, timed as in `doc/bandgap_sky130.md` | ≤ 20 µs | 2.4, 4.2 / 0.6, 3.7 µs | 3.0, 3.9 / 2.0, 3.6 µs | 1.6, 3.6 / 0.5, 3.5 µs |
| supply current at t = 0 of the zero-current start | < 10 nA | 0.004 / 0.04 nA | < 0.001 nA | 3.4 / 5.7 nA |

VREF over temperature lies between 1.1872 V (fast_hot, 2.7 V) and 1.2030 V, and the supply current reaches 19.87 µA at fast_hot and 3.6 V against the specification's 30 µA. The noise bench prints 141.2 µV at tt, and on this kit it can be trusted. Neither SKY130 trap is present (`doc/bandgap_sky130.md`, output noise): one rppd unit gives exactly 4kT·R, since the r3_cmc model gives its body thermal noise, and a fully-on sg13_hv_nmos switch gives 1.01 times 4kT·Ron at 2.0 to 3.6 V on the gate. A hand estimate gives 149 µV (one-off runs outside the repository). Its noise gain from the op-amp input to VREF is 7.38, because the core loads the divider's bottom and dT/dVREF is 0.709 in small signal rather than k. The op-amp gives 57 % of the power, almost all of it thermal, and the R2 and R3 sides 29 %. Note that in ngspice's printed noise summary the one-line total of each OSDI device is wrong, while the noise sources under it are right and add up to the total.

On the rebuilt block of the loop bench, Newton found no operating point at fast_hot and 2.7 V from scratch (every stepping failed), while the top cell's converged. The loop bench therefore starts the rebuilt block from the top cell's operating point (nodesets on the bias lines, X, Y, COMP, T and VREF), which changes no figure on SKY130.

## Faults and acceptance

Both faults of the specification are caught in the same run: with one coarse unit removed from R3 (`tests/faults/r3_unit_removed_sg13g2.patch`) the TC at tt is 130.1 ppm/°C, and without the start-up's bias kick (`tests/faults/startup_removed.patch`, shared with SKY130 because both kits use one start-up template) every start-up run reports its whole length, 40 or 50 µs. `make accept` holds the sizer's prediction at tt against the temp_sweep: VREF at 27 °C 1.19529 V predicted against 1.19533 V, and box TC 9.65 against 9.05 ppm/°C, inside 2 mV and 5 ppm/°C.

## Not done

The block was run once at the crossing corners outside CI, and every row holds there (`doc/crossings_sg13g2.md`). The trim bench, the mismatch rows and the layout are later work. Everything open is listed in `signoff/pending`.
