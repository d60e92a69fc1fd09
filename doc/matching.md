# Mismatch coefficients by Monte Carlo on pairs

The sizer used to take the MOS mismatch coefficient straight from the kit's model card. `kunrefsizer/matching.py` extracts the coefficients itself instead: it places many independent pairs of the kit's own devices in one deck, loads the kit's mismatch sections, and reads one operating point, in which every instance has drawn its own mismatch. The spread of the pair differences gives each coefficient, and each one is printed beside the figure that the card gives for it.

    python -m kunrefsizer.matching --kit sky130 [--bias FOLDER | --bias NAME=VALUE,...] [--no-cache]

The table goes to standard output and the progress to standard error. By default the bias comes from the sizer's output in `build/KIT/size` (its `bandgap.params.json` and `sizing.json`), so `make size` must have run. A bias can also be typed, for example `--bias pair_ua=1.58,pair_w_um=428,load_ua=1.58,load_w_um=376,bipolar_ua=0.908/0.0378,unit_um=1.41/5.705,trim_um=2.85/0.51`.

## What is measured

The deck holds these groups, each of them pairs of identical devices. The counts, the seed, the finger counts and the bipolar sizes are in the `[matching]` table of the kit file, and the bias (currents and resistor sizes of the block) comes in as an argument.

| Group | Devices | Bias | Read |
|---|---|---|---|
| Input pair | the kit's 5 V (SKY130) or HV (SG13G2) pmos at `[block] pair_l_um`, 2, 8, 32 and 128 fingers of 4 µm, 100 pairs each | the block pair's current density, diode-connected with body on source | σ(ΔVGS) |
| Load mirror | the nmos at `[block] load_l_um`, the same fingers and count | the load's current density, diode-connected | σ(ΔVGS) |
| Coarse unit | `res.unit` of the parameter file, 200 pairs | 1 µA into each body | σ(ΔR/R) |
| Trim segment | `res.trim`, 200 pairs | 1 µA | σ(ΔR/R) |
| Bipolar | two sizes, 200 pairs of each at each current | Q1's current and one Qn unit's (I/n) | σ(ΔVBE) |

The MOS groups run at the block's current density rather than its current, so that every area sits at the block's inversion level (gm/ID of 18.8/V for the SKY130 pfet, 17.3/V for the SG13G2 pmos). They are diode-connected, which puts the pair at VSD = VSG rather than at its drain voltage in the block. On SG13G2 a run with the drain held 0.2 V further from the source gave the same σ to 0.01 %. Every device line is written the way the block writes it, with `ngbehavior=hsa` and nf fingers on SKY130 and ng fingers on SG13G2. The only change is that the SKY130 pnp's base goes to ground through a 0 V source of its group, so that the group's base current can be read.

The bipolar sizes are:

| Kit | Block's unit | Second size | Why |
|---|---|---|---|
| SKY130 | pnp_05v5_W3p40L3p40 | pnp_05v5_W0p68L0p68 | the kit draws both from the same global coefficients, the large cell with its own factors (0.13 on IS, 0.45 on BF), so the pair of sizes shows the card's own area scaling. Parallel instances of the block's unit would only show the 1/√m of independent draws. |
| SG13G2 | npn13G2 with Nx = 1 | npn13G2 with Nx = 8 | the kit draws its area factor `qarea` once per instance whatever Nx (design review, finding 24) |

The runner seeds the one operating point with `setseed` before `reset`, so a seed gives the same samples on every run. The deck tightens `reltol` to 1e-7, because at ngspice's default a node may stop 1e-3 of its voltage away from the solution, which is more than the pair differences of the large MOS areas (with the defaults, one SKY130 bipolar group moved by 0.17 %). The deck also uses KLU, because with Sparse most of the operating point went into reordering the matrix.

## Fit and intervals

