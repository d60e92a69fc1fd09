# Spread of VREF

`kunrefsizer/spread.py` predicts the standard deviation of VREF at code 16, untrimmed, at 27 °C and the typical corner, source by source, from the mismatch coefficients of single devices and the sensitivities of the sized core. It also predicts the box TC after the 27 °C trim of the worst of 40 samples. The coefficients are either the kit card's (`card_coefficients`) or the tool's own extracted ones, passed as a `Coefficients`. From the command line it reads the sizer's report and the parameter file beside it and uses the card:

    python -m kunrefsizer.spread build/sky130/size/sizing.json [--params FILE] [--json]

## How each source reaches VREF

The op-amp holds X = Y + VOS, so I1·R1 = I2·R2 − VOS and I2·R3 = VBE(Q1) − VOS − VBE(Qn), with R2 and R3 as the sense tap sees them (the R2 side holds 31 − code segments and the R3 side holds code segments). A change of any element also moves I1 and I2, and with them both VBEs by VT·δ(ln I). Solving these relations to first order gives the sensitivities below for a core without divider. Here G = 1 + R2/R3, V12 = I2·R2, VT = ΔVBE/ln(n·I1/I2) and a resistor change is relative.

| Change | δVREF |
|---|---|
| op-amp offset VOS | −(1 + VT/V12)·(G + VT/ΔVBE)·VOS |
| R1 | −VT·(G + VT/ΔVBE) |
| R2 side | VT·(G + VT/ΔVBE) + V12 |
| R3 side | −(V12 + VT) |
| VBE(Q1) at a fixed current | (G + VT/ΔVBE)·δVBE |
| VBE(Qn) at a fixed current | (1 − G − VT/ΔVBE)·δVBE |

The offset gain is therefore 8.35 on SKY130, not G = 7.66. On SG13G2 VREF = V(T)·(1 + RDT/RDB) + RDT·(I1 + I2), so every core term is divided by k, the change of the core current adds its part through RDT, and the divider ratio adds V(T)·RDT/RDB·(δRDT/RDT − δRDB/RDB). The offset gain there is 7.39 against G/k = 5.16. The collector-ratio core is covered by the same relations with I1/I2 = R2/R1.

ΔVBE is read back from the refined core's simulated VREF rather than taken as k/q·T·ln(n·I1/I2) from the characterised slope. On SG13G2 ΔVBE is not proportional to T, and the slope times T reads 88.3 mV where the core has 84.0 mV.

Each resistor group is a chain of independent units and segments, so its relative σ is √(Σ (R·σ)²)/Σ R. A Qn array of n independent instances moves by σ(VBE)/√n. The design's Q1 is one instance and its array n instances, as the decks and schematics place them. The sources are independent, so their variances add, and each source's share is its share of the variance.

## Card coefficients

The card's terms are read by `matching.card_coefficients`, the same reader that the extraction is held against (`doc/matching.md`), and spread.py adds only the XTI term and the base share. The figures below are at the units of the committed sizings. Before that reader served both, spread.py read the SG13G2 rppd terms itself with a slightly different effective width, which gave 3.17 % for the segment.

| Coefficient | SKY130 | SG13G2 |
|---|---|---|
| A_VT, pmos and nmos | 12 and 8.2 mV·µm | 4.5 and 7.0 mV·µm |
| one coarse unit | 1.61 % | 0.74 % |
| one trim segment | 3.12 % | 3.19 % |
| σ(VBE) of one bipolar instance | 71 µV | 2.65 mV |
| σ(XTI) of one instance | 0.0108 | none drawn |

