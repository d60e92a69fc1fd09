# kunrefsizer

kunrefsizer sizes the op-amp-looped bandgap reference from its equations and proves each size on real blocks. The op-amp forces the two emitter branches of a bipolar pair with a 1 : n area ratio to the same voltage, so R3 carries VT·ln n and the output is VBE plus (1 + R2/R3) times that PTAT voltage. A 5-bit string of fine resistor segments between R2 and R3 trims the ratio. On SKY130 the block uses the pnp_05v5 bipolar, res_xhigh_po resistors and the 5 V MOS at 3.3 V, and is laid out whole in Magic. On SG13G2 it uses the diode-connected npn13G2, rppd and the sg13_hv MOS, and is held at schematic level first.

The work so far covers the sizer on both kits and the whole SKY130 block at schematic level: the core, and the op-amp, bias generator, start-up and trim tree that the sizer sizes by the gm/ID method, drawn as xschem schematics. `signoff` holds the untrimmed rows (VREF, box TC, supply current and start-up time) on the schematic at tt, slow_cold and fast_hot, and the bipolar and resistor arrays are carried through DRC, LVS and extraction. The sizer measures the kit's mismatch coefficients itself, sizes the op-amp's pair and load from them and predicts the untrimmed spread of VREF, which the trim bench measures in 40 mismatch samples a corner (`doc/offset_and_spread.md`). `doc/bandgap_sky130.md` describes the block. Everything else of the specification stands open in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up and the work:

    make          # the Python venv, the SKY130 sizing, the cell schematics and netlists, the SKY130 layouts
    make test     # the same, then pytest, the sign-off run and the acceptance of use cases 1 and 2 (CI calls this)

`make` builds into `build/`. It sizes SKY130 into `build/sky130/size/` and stops if the committed `cells/sky130/bandgap.params.json` differs from the sizer's file, so the schematics, netlists and layouts are always built from the sizer's parameters. After a change of the sizer, copy its file over the committed one, run `make cells` and commit the parameter file with the files that `make cells` renews in `cells/sky130/`. `make pending` prints the open items, and `make bench` sizes each kit on one ngspice worker twice, first with an empty matching cache and then with the cache that the first sizing left, and prints the wall time and the number of ngspice points of each.

## Sizing

    kunrefsizer size --kit sky130 [--vref V] [--temp -40:125] [--vdd 2.7:3.6] [--workers N] --out DIR

The sizer characterises the kit's bipolar pair at the core's own bias in ngspice, solves the zero-TC condition with the curvature term, chooses the counts and sizes, refines R2/R3 in an ideal-amplifier core at tt and checks the trim step, the trim range and the R3 unit fault. On both kits it then characterises the kit's MOS for 3.3 V (gm/ID tables at tt, slow_cold and fast_hot) and sizes the op-amp, bias, start-up and trim tree around the core, closing offset and phase margin together. The pair and load are sized from the mismatch coefficients that the sizer measures itself (below), with the card's printed beside them, and the report ends with the predicted untrimmed spread of VREF, source by source, and the predicted box TC of the worst of 40 samples after the trim (`kunrefsizer/spread.py`, `doc/spread.md`). Where the Miller capacitor alone cannot give the loop 60°, it widens the trim switches and then sizes the core again with a collector ratio, and the report's remedy line says which it took. It exits non-zero naming the figure (phase margin, saturation margin, supply budget) that cannot be met. `DIR` receives `bandgap.params.json` (the parameter file that the netlist writer and the layout generators read), `sizing.txt` (the report, with predicted against simulated VREF and box TC), `sizing.json` and `sizing.svg` (VREF over temperature, predicted and simulated). `doc/sizing.md` explains the method and gives the results of both kits.

The default target is the zero-TC VREF that the core reaches. A target below the kit's zero-TC voltage or more than 5 mV from the reachable value is refused with that value named. On SG13G2 a divider lifts the core's 1.04 V to 1.20 V. Every error gives a non-zero exit and leaves `DIR` untouched. A failed ngspice run names the point and keeps its logs in `DIR.ngspice-logs`.