For each MOS kind, σ of the pair differences at area W·L is fitted to σ = A/√(W·L) through the origin. A² is the mean of σ²·W·L over the areas, weighted by their degrees of freedom (pairs − 1), which is the maximum-likelihood line when every pair difference is Gaussian. The pair's coefficient is A and one device's is A/√2. Its 95 % interval is the chi-square interval of that pooled variance (with 4 × 99 degrees of freedom, about ±7 %). Bartlett's test of the per-area variances says whether one A fits every area, and the report prints its p value.

The resistor and bipolar figures are the sample σ of each group with its own chi-square interval (199 degrees of freedom, about ±10 %). One unit is the pair over √2. The resistor's area coefficient is one unit's σ times √(W·L). For the two bipolar sizes at one current, the ratio σ(smaller emitter)/σ(larger emitter) gets its interval from the F law of the two sample variances. The coefficient scales with area when √(area ratio) lies inside that interval.

## The card's figures

The card figures are read from the kit's own files, and a missing file or parameter stops the run with its name.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| MOS A_VT, one device | `sw_mm_vth0_*` of `models_global.spice` | `sg13g2_hv_*_delvto_mm`, with the mobility term `*_factuo_mm` added as factuo/(gm/ID) at the measured gm/ID |
| Resistor unit | body `sw_mm_..._res_xhigh_po`/√(W·L) and head `..._res_generic_po_head`/√W, weighted by their shares of the unit's resistance. Both heads of an instance take one `rhead` parameter, so they add as one draw | the r3_cmc card's `smm_rsh`/√(W·L), `smm_w`/(√L·W) and `smm_l`/(√W·L) on the body, weighted by the body's share. The contacts draw nothing |
| Bipolar unit | VT·σ(IS)/IS from `mm_is`, and BF from `mm_bf` weighted by the measured IB/IE | VT·σ(qarea) |

On SKY130, `mm_bf` raises BF and lowers ISE and VAF, so the whole base current falls by the same fraction and VBE at a fixed emitter current moves by VT·(IB/IE)·mm_bf. That adds to the IS term in quadrature, and the table's card column holds the sum (IB/IE is 0.066 to 0.077 at the block's currents). The report also prints the IS term alone. Two things are left out of the card figure: the emission coefficients (1.0009 and 1.028) and the `xti` term that `mm_is` also moves, which lowers the IS term of the large cell by about 5 % at 27 °C if ngspice takes the card's `tref = 30` as its nominal temperature. On SG13G2, `qarea` scales every current and resistance of the transistor together, so BF does not move.

## Results

Measured with the bias of the blocks sized at commit d3a6a9f (pair 428/6 µm and load 376/12 µm on SKY130), at tt and 27 °C, seed 11, with `python -m kunrefsizer.matching --kit KIT --no-cache`. The sizer measures at the current density of the pair and load that the card's coefficients give, which are these sizes, so its report prints the same figures. One device or one unit:

| Figure | SKY130 extracted | card | SG13G2 extracted | card |
|---|---|---|---|---|
| pmos A_VT (mV·µm) | 12.49 (11.68 to 13.43) | 12.00 | 4.55 (4.25 to 4.89) | 4.51 |
| nmos A_VT (mV·µm) | 8.02 (7.49 to 8.62) | 8.20 | 7.34 (6.86 to 7.89) | 7.00 |
| coarse unit σ(ΔR/R) (%) | 1.540 | 1.612 | 0.765 | 0.743 |
| trim segment σ(ΔR/R) (%) | 3.324 | 3.120 | 3.038 | 3.186 |
| block's bipolar at Q1's current σ(VBE) (µV) | 66.0 | 70.2 | 2724 | 2587 |
| block's bipolar at I/n σ(VBE) (µV) | 66.3 | 74.6 | 2568 | 2587 |
| second size at Q1's current σ(VBE) (µV) | 459.4 | 440.6 | 2611 | 2587 |

Every extracted figure lies within four standard errors of its card figure (14 % for A_VT, 20 % for the others), which is also what the tests hold, and every one is far from the factor √2 between a device and a pair. With seeds 1 to 4 and 11 the SKY130 figures lay between 0.89 and 1.13 times their card figures. On SG13G2 the MOS read 1 to 7 % above the card with seeds 1, 2 and 11.

