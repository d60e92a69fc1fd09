# Sizing the bandgap core

`kunrefsizer size` sizes the core of the op-amp-looped bandgap from the kit's own devices. The op-amp holds X (the Q1 emitter, below R1) and Y (the top of R3, below R2) at the same voltage, so R3 carries ΔVBE = VT·ln(n·I1/I2) and

    VREF = VBE(Qn) + (1 + R2/R3)·ΔVBE

(Bandgap reference lecture notes, Lecture 36, section "Bandgap ref."). With a PTAT core current the VBE slope is (VBE − (3+m)VT − Eg/q)/T rather than the (4+m) form of a constant current (same notes, section "I_c variation", and the Bandgap references textbook excerpt, Section 11.3). An op-amp offset reaches VREF multiplied by 1 + R2/R3 (notes, section "Opamp offsets"). The forms are written in sympy in `kunrefsizer/equations.py`, and the worked case of the notes (n = 31, R2/R3 = 4, (1 + R2/R3)·ln n ≈ 17.2) is a test.

## How the sizer works

1. **First estimate** from the kit file alone. n is the smallest full square (8, 24, 48, ...) whose first-order gain 1 + R2/R3 stays at or below 8, because an op-amp offset reaches VREF multiplied by that gain. That is n = 24 (a 5 × 5 array) on both kits. About 1 µA a branch puts R3 at the mid code near VT·ln 24/1 µA ≈ 82 kΩ, made of ten coarse units and sixteen trim segments. The segment is the kit's smallest body at one of its widths, and the branch current may drop to 80% of the kit's figure. Of the pairs whose worst step stays within 0.3% of VREF (with 3% kept in hand, because the estimate guesses VBE), the one with the widest trim range is taken.
2. **Characterisation** of Q1 and Qn at the core's own bias (`characterise.py`). Y follows X, Q1 takes I1/I2 times the R3 current, and R3 is the kit's resistor, so Qn runs at I/n per unit with the core's own PTAT current. VBE(Qn) is fitted to VG0·(1 − T/T0) + VBE0·T/T0 − η·VT·ln(T/T0), and ΔVBE to a parabola in T whose slope at 27 °C gives k/q.
3. **Zero-TC gain** from the fit: the gain with the least box TC over the range, curvature included. On SG13G2 the zero-TC core voltage is near 1.04 V, so the core hangs from the tap of a divider and VREF = V(T)/k. The divider top also carries I1 + I2, which adds a PTAT term that the core gain gives back. The divider runs at about 4 µA to keep that term small.
4. **Refinement** in the tool's own ideal-amplifier core (`core.core_netlist`, never signed off). An extra resistance in series with R1 and R2 is swept until the simulated box TC from −40 to 125 °C is least, and R1 and R2 are rounded to whole units. The zero-TC VREF at tt of the refined core is the trim target.
5. **Checks.** The worst trim step must stay at or below 0.3%. One coarse unit removed from R3 must predict a box TC of 60 ppm/°C or more, so that the fault of the specification breaks tc_untrimmed. Both trim targets must lie inside the range of codes 0 to 31.

Temperature sweeps always start at 27 °C and run outward in two halves. A sweep that starts at −40 °C can settle in a state with both junctions in reverse breakdown, and a nodeset on both ends of a zero-volt source makes the first Newton step singular. The ideal amplifier's extra resistance is a current-controlled source, so that it may be zero or negative.

## The op-amp, bias, start-up and trim tree

Where the kit file has a `[block]` table (both kits), the sizer goes on from the refined core (`kunrefsizer/block.py`). It characterises the kit's 5 V MOS once (`kunrefsizer/mos.py`): one gate sweep per corner of single 4 µm fingers at each of six lengths, at tt, ss at −40 °C and ff at 125 °C, read into tables of ID/W, gm/ID, gds/ID and Cgg/W against VGS. Every device of the block is then drawn in fingers of that width, so that it sits in the same model bin as its table.

1. **Currents.** The bias unit current is a quarter of the core's two branches. The beta multiplier runs in weak inversion, so its current follows VT/R as the core current does. Its RB is taken from a simulation of copies with a range of unit counts at the three corners, because the body effect of MB2 moves the current by about a quarter against the equation. The same deck measures the start-up's pull-up chains at the highest supply, and the shortest chain that stays under 0.375 µA (0.5 µA less a quarter) at every corner is taken.
2. **Budget.** The VREF pull-up takes enough bias units to source 1.5 times the core current at every corner, and the tail gets what is left of the 8 µA supply budget at tt.
3. **Offset.** σ(VOS) = √2·√(A_p²/(WL)_p + (gm_n/gm_p)²·A_n²/(WL)_n) with the kit's own mismatch coefficients (12 mV·µm for the pfet and 8.2 mV·µm for the nfet, read from `models_global.spice`). The sizer aims at 0.375 mV, inside the 0.4 mV budget, and gives the pair 80 % of the variance. The load mirror runs in weak inversion, which keeps the first stage's headroom at the hot corners, so its share needs a large area too.
4. **Second stage.** MN3 is sized from the tables so that its gate voltage at its current equals the mirror's, which leaves no systematic offset (2 µV predicted).
5. **Loop.** The pole model carries the op-amp's two stages with the mirror's doublet, the core's resistance and 2 pF on the output, and the feedback network with the pair's gate capacitance. That capacitance goes to the pair's own n-well and common source, which follows the mean of the gates, so it couples X and Y to each other, behind the trim tree's on-resistance on the Y side. The sizer takes the fewest 21 × 21 µm MIM units, with a zero resistor from the value that cancels the output pole up to three times that, that give 60° at every corner with the crossover an octave or more below the pole behind the tap. Where no number of units up to eight does that, the sizer goes on to the remedies below.
6. **Checks.** Every amplifying transistor must keep 100 mV past saturation at ss, −40 °C and 2.7 V, from the tables.

