# Offset and spread of VREF

The untrimmed VREF of every sample is the typical VREF plus the mismatch of the op-amp's pair and load, of the resistor units and segments, and of the bipolar units, each times its sensitivity in the sized core. The sizer measures the kit's mismatch coefficients itself, sizes the op-amp's pair and load from them, and predicts the spread of VREF at code 16, source by source. The trim bench then measures the spread on the whole block, 40 samples a corner, and `make accept` holds the prediction against it. `doc/matching.md` describes the extraction and `doc/spread.md` the prediction's equations and its checks against the ideal-amplifier core.

## Coefficients

The sizer runs the Monte Carlo on pairs of `kunrefsizer/matching.py` at the block's bias (seed 11, tt, 27 °C) and prints each coefficient beside the one that the kit's card gives. These are the figures of `kunrefsizer size` at commit 573c55e, which are the committed sizing's (`build/KIT/size/sizing.txt`). One device or one unit, with the 95 % interval of the extraction:

| Coefficient | SKY130 extracted | card | SG13G2 extracted | card |
|---|---|---|---|---|
| pmos A_VT (mV·µm) | 12.49 (11.68 to 13.43) | 12.00 | 4.55 (4.25 to 4.89) | 4.51 |
| nmos A_VT (mV·µm) | 8.02 (7.49 to 8.62) | 8.20 | 7.34 (6.86 to 7.89) | 7.00 |
| coarse unit σ(ΔR/R) (%) | 1.540 | 1.612 | 0.765 | 0.743 |
| trim segment σ(ΔR/R) (%) | 3.324 | 3.120 | 3.038 | 3.186 |
| σ(VBE) of the block's bipolar unit at Q1's current (µV) | 66.0 | 70.2 | 2724 | 2587 |

Every extracted figure lies within 14 % (A_VT) or 20 % (the others) of its card figure, which `tests/test_matching.py` holds on both kits. The factor √2 between a device and a pair is 41 %, so a coefficient taken for the wrong one fails there. Neither kit's bipolar mismatch scales with the emitter area. On SG13G2, eight emitters in one npn13G2 match no better than one (σ ratio 1.04 against √8 = 2.83), because the kit draws its area factor once per instance (design review, finding 24).

## Sizing the pair and load

The pair and load are sized for σ(VOS) of 0.375 mV at the input, with the extracted A_VT of each. On SKY130 the extracted pmos coefficient is 4 % above the card and the nmos one 2 % below, so the pair grew from 428/6 µm (107 fingers) to 464/6 µm (116 fingers) and the load shrank from 376/12 µm to 356/12 µm. On SG13G2 the pair went from 140/6 to 144/6 µm and the load from 152/10 to 172/10 µm. Both kits still close their loop with the Miller capacitor alone, and the predicted phase margin at the worst corner moved by less than 1°. The cells of both kits were rebuilt from the new parameter files, and every row that was met before is run again by `make test`.

## Predicted spread at code 16

`kunrefsizer size` prints this table with the extracted coefficients, and the card's total beside it (commit 573c55e):

| Source | SKY130 σ (mV) | share | SG13G2 σ (mV) | share |
|---|---|---|---|---|
| input pair | 2.795 | 41.0 % | 1.616 | 0.8 % |
| load mirror | 1.395 | 10.2 % | 2.231 | 1.4 % |
| R1 | 0.379 | 0.8 % | 0.275 | 0.0 % |
| R2 side | 1.379 | 10.0 % | 0.694 | 0.1 % |
| R3 side | 2.640 | 36.6 % | 1.062 | 0.3 % |
| divider top and bottom | | | 0.739 and 0.174 | 0.2 % |
| Q1 | 0.526 | 1.5 % | 18.056 | 94.5 % |
| Qn array | 0.094 | 0.0 % | 3.046 | 2.7 % |
| σ of VREF | 4.366 | | 18.578 | |
| 3σ | 13.10 (1.06 %) | | 55.73 (4.66 %) | |
| σ with the card's coefficients | 4.408 | | 18.045 | |

On SKY130 the op-amp offset and the R2/R3 ratio share the spread. On SG13G2 a single npn13G2 as Q1 sets nearly all of it, which is why its trim range of about 97 mV does not cover ±4.5σ (finding 24). Use case 2, part 2 builds Q1 from several instances and sizes the range from this prediction.

The sizer also prints the box TC of the worst of 40 samples after the 27 °C trim: 35.1 ppm/°C on SKY130 and 26.8 ppm/°C on SG13G2, on a curvature floor of 16.3 and 9.7 ppm/°C. It gates nothing until the trimmed rows are measured (use case 3).

## Predicted against simulated

The trim bench's first form solves VREF at code 16 and 27 °C in each of 40 samples at tt, slow_cold and fast_hot, and signoff reports the σ of the tt samples as the stretch row `vref_sigma_untrimmed`. These figures are from `signoff run` of both configurations on commit 12dc56c, on 2026-12-26, with the trim bench's figures read from the command logs of each sample. `make accept` on the same run accepted use case 2 on both kits.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| predicted σ at tt (extracted coefficients) | 4.366 mV | 18.58 mV |
| simulated σ at tt, 40 samples | 4.127 mV | 20.55 mV |
| prediction against simulation | +5.8 % | −9.6 % |
| simulated σ at slow_cold and fast_hot | 4.12 and 4.13 mV | 20.59 and 20.51 mV |
| VREF at code 16, least to greatest of 120 | 1.2215 to 1.2398 V | 1.1456 to 1.2603 V |
| samples solved again (retries) | 0 | 3 |

With 40 samples the standard error of a σ is about 11 %, so both kits lie within one standard error of their prediction, and inside the 30 % of the acceptance. The SKY130 σ is the same at every corner to 0.3 %, because the op-amp offset and the resistor ratios, which set it, hardly move with the process corner. On SG13G2 one sample of 120 (fast_hot, seed 9) lies 4.4 mV under the specification's 1.15 V, so `vref_untrimmed_mismatch` is missed on the schematic and listed in `signoff/pending` until Q1 is built from several instances.

Three SG13G2 samples found no operating point, or one outside the window, from scratch and were solved again from a neighbouring code or from a supply ramp, as the trim bench's retry describes (README, Operating points). The low sample is one of them, and its retried VREF is the same 1.1456 V.

## Where the prediction can go wrong

The prediction treats every source as independent and linear around the typical operating point, and the offset of the op-amp as that of its pair and load alone. The op-amp's second stage, the bias generator and the trim switches add no offset in it. The bias resistor RB moves VREF by 12 µV at its card spread on SKY130 (`doc/spread.md`), and the switches carry no DC current. The prediction is made at tt and 27 °C, while the row runs at every corner, and the trim bench's σ at slow_cold and fast_hot lies within a few percent of its tt figure on both kits (table above).