### Mismatch coefficients

    python -m kunrefsizer.matching --kit sky130 [--bias FOLDER] [--no-cache]

This command extracts the kit's mismatch coefficients by Monte Carlo on pairs of the kit's own devices at the block's bias (taken from the sizer's output in `build/KIT/size` unless given): A_VT of the input pair's pmos and the load's nmos by a Pelgrom fit over four areas, σ(ΔR/R) of the coarse unit and the trim segment, and σ(ΔVBE) of two bipolar sizes at Q1's and one Qn unit's current. It prints each beside the kit card's figure. Counts, seed and sizes are in the `[matching]` table of the kit file, and the samples are cached under `~/.cache/kunrefsizer` (or `$KUNREFSIZER_CACHE`), keyed by the contents of every model file that the deck loads. `doc/matching.md` gives the method and the results of both kits.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| xschem 3.4 | schematics and symbols of the cells, their netlists and pictures, in batch |
| Magic 8.3 | layout generators (`layout/sky130/`) with the kit's device generators |
| netgen, KLayout 0.30 | LVS and DRC decks, called by `signoff` |
| ngspice 45 | simulation |
| Python 3.11 with numpy, scipy, sympy, jinja2, pytest | the tool and its tests, installed into `.venv` by `make` |

`PDK_ROOT` must name the folder that holds `sky130A` and `ihp-sg13g2`. xschem is started with the kit's `xschemrc` and needs a `~/.xschem` folder, which the netlist step makes (in a temporary HOME when HOME is empty, as it can be in CI).

`signoff run signoff/bandgap_sky130.toml` judges the SKY130 block against the locked specification in `signoff/bandgap_sky130.limits.toml`. Its last line is the verdict, and only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is where the work stands today.

`signoff run signoff/bandgap_sg13g2.toml` judges the SG13G2 block at schematic level against `signoff/bandgap_sg13g2.limits.toml`, with the same benches, the own `phase_margin` row and the same two faults (`tests/faults/r3_unit_removed_sg13g2.patch` and the shared `tests/faults/startup_removed.patch`). `make test` runs both configurations and fails when either fails (`doc/bandgap_sg13g2.md`).

The specification's benches are command benches in `kunrefsizer/benches.py`, which signoff runs once for every corner and supply:

| Bench | Prints | Notes |
|---|---|---|
| `temp_sweep` | `temp_c`, `vref` and `idd_ua` at every temperature, `vref_27`, `tc_ppm` | code 16, 2 pF on VREF; two halves from 27 °C that land on −40 and 125 °C; a half in which ngspice fails or reports a recovered error has its temperatures solved one by one; every point is checked as described below, with the 27 °C solution as the start of a retry |
| `trim` | `vref_mid` (VREF at code 16 and 27 °C), `points`, `fallbacks`, `retries` | one model load a sample; a voltage source on each TRIM pin, set by `alter`; the point is solved at 27 °C whatever the corner's temperature and checked as described below |
| `startup` | `t_start_us` twice, `idd0_na` | code 16, 2 pF on VREF; a 10 µs supply ramp from all nodes at 0 V, then the zero-current state at full supply (`.ic` on the bias and core nets); each time runs from the end of the ramp, or from t = 0 of the zero-current start, until VREF stays within 0.5 % of its final value; the whole run length is reported when the final VREF lies outside 1.15 to 1.30 V or the current at t = 0 is not below 10 nA |
| `psrr` | `psrr_db` at 1 kHz, with `psrr_10hz_db` and `psrr_10khz_db` | 1 V of AC on VDD, code 16, 2 pF on VREF; fails when VREF at the operating point lies outside 1.15 to 1.30 V; writes `psrr.svg` into its run folder |
| `loop` | `pm_deg`, `gain_1k_db`, `crossover_hz`, `dc_gain_db` | the block rebuilt from its sub-cells and broken at the op-amp output (Middlebrook's voltage and current injection, every load kept); fails on a loop gain that is not positive at 1 Hz or never falls through 1; `--cells FOLDER` takes each sub-cell from its own netlist; writes `loop.svg` |
| `noise` | `vn_uv` from 10 Hz to 100 kHz, `nv_1k` | `.noise` from VDD to VREF at code 16; fails on a density that is not finite and positive; reads low on this kit (`doc/bandgap_sky130.md`, output noise) |

signoff runs the trim bench once for every mismatch sample of the rows that read it (`vref_untrimmed_mismatch` and the stretch row `vref_sigma_untrimmed`). Its header sets `.option seed=N` for the sample, and with it ngspice keeps the sample's draw through `alter`, `reset` and a new load of the same deck. A later form of the bench will pick the trim code from a few operating points of the same load and sweep temperature at that code, so `kunrefsizer.benches.Sample` solves any code at any temperature with the checks below.

### Operating points

A DC solution can be spurious even when VREF lies inside its window, so temp_sweep and trim check every point that they solve, at every temperature, and psrr, noise and loop check the operating point at the corner's temperature before their small-signal runs:

- every node of the block (`vref` and every `xdut` node) must lie between VSS − 0.3 V and VDD + 0.3 V. Device-internal names (they hold a `#`) are left out, and so are the thermal nodes of SG13G2's kit devices (the npn13G2's `t` and the rppd's `dt`), which hold kelvin. The divider tap `xdut.t` is a real node and is checked.
- the start-up must be off, with `xdut.xstart.st` at 0.1 V or below. st sits at a few mV while the block runs, and it drives the gates of the start-up's HV NMOS, which pass about 0.2 nA at 0.1 V even at ff and 125 °C.

A point that fails the check, whose VREF lies outside 1.15 to 1.30 V or that ngspice cannot solve is solved once more on a new ngspice worker whose deck carries a `.nodeset` of every node from a good solution of the same run. In temp_sweep that is the 27 °C solution. In the trim bench it is a solution of the sample solved already, else a neighbouring code solved at the same temperature, else the end of a 10 µs supply ramp in a transient. The run fails, naming the code, the temperature, the sample's seed and the node with its voltage, if the point still fails. A VREF outside the window that passes the check is kept, for the row to judge. psrr and noise run their AC and noise analyses on the worker that solved the point, so a point solved again is analysed from the same nodeset, and the loop bench seeds the rebuilt block from the checked point. The trim bench prints what a sample cost: `points` counts the DC points, `fallbacks` the gmin and source steppings that ngspice started, and `retries` the points solved again.

Beside the specification's rows, the configuration holds an own row, `phase_margin`, which asks for `loop.pm_deg` of 45° or more at tt, slow_cold and fast_hot and both supply ends. The loop gain at 1 kHz is printed and gates nothing.

The configuration's `[[fault]]` entries plant the specification's faults in a copy of the project: one coarse unit removed from R3 (`tests/faults/r3_unit_removed.patch`, must fail `spec:tc_untrimmed`) and the start-up's bias kick removed (`tests/faults/startup_removed.patch`, must fail `spec:startup_time`). After the sign-off run, `make accept` (`python -m kunrefsizer.accept`) holds the sizer's predicted VREF and box TC at tt against the block's temp_sweep at tt within 2 mV and 5 ppm/°C (use case 1), and `python -m kunrefsizer.accept --use-case 2` holds the sizer's predicted σ of the untrimmed VREF (`spread` in `sizing.json`) against the `vref_sigma_untrimmed` figure of the report, the σ of 40 samples at tt, within 30 % of the simulated figure (use case 2).

## Cells

| Cell | Contents | Ports |
|---|---|---|
| `bandgap_pnp_array` | Q1 at the centre of a square of n + 1 units of `sky130_fd_pr__pnp_05v5_W3p40L3p40` (5 × 5 for n = 24), a ring of dummy units and a substrate guard ring | `E1` (Q1 emitter), `EN` (the n emitters), `VSS` |
| `bandgap_res_array` | R1, R2 and R3 as series chains of one coarse res_xhigh_po unit, interdigitated, and a string of 31 fine trim segments, with end dummies and a guard ring | `T`, `X`, `TAP0` to `TAP31`, `EN`, `VSS` |
| `bandgap_bias` | Beta multiplier: NMOS MB1 and MB2 (bias.ratio units of MB1) under the PMOS mirror MB3 and MB4, with bias.rb_units coarse units (RB) from the source of MB2 to VSS | `VDD`, `PB` (PMOS gate line), `NB` (NMOS gate line), `VSS` |
| `bandgap_opamp` | Two-stage Miller op-amp: PMOS pair MP1 and MP2 with their n-well on the tail, NMOS mirror load, second stage MN3 with the PMOS pull-up MPU, and RZ (opamp.rz_units coarse units) in series with CC (opamp.cc.count MIM units in parallel) from COMP to OUT | `INP`, `INN`, `OUT`, `COMP` (first-stage output), `PB`, `VDD`, `VSS` |
| `bandgap_startup` | A chain of long PMOS with their gates on VSS (MW) holds st high until MSS sees VREF. While st is high, MSB joins PB to NB, MSX2 passes the current of MSX1 into X and MSO pulls COMP low | `VDD`, `VREF`, `PB`, `NB`, `X`, `COMP`, `VSS` |
| `bandgap_trim` | Two inverters for each TRIM bit (bn and b) and a five-level binary tree of NMOS pass switches that joins TAP(code) to Y | `TAP0` to `TAP31`, `Y`, `TRIM0` to `TRIM4` (TRIM4 is the MSB), `VDD`, `VSS` |
| `bandgap` | The block: xbias, xstart, xamp, xres, xtrim and xpnp. The op-amp holds x (the array's X and Q1's emitter) and y (the selected tap) equal, and its output VREF is also T of the resistor array, since the SKY130 block has no output divider. Inner nets are pb, nb, x, y, comp, en and tap0 to tap31 | `VDD`, `VSS`, `VREF`, `TRIM0` to `TRIM4` |

R1 runs from T to X, R2 from T to TAP31, segment k joins TAP(k−1) and TAPk, and R3 runs from TAP0 to EN. Every count and size lives in `cells/sky130/bandgap.params.json`, which the sizer writes. `python -m kunrefsizer.params check FILE` validates such a file. It refuses an n whose n + 1 is not an odd square, a count below one, a width that the kit does not draw and a segment below the kit's smallest body at its width. That body is L = 0.51 µm, the shortest that Magic's generator draws clean, which is 802 Ω at 1.41 µm and 412 Ω at 2.85 µm.

## Schematics

Every cell is an xschem schematic with its own symbol, written from the parameter file by jinja2 templates:

    python -m kunrefsizer.schematic cells/sky130/bandgap.params.json build/sky130/xschem

`make` writes them into `build/sky130/xschem/` and netlists each cell with xschem in batch (the kit's `xschemrc`, `top_is_subckt` set) into `build/sky130/cells/CELL.spice`. These netlists are what LVS reads. They keep xschem's text, with a two-line header added and the `sch_path` comments cut to the file name, so that a build in another folder gives the same file. signoff's rebuilt check compares the `.sch`, `.sym` and `.spice` files with the copies committed in `cells/sky130/`, and `make cells` renews those copies. `make pictures` draws each schematic into `doc/pictures/CELL.svg` (xschem's own SVG export, which needs no display).

No wires are drawn. Devices are placed on a grid and every pin carries a `lab_pin` exactly on it, so nets are joined by name. The writer refuses a cell in which a device pin has no label, a label sits on no pin or an instance is turned, and nothing is written when the parameter file or any template fails. Dummy units are shorted devices, which LVS drops, so they are left out of the schematics.

### SG13G2

The SG13G2 block is drawn from the same cell templates. The writer takes the kit from the parameter file's `kit`, and the netlist and picture commands take it as `--kit sg13g2` (SKY130 when it is not given):

    python -m kunrefsizer.schematic netlist --kit sg13g2 build/sg13g2/xschem/bandgap.sch build/sg13g2/cells/bandgap.spice

`make schematics-sg13g2 netlists-sg13g2` builds every cell from `cells/sg13g2/bandgap.params.json` into `build/sg13g2/`, and `make all` includes them. The sizer writes that file (`kunrefsizer size --kit sg13g2`), `make sized` checks that the committed one is the same, and `make cells-sg13g2` copies the built schematics, symbols and netlists over the committed ones.

Three things differ from SKY130:

- The bipolar units are `npn13G2` diodes, with collector and base on the node and emitter and substrate on VSS. The SKY130 PNP has collector and base on VSS and its emitter on the node. The pins keep their names (`E1`, `EN`).
- The core's zero-TC voltage is near 1.05 V, so VREF comes from the divider cell `bandgap_divider` (ports `VREF`, `T`, `VSS`). RDT (`res.divider.top` units) runs from VREF to T and RDB (`res.divider.bottom` units) from T to VSS. The top cell joins T to the resistor array's `T`, so R1 and R2 hang from it, while the op-amp output drives VREF, the divider and the start-up sense. We gave the divider a cell of its own so that the resistor array keeps the SKY130 ports and the loop bench still breaks the loop at VREF alone. The top cell keeps the SKY130 ports.
- The MOS are `sg13_hv_nmos` and `sg13_hv_pmos`, whose symbols have a body pin (`B`). The hv PMOS sit in n-wells of their own, so the input pair's body is tied to its tail as on SKY130. The Miller capacitor is made of `cap_cmim` units.

The xschemrc of SG13G2 is `libs.tech/xschem/xschemrc`, and it puts `libs.tech/xschem` on `XSCHEM_LIBRARY_PATH`, so the symbols are named `sg13g2_pr/NAME.sym`. Both kits' xschemrc read the kit's name from the `PDK` environment variable. With `PDK=sky130A` the SG13G2 rc stops on a missing `xschem-drc`, so every xschem run gets `PDK` set to its own kit.

### Adding a cell

A cell is one template, `kunrefsizer/templates/shared/CELL.sch.j2`, or `kunrefsizer/templates/KIT/CELL.sch.j2` for a cell of one kit alone. It sets `ports` in the order of the `.subckt` line (a bare name is an inout, a pair such as `("OUT", "out")` gives the direction), may set `notes` (lines of text on the sheet), and places its devices with the macros of its kit's `devices.j2` and the shared `parts.j2`. The sections of the parameter file (`pnp`, `res`, `derived`, `vref` and the block's) are its variables. For example:

    {% import "devices.j2" as dev %}
    {% set ports = [("INP", "in"), ("INN", "in"), ("OUT", "out"), "VDD", "VSS"] %}
    {{ dev.nfet("M1", 0, 0, d="n1", g="INP", s="tail", b="VSS", w=4, l=1, nf=2) }}
    {{ dev.pfet("M3", 0, -200, d="n1", g="n1", s="VDD", b="VDD", w=8, l=1) }}