The bipolar sizes do not scale with area on either kit. On SG13G2, σ of Nx = 1 over Nx = 8 is 1.04 (0.91 to 1.20) at Q1's current and 1.04 (0.90 to 1.19) at I/n, against √8 = 2.83 for a coefficient that scaled, so eight emitters in one instance match no better than one. Only more instances lower the npn13G2's mismatch. On SKY130, σ of W0p68L0p68 over W3p40L3p40 is 6.96 (6.05 to 8.00) and 7.19 (6.25 to 8.26), against √25 = 5 and the card's 6.3 and 5.9, so the large cell matches better than its area alone would give.

A cold extraction on one worker took 15 s for SKY130 (4000 devices) and 24 s for SG13G2. The time goes mostly into the instances rather than the solve: in a deck of 800 SG13G2 pmos, expanding and parsing them took 2.9 s and the operating point 0.6 s, and the runner parses a deck twice (at load and again at `reset`). A second call with the same kit and bias reads the cache and runs no ngspice.

## Cache

The samples (every node voltage, the gm of eight devices of each MOS group and the base currents) are kept as JSON in `$KUNREFSIZER_CACHE`, or else `$XDG_CACHE_HOME/kunrefsizer`, or else `~/.cache/kunrefsizer`. The file's key holds the kit, the `[matching]` table, the bias, a hash of the deck and of the init lines, the seed, and the SHA-256 of every file that the deck loads. Those files are found by following the deck's `.lib` and `.include` lines through the kit's files, within the named section of each `.lib`, plus the OSDI files of the kit's init lines, and they are named relative to `PDK_ROOT`, so the same PDK under another root gives the same key. Floats are written at full precision and the figures are always computed from the samples, so figures from the cache are bit-identical to those of a fresh run. A file that does not parse, holds another key or holds samples of the wrong count or type is ignored and written again. A cache that cannot be written costs a simulation on the next call and changes no figure, so that is only reported.

## Interface

| Name | Gives |
|---|---|
| `extract(kit, bias, runner=None, cache=True, progress=None)` | `Coefficients`. `runner(netlist, points, init_lines)` runs the deck, such as the sizer's `Runner`, and one worker is used without one |
| `Bias(pair_ua, pair_w_um, load_ua, load_w_um, bipolar_ua, unit_um, trim_um)` | the block's currents in µA and sizes in µm. `bias_of(params, figures)` builds it from the parameter file and the sizer's block figures, `bias_of_folder(folder)` from the sizer's output |
| `Coefficients.mos[kind].fit` | `device` and `pair` in V·µm, with `low`, `high` and `device_interval`. `.card` is the card's one-device figure |
| `Coefficients.resistor["unit" or "trim"]` | `unit` and `pair` as fractions, `area_coefficient` in fraction·µm, `card_unit` |
| `Coefficients.bipolar`, `bipolar_at(label, current_ua)` | `unit` and `pair` in V, `card`, `card_is`, `base_fraction` |
| `Coefficients.scaling` | per current, `ratio` with `low` and `high`, `expected` (√ area ratio), `scales` |
| `Coefficients.summary()`, `table(coefficients)` | the figures as plain numbers for a JSON report, and the report's text |
| `card_coefficients(kit)`, `pelgrom_fit(areas_um2, sigmas, pairs)` | the card's terms, and the fit on its own |

## Tests

`tests/test_matching.py` holds the fit against its closed-form figures for an exact line and for one point off, its interval against the chi-square and F tables and a coverage count, the card figures of both kits by hand, the refusals (the kit nokit, a missing `PDK_ROOT`, a plan with fewer than two pairs, fewer than three areas, garbled areas, sigmas, biases and card files), the cache with a stub runner and with PDK trees of linked files, and one cold extraction a kit held against the card. The file takes about 40 s, of which the two extractions take 12 s (SKY130) and 21 s (SG13G2).