The predicted figures are held against ngspice runs of the committed netlists by `tests/test_block_figures.py`; `doc/bandgap_sky130.md` gives both.

### When the loop does not close

The sizer has three remedies for a loop that misses 60°, tried in this order, and the `remedy` line of `sizing.txt` says which one it took.

1. **Lower the crossover** with more Miller units, as in step 5. Both kits close here, SKY130 with four units and SG13G2 with three.
2. **Lower the tap impedance.** The trim switches are widened by each factor of `switch_widening` in the kit file in turn (2, then 4), which lowers the tree's part of the resistance behind the tap and raises the pole that the pair's gate capacitance makes there, and the Miller search is repeated.
3. **Take the collector-ratio option.** The whole core is sized again with Q1 taking m times I2, for each m of `collector_ratios` (2, then 4). Then ΔVBE = VT·ln(m·n), R1 is the R2 side over m, and the gain 1 + R2/R3 falls by ln n/ln(m·n). The offset's tilt after trim falls by the same factor, so the pair is sized for a σ(VOS) that many times larger, which keeps the plain core's tilt with a smaller pair (0.49 mV at m = 2 and 0.57 mV at m = 4 for n = 24, half the area at m = 4). I2 is chosen as in the plain core, so the core draws (1 + m)/2 times the plain core's current, which the supply budget has to carry.

The first arrangement that reaches 60° at every corner is kept. Where none does, the one with the best worst-corner margin is kept if it holds 45°, and the remedy line says that the target was missed. Otherwise the sizer exits naming the phase margin, with the outcome of every option.

`tests/test_loop_remedies.py` runs the remedies on the SKY130 tables with the committed core. With at most four Miller units and a target of 79° (four units keep 78.4° at slow_cold) the sizer widens the switches from 1.45 to 2.9 µm and reaches 79.0°, and with a least margin of 90° it exits naming the phase margin. The same file sizes the core with m = 2 and holds its predicted VREF and box TC against the ideal-amplifier core within 2 mV and 5 ppm/°C. The pole model overstates what wider switches give, because it takes a switch's conductance from its gm in saturation. Five 1.45/0.5 µm switches measure 11.3 kΩ in ngspice at tt against the model's 24.1 kΩ, a miss that stays listed in `signoff/pending`.

A run of the whole sizer on a copy of the SKY130 kit data with a target of 80°, at most four Miller units and a 14 µA budget went through all three remedies (a short script outside the repository, run once on the sources of the commit that adds this section). Around the plain core, and with m = 2, the crossover stayed above half the tap's pole with switches of up to 5.8 µm. With m = 4 the pair came out at 208/6 µm for a σ(VOS) of 0.536 mV against its 0.574 mV budget, and the loop kept 79.1°, so the sizer kept that core with a note that 80° was missed. On the real 8 µA budget neither ratio leaves the tail the two bias units it needs.

## Acceptance against the block

Use case 1 is accepted when the sizer's predicted VREF at 27 °C and box TC at tt (the refined row of `sizing.json`) lie within 2 mV and 5 ppm/°C of the block's own `temp_sweep` at tt and 3.3 V in signoff's last run. `make accept` (`kunrefsizer/accept.py`) makes that comparison after the sign-off run in CI and fails when either is missed or when the report or the sizing file is missing or cannot be read.

## Resistor temperature coefficients

ngspice keeps the res_xhigh_po body flat over temperature, because the kit writes the body value as a voltage-dependent expression, but the heads follow their own TC (−4.3e-4 per K and −1.3e-5 per K², from 25 °C). The heads are about 22% of a 2.85 µm segment and under 2% of a coarse unit, so R2/R3 rises by about 0.2% at 125 °C. The prediction carries the heads' and bodies' TCs, which brought it from 1.4 mV to 0.2 mV of the simulated core at 125 °C.

Silicon follows the model card, whose body TC is −2.47e-3 per K. The core current is ΔVBE/R3, so a falling R3 moves VBE by VT·ln(R27/R(T)). The sizer therefore refines a second time with every body and head given its card TC (the `card` resistor form of `core.py`, plain resistors without voltage coefficients) and publishes that zero-TC VREF as the silicon trim target. The simulation trim target stays the one that ngspice reaches, because the specification rows are simulated. SG13G2's rppd follows its card in ngspice, so its two targets are the same.

## Results