On SKY130 the res_xhigh_po body draws sw_mm_sky130_fd_pr__res_xhigh_po over √(W·L) and both heads of a body draw sw_mm_sky130_fd_pr__res_generic_po_head together over √W. The pnp_05v5_W3p40L3p40 draws IS (0.13 times the card's IS coefficient, 0.216 %) and BF (0.45 times its BF coefficient, 2.49 %), and it takes XTI as 5.0·(1 + mm_is), so the IS draw moves XTI by 0.0108 a sigma. A BF draw moves the whole base current, which is 6.6 % of the emitter current at Q1's 0.91 µA (one ngspice point), so BF gives 37 % of the variance of VBE. On SG13G2 rppd draws its sheet resistance and its width and length through the r3_cmc model, and the npn13G2 draws one area factor of 10 % for each instance. The area is VBIC's own, so it scales the currents and capacitances and divides the resistances, and no temperature exponent is drawn with it.

## Prediction of the sizings of commit d3a6a9f, with the card's coefficients

These figures were made with `python -m kunrefsizer.spread build/KIT/size/sizing.json` on the sizings of commit d3a6a9f, before the pair and load were sized from the extracted coefficients. `doc/offset_and_spread.md` gives the prediction of the committed sizing.

| Source | SKY130 | SG13G2 |
|---|---|---|
| input pair | 2.80 mV | 1.62 mV |
| load mirror | 1.39 mV | 2.22 mV |
| R1 | 0.40 mV | 0.27 mV |
| R2 side | 1.44 mV | 0.67 mV |
| R3 side | 2.76 mV | 1.03 mV |
| divider top and bottom | | 0.72 and 0.17 mV |
| Q1 | 0.57 mV | 17.54 mV |
| Qn array | 0.10 mV | 2.96 mV |
| σ of VREF | 4.47 mV | 18.06 mV |
| 3σ | 13.4 mV (1.09 %) | 54.2 mV (4.53 %) |

The SKY130 σ(VOS) of 0.374 mV compares with 0.361 mV from a 40-sample run of the block. On SG13G2 an earlier 30-sample split of the block gave 18.2 mV from the npn13G2 alone (17.8 mV here), 2.3 mV from the MOS (2.75 mV) and 1.3 mV from rppd (1.45 mV). A 120-sample run gave an untrimmed σ of 14 to 16 mV at the three corners, against 18.1 mV here.

## Trimmed TC of the worst of 40 samples

The trim cancels the 27 °C error with a change of the gain on ΔVBE. An error that follows ΔVBE(T) is removed at every temperature, which covers the resistor ratios and the core current in the divider top. The other errors leave a tilt.

| Part | Its error over temperature | SKY130 | SG13G2 |
|---|---|---|---|
| op-amp offset | constant | 8.47 ppm/°C a sigma | 8.05 ppm/°C |
| divider ratio | constant | | 1.37 ppm/°C |
| bipolar draw | proportional to T, and on SKY130 the XTI draw, −VT·δXTI·ln(T/Tnom) | 6.44 ppm/°C | 2.53 ppm/°C |
| half trim step | a gain error of half the worst step | 4.69 ppm/°C | 4.87 ppm/°C |
| curvature floor | the refined core's predicted box TC at tt | 16.29 ppm/°C | 9.65 ppm/°C |

A constant error e leaves e·(1 − ΔVBE(T)/ΔVBE) after the trim, about 22.7 ppm/°C per millivolt of input offset on SKY130. The plan's estimate of about 18 ppm/°C per millivolt takes the offset gain as G. An error proportional to T is removed only where ΔVBE is proportional to T, which holds on SKY130 and is 5 % off on SG13G2. That is what the npn13G2's area draw leaves there, 2.4 ppm/°C for 10 % on Q1. On SKY130 the XTI draw leaves VT·δXTI·T·ln(T/T0), whose box over −40 to 125 °C is 171.4 K times VT/T0·δXTI, about 6.4 ppm/°C for one sigma on Q1 and its array together.

The worst sample is taken at the expected largest |z| of 40 normal samples, 2.43. This is computed, not looked up, and it is larger than the 2.16 of the largest signed sample, because the tilt counts in either direction. The tilts are independent, normal and nearly straight over the range, so their sigmas add in quadrature before that factor. The half step is bounded rather than normal, so it is added in full. The sum is the worst tilt t. A tilt does not add its whole box to a bow: on a bow of box h whose ends stand level, the box becomes h + t/2 + t²/(16h) until t reaches 4h, and t beyond. That gives 35.1 ppm/°C on SKY130 and 26.7 ppm/°C on SG13G2. Where the floor is a tilt rather than a bow, the parts add, and that bound (46.8 and 35.3 ppm/°C) is printed beside the figure.

## Checks against the ideal-amplifier core

`tests/test_spread.py` holds every sensitivity and the trimmed tilts against `core.core_netlist` of the sizings of commit d3a6a9f (their sizing.json and parameter file are copied into `tests/cases/spread_*`), and the Monte Carlo of that core with the kit's mismatch libraries against the resistor and bipolar parts of the prediction. The changes are swept from the nominal solution in a DC sweep, because a fresh operating point of this core does not converge, or lands in the zero-current state, for some offsets.

| Change | SKY130, simulated and predicted | SG13G2, simulated and predicted |
|---|---|---|
| +1 mV of VOS | −8.346 and −8.347 mV | −7.400 and −7.385 mV |
| one R3 unit 1 % high | −0.537 and −0.538 mV | −0.425 and −0.425 mV |
| one R1 unit 1 % high | −0.0290 and −0.0290 mV | −0.0584 and −0.0583 mV |
| +1 mV under Q1 | +7.960 and +7.970 mV | +6.629 and +6.629 mV |
| a 25th array unit | +7.458 and +7.450 mV | +5.920 and +5.918 mV |
| one divider top unit 1 % high | | +0.394 and +0.394 mV |

| Monte Carlo of the core, 100 seeds | SKY130 | SG13G2 |
|---|---|---|
| resistors and bipolar units drawn | 3.18 mV, predicted 3.19 mV | 17.1 mV, predicted 17.8 mV |
| bipolar units alone (plain resistors) | 0.610 mV, predicted 0.575 mV | 17.9 mV, predicted 17.8 mV |

With 100 samples the sample σ lies within 0.79 to 1.22 times the true σ with 99.7 % probability, and that is the test's bound. A further 400 seeds of the SKY130 bipolar units alone gave 0.555 mV.

| Trim at 27 °C by the refinement's extra resistance | Simulated | Predicted |
|---|---|---|
| SKY130, 1 mV of VOS | 23.0 ppm/°C | 22.7 ppm/°C |
| SG13G2, 1 mV of VOS | 21.0 ppm/°C | 21.6 ppm/°C |
| SKY130, Q1's IS and XTI drawn 1 % high (a copy of the kit's PNP) | 29.4 ppm/°C | 29.4 ppm/°C |
| SG13G2, Q1's area 10 % high (a copy of the kit's npn13G2) | 2.3 ppm/°C | 2.4 ppm/°C |

## Known limits

- The floor is taken as a balanced bow. The SG13G2 core's floor carries a tilt of its own, so 1 mV of offset of the worse sign gives a box of 26.1 ppm/°C against 23.0 from the rule (the other sign gives 16.5). The test of this stays in as an expected failure. On SKY130 both signs lie within 3 % of the rule.
- The SKY130 BF draw also moves VBE by less at high temperature, where BF is higher, and that part of it does not trim out. It is left out.
- The IS share of the emitter current is taken as one, although the kit's ISE current carries no IS draw. From the card's BF of 18.7 against the measured base share, that current is about 1.6 % of the emitter current.
- The bias resistor RB is left out. It sets only the op-amp's currents, and in the SKY130 block at tt, code 16 and 3.3 V, RB 1 % high moved VREF by −28 µV (and the supply current by −1.0 %). Its card spread for 15 units, 0.42 %, gives 12 µV.