Then add the cell to `CELLS` in `kunrefsizer/schematic.py` for every kit that has it, after every cell that it places, and to `CELLS` (or `CELLS_SG13G2`) in the Makefile (to `LAID_OUT` as well once it has a layout generator), and run `make cells`. The writer makes the cell's symbol from `ports`, with the inputs and the first half of the inouts on the left.

Each kit's `devices.j2` has the same macros, so a cell template serves both kits:

| Macro | SKY130 symbol | SG13G2 symbol | Notes |
|---|---|---|---|
| `diode(name, x, y, node, ground, model)` | `pnp_05v5.sym` | `npn13G2.sym` | a diode-connected bipolar from node to ground, with m and Nx at 1, so units are repeated instances |
| `nfet(name, x, y, d, g, s, b, w, l, nf=1)` | `nfet_g5v0d10v5.sym` | `sg13_hv_nmos.sym` | w is the total width of nf fingers (ng on SG13G2). On SKY130 ad, as, pd, ps, nrd and nrs are numbers from the kit symbol's formulas, and the SG13G2 model works them out itself |
| `pfet(name, x, y, d, g, s, b, w, l, nf=1)` | `pfet_g5v0d10v5.sym` | `sg13_hv_pmos.sym` | as `nfet` |
| `res(name, x, y, start, end, body, model, w, l)` | `res_xhigh_po_<width>.sym` | `rppd.sym` | start is the pin that the netlist lists first. On SKY130 model is the width variant, such as `res_xhigh_po_1p41`, and w is not written. rppd has no body pin, so body is written as its body attribute |
| `cap(name, x, y, top, bottom, w, l)` | `cap_mim_m3_1.sym` | `cap_cmim.sym` | top is the c0 plate |

