# kunrefsizer

kunrefsizer sizes the op-amp-looped bandgap reference from its equations and proves each size on real blocks. The op-amp forces the two emitter branches of a bipolar pair with a 1 : n area ratio to the same voltage, so R3 carries VT·ln n and the output is VBE plus (1 + R2/R3) times that PTAT voltage. A 5-bit string of fine resistor segments between R2 and R3 trims the ratio. On SKY130 the block uses the pnp_05v5 bipolar, res_xhigh_po resistors and the 5 V MOS at 3.3 V, and is laid out whole in Magic. On SG13G2 it uses the diode-connected npn13G2, rppd and the sg13_hv MOS, and is held at schematic level first.

The work so far covers the two central SKY130 cells, the bipolar array and the resistor array, carried through DRC, LVS and extraction. Everything else of the specification stands open in `signoff/pending`.

## Set-up and use

On a fresh machine with the tools below, two commands do all the set-up and the work:

    make          # the Python venv, the cell netlists and the SKY130 layouts
    make test     # the same, then pytest and the sign-off run (CI calls this)

`make` builds into `build/`. The netlists in `cells/sky130/` are committed; after a change of `cells/sky130/bandgap.params.json` run `make cells` and commit them. `make pending` prints the open items.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| Magic 8.3 | layout generators (`layout/sky130/`) with the kit's device generators |
| netgen, KLayout 0.30 | LVS and DRC decks, called by `signoff` |
| ngspice 45 | simulation |
| Python 3.11 with numpy, scipy, sympy, jinja2, pytest | the tool and its tests, installed into `.venv` by `make` |

`PDK_ROOT` must name the folder that holds `sky130A` (and later `ihp-sg13g2`).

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
| `benches/` | ngspice decks and bench commands |
| `doc/` | design notes, the CI budget and the design review table |