From `make bench` on 2026-12-25 at 12:24 UTC, on the sources of the commit that adds this table (one ngspice worker each, sizing from scratch, machine otherwise idle):

| | SKY130 | SG13G2 |
|---|---|---|
| VBE(Qn) at 27 °C | 0.5939 V | 0.5818 V |
| dVBE/dT at 27 °C | −2.116 mV/K | −1.612 mV/K |
| k/q from ΔVBE | 87.39 µV/K (+1.4%) | 92.66 µV/K (+7.5%) |
| VG0, η | 1.114 V, 4.45 | 0.978 V, 3.38 |
| zero-TC core voltage | 1.2318 V | 1.0431 V |
| n, branch current | 24, 0.9 µA | 24, 1 µA |
| coarse unit | 1.41 × 5.705 µm | 0.5 × 14.67 µm |
| R1, R2, R3 (units) | 72, 71, 10 | 38, 37, 10 |
| trim segment | 2.85 × 0.51 µm | 0.5 × 0.5 µm |
| divider top, bottom (units) | none | 6, 40 |
| VREF at the mid code, predicted / simulated | 1.2300 / 1.2301 V | 1.1953 / 1.1953 V |
| box TC, predicted / simulated | 16.3 / 16.6 ppm/°C | 9.7 / 9.6 ppm/°C |
| trim target (simulation) | 1.2297 V | 1.1971 V |
| silicon trim target (card TC) | 1.2215 V | 1.1971 V |
| trim range, codes 0 to 31 | 1.1860 to 1.2839 V | 1.1533 to 1.2470 V |
| worst trim step | 0.281% | 0.278% |
| R3 less one unit, predicted / simulated | 156.5 / 156.3 ppm/°C | 129.5 / 129.5 ppm/°C |
| ngspice points, wall time | 20, 23.3 s | 12, 4.2 s |

On SKY130 the 2.85 µm segment at 1 µA gives a worst step of about 0.31%, so the first estimate drops the branch current to 0.9 µA, which keeps a trim range of 98 mV. The 5.73 µm segment would keep 1 µA but only 56 mV of range. The step is taken from the predicted VREF of every code, which includes the shift of the collector ratio and the R3 current with the code. Leaving those out reads every step about 8% low, which `tests/test_size_figures.py` found against a simulation of every code.

The refinement left the counts of the unrefined sizing on both kits, so the two rows of the comparison table are the same. One coarse unit of R2 moves VREF by about 7 mV, and the refinement moved the least-TC point by less than a tenth of a unit. On SKY130 the card-TC core, refined, simulates 1.2215 V against 1.2213 V predicted and 13.7 ppm/°C against 14.0. A SKY130 part that follows the card and is trimmed at 27 °C to the simulation target gives 41.7 ppm/°C (`test_card_part_trimmed_to_the_simulation_target_drifts` in `tests/test_sizing_acceptance.py`, same day), which is why the silicon target is published. It is 8.2 mV lower than the simulation target, less than the 23 mV that a linear estimate from the card's first-order TC gives, because the VBE shift is bowed over the range and the box method balances the ends.

The SG13G2 k/q comes out 7.5% high because the npn13G2 card does not give an ideal junction. ngspice's VBIC scales the emission coefficient as NF·(1 + TNF·(T − 27 °C)), with NF = 1.018 and TNF = 1.5e-4 per K (the kit's HBT model file, section hbt_typ). ΔVBE is then NF(T)·VT·ln(n·I1/I2), and its slope at 27 °C is 1.018 × (1 + 1.5e-4 × 300.15 K) = 1.064 times k/q·ln(n·I1/I2), which accounts for 6.4 of the 7.5%. Most of the rest, 1.0%, comes from the card's reverse Early voltage (VER = 5.3 V): Q1 runs 84 mV above a unit of Qn, so it carries more base charge. Series resistance, base current, high injection and self-heating add 0.07% together. TNF also bends ΔVBE by about 0.19 mV over −40 to 125 °C, most of the 0.25 mV bend, and the collector-substrate leakage of the 24 Qn units adds about 50 µV at 125 °C. These shares come from one set of runs of the characterisation deck with each effect switched off in a scratch copy of the card, outside the repository (2026-12-25). With all of them off the deck returns k/q within 0.001%. The sizer uses the characterised values, which is why its prediction still agrees with the core to 0.1 ppm/°C.

The SKY130 sizing spends most of its time in temperature sweeps through about 170 resistor subcircuits. With the op-amp, bias and start-up, `make bench` took 29.6 s for SKY130 (26 ngspice points) and 4.5 s for SG13G2 on one core (`taskset -c 5`, 2026-12-25, on the sources of the commit that sizes the op-amp). With the SG13G2 op-amp, bias and start-up sized as well, `make bench` took 30.8 s for SKY130 and 12.4 s for SG13G2 (18 ngspice points), on 2026-12-25 on the sources of the commit that sizes the SG13G2 block, with CI and other simulations running on the machine at the same time. The goal of 60 s on one core is met on both kits; the 10 s we want for SKY130 is not, and the core's refinement sweeps are where it would come from.