The shared `parts.j2` holds `title(text, x, y)` for a group title, `series(prefix, count, start, end, x, y, columns, model, w, l, body="VSS")` for a chain of `res` units with inner nets prefix_1, prefix_2 and so on, and `cell(symbol, name, x, y, nets)` for an instance of a cell written earlier, where nets maps every port to a net. The top cell reads `dev.anode`, the pins of the bipolar on the diode's node, for its notes.

The templates can also call `grid(index, columns)` for the place of the index-th device on a grid of 200 × 200, `names("TAP", 0, 31)` for numbered nets, `nets_by_name(cell, EN="EN_R")` for an instance whose ports sit on nets of their own names but those given, `written(cell)` to ask whether a cell has been written, and `fail(message)` to refuse a parameter file. The filter `num` prints a number and `model` turns a device name of the kit into the model of its symbol.

### Hierarchy

A cell that places other cells is netlisted as xschem does by default: its own `.subckt` first, then one for every sub-cell, so the file also holds the sub-cells that are listed as cells of their own. We tried this with a top cell that placed both arrays, its layout made from the two GDS files. signoff took it, with the sub-cells listed in `[library] cells` or not, and LVS compared the top against the sub-cell definitions in the top's own file (a unit taken out of that copy failed the top's LVS, while the array's own passed).

