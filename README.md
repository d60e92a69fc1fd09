# kunrefsizer

kunrefsizer sizes the op-amp-looped bandgap reference from its equations and proves each size on real blocks. The op-amp forces the two emitter branches of a bipolar pair with a 1 : n area ratio to the same voltage, so R3 carries VT·ln n and the output is VBE plus (1 + R2/R3) times that PTAT voltage. A 5-bit string of fine resistor segments between R2 and R3 trims the ratio. On SKY130 the block uses the pnp_05v5 bipolar, res_xhigh_po resistors and the 5 V MOS at 3.3 V, and is laid out whole in Magic. On SG13G2 it uses the diode-connected npn13G2, rppd and the sg13_hv MOS, and is held at schematic level first.

The work so far covers the sizer on both kits and the two central SKY130 cells, the bipolar array and the resistor array, carried through DRC, LVS and extraction. Everything else of the specification stands open in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up and the work:

    make          # the Python venv, the SKY130 sizing, the cell netlists and the SKY130 layouts
    make test     # the same, then pytest and the sign-off run (CI calls this)

`make` builds into `build/`. It sizes SKY130 into `build/sky130/size/` and stops if the committed `cells/sky130/bandgap.params.json` differs from the sizer's file, so the netlists and layouts are always built from the sizer's parameters. After a change of the sizer, copy its file over the committed one, run `make cells` and commit both. `make pending` prints the open items, and `make bench` sizes each kit from scratch on one ngspice worker and prints the wall time and the number of ngspice points.

## Sizing

    kunrefsizer size --kit sky130 [--vref V] [--temp -40:125] [--vdd 2.7:3.6] [--workers N] --out DIR

The sizer characterises the kit's bipolar pair at the core's own bias in ngspice, solves the zero-TC condition with the curvature term, chooses the counts and sizes, refines R2/R3 in an ideal-amplifier core at tt and checks the trim step, the trim range and the R3 unit fault. `DIR` receives `bandgap.params.json` (the parameter file that the netlist writer and the layout generators read), `sizing.txt` (the report, with predicted against simulated VREF and box TC), `sizing.json` and `sizing.svg` (VREF over temperature, predicted and simulated). `doc/sizing.md` explains the method and gives the results of both kits.

The default target is the zero-TC VREF that the core reaches. A target below the kit's zero-TC voltage or more than 5 mV from the reachable value is refused with that value named. On SG13G2 a divider lifts the core's 1.04 V to 1.20 V. Every error gives a non-zero exit and leaves `DIR` untouched. A failed ngspice run names the point and keeps its logs in `DIR.ngspice-logs`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| Magic 8.3 | layout generators (`layout/sky130/`) with the kit's device generators |
| netgen, KLayout 0.30 | LVS and DRC decks, called by `signoff` |
| ngspice 45 | simulation |
| Python 3.11 with numpy, scipy, sympy, jinja2, pytest | the tool and its tests, installed into `.venv` by `make` |

`PDK_ROOT` must name the folder that holds `sky130A` and `ihp-sg13g2`.

`signoff run signoff/bandgap_sky130.toml` judges the SKY130 block against the locked specification in `signoff/bandgap_sky130.limits.toml`. Its last line is the verdict, and only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is where the work stands today.

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `bandgap_pnp_array` | Q1 at the centre of a square of n + 1 units of `sky130_fd_pr__pnp_05v5_W3p40L3p40` (5 × 5 for n = 24), a ring of dummy units and a substrate guard ring | `E1` (Q1 emitter), `EN` (the n emitters), `VSS` |
| `bandgap_res_array` | R1, R2 and R3 as series chains of one coarse res_xhigh_po unit, interdigitated, and a string of 31 fine trim segments, with end dummies and a guard ring | `T`, `X`, `TAP0` to `TAP31`, `EN`, `VSS` |

R1 runs from T to X, R2 from T to TAP31, segment k joins TAP(k−1) and TAPk, and R3 runs from TAP0 to EN. Every count and size lives in `cells/sky130/bandgap.params.json`, which the sizer will write. `python -m kunrefsizer.params check FILE` validates such a file. It refuses an n whose n + 1 is not an odd square, a count below one, a width that the kit does not draw and a segment below the kit's smallest body at its width. That body is L = 0.51 µm, the shortest that Magic's generator draws clean, which is 802 Ω at 1.41 µm and 412 Ω at 2.85 µm.

## Layout of the repository

| Folder | Holds |
|---|---|
| `kunrefsizer/` | the tool, with a description of each kit in `kunrefsizer/kits/` |
| `cells/sky130/` | the parameter file and the generated netlists, with `write_netlists.py` that makes them |
| `layout/sky130/` | Magic Tcl generators |
| `signoff/` | the configuration, the locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | the sizing method and results, the CI budget and the design review table |
| `benches/` | ngspice decks and bench commands |

## Known misses

These cases fail and stay in the tests, marked as expected failures, until they are mended.

| Test | Miss |
|---|---|
| `tests/test_spice.py::test_resistor_with_two_values_fails` | ngspice 45 takes `R2 out 0 3k 1k` as 1 kΩ and prints nothing, so the runner returns numbers for such a deck. |