A cell named in `OWN_SUBCKT_ONLY` in the Makefile is netlisted with its own `.subckt` alone (`netlist --split`, xschem's `split_files`). signoff then takes every sub-cell from that sub-cell's own netlist, so every sub-cell must be in `[library] cells`. Without that, LVS stops with "the schematic of CELL has no .subckt SUBCELL".

## Layout of the repository

| Folder | Holds |
|---|---|
| `kunrefsizer/` | the tool, with a description of each kit in `kunrefsizer/kits/` |
| `cells/sky130/` | the parameter file and the generated schematics, symbols and netlists |
| `layout/sky130/` | Magic Tcl generators |
| `signoff/` | the configuration, the locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | the sizing method and results, the CI budget, the design review table and the schematic pictures |
| `benches/` | ngspice decks and bench commands |

## Known misses

These cases fail and stay in the tests, marked as expected failures, until they are mended.

| Test | Miss |
|---|---|
| `tests/test_spice.py::test_resistor_with_two_values_fails` | ngspice 45 takes `R2 out 0 3k 1k` as 1 kΩ and prints nothing, so the runner returns numbers for such a deck. |
| `tests/test_mos.py::test_weak_inversion_gm_id_between_half_and_whole_inverse_vt[nmos]` | the kit's nfet_g5v0d10v5 reaches only 17.6 to 18.6 /V in weak inversion at tt (a slope factor near 2.1), under the 1/(2 VT) that the case expects. |
| `tests/test_loop_remedies.py::test_tree_resistance_of_the_pole_model_against_five_switches_in_ngspice` | the pole model takes a trim switch's conductance from its gm in saturation, so the five switches read 24.1 kΩ at tt where ngspice gives 11.3 kΩ. |
| `tests/test_spread.py::test_balanced_bow_against_a_trimmed_core[sg13g2]` | the trimmed-TC prediction puts the tilt on a balanced bow, but the SG13G2 core's floor carries a tilt of its own, so 1 mV of offset of the worse sign gives a box of 26.1 ppm/°C in the ideal-amplifier core against 23.0 from the rule. |
