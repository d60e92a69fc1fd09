import json
import re
import subprocess
import sys
from functools import partial
from pathlib import Path

import pytest

from kunrefsizer import schematic
from kunrefsizer.params import load, validate
from kunrefsizer.schematic import (
    Pin,
    SchematicError,
    check_ports,
    instances,
    kit_symbol_pins,
    label_problems,
    mos_geometry,
    netlist,
    number,
    picture,
    render,
    scaled,
    sheet_area,
    symbol_file_pins,
    symbol_pins,
    tidy_netlist,
    write,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "cells" / "sky130"
PARAMS = CASES / "params_block.json"
CELLS = schematic.CELLS["sky130"]
ARRAYS = ["bandgap_pnp_array", "bandgap_res_array"]
BLOCK = [cell for cell in CELLS if cell not in ARRAYS]
SKY130_PINS = partial(kit_symbol_pins, kit="sky130")


def build(params, folder):
    write(params, folder)
    for cell in CELLS:
        netlist(folder / f"{cell}.sch", folder / f"{cell}.spice")
    return folder


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The cells written from the test parameter file and netlisted into a fresh folder."""
    return build(PARAMS, tmp_path_factory.mktemp("xschem"))


def pins_in(folder, kit="sky130"):
    """Pins of a symbol: one of the cells in folder, or else the kit's."""
    def pins_of(symbol):
        own = folder / symbol
        return symbol_file_pins(own.read_text()) if own.is_file() else kit_symbol_pins(symbol, kit)
    return pins_of


def macro(call, kit="sky130"):
    environment = schematic.Writer(kit, "test").environment
    return environment.from_string('{% import "devices.j2" as dev %}' + call).render()


# kit macros against the kit's own symbols; each label carries the name of its pin

KIT_MACROS = [
    ("sky130", "sky130_fd_pr/pnp_05v5.sym", 'dev.diode("Q9", 1000, -500, node="emitter", ground="VSS")'),
    ("sky130", "sky130_fd_pr/nfet_g5v0d10v5.sym", 'dev.nfet("M9", 1000, -500, d="d", g="g", s="s", b="b", w=2, l=1)'),
    ("sky130", "sky130_fd_pr/pfet_g5v0d10v5.sym", 'dev.pfet("M9", 1000, -500, d="d", g="g", s="s", b="b", w=2, l=1)'),
    ("sky130", "sky130_fd_pr/cap_mim_m3_1.sym", 'dev.cap("C9", 1000, -500, top="c0", bottom="c1", w=5, l=5)'),
    ("sg13g2", "sg13g2_pr/npn13G2.sym", 'dev.diode("Q9", 1000, -500, node="c", ground="e")'),
    ("sg13g2", "sg13g2_pr/sg13_hv_nmos.sym", 'dev.nfet("M9", 1000, -500, d="d", g="g", s="s", b="b", w=2, l=1)'),
    ("sg13g2", "sg13g2_pr/sg13_hv_pmos.sym", 'dev.pfet("M9", 1000, -500, d="d", g="g", s="s", b="b", w=2, l=1)'),
    ("sg13g2", "sg13g2_pr/cap_cmim.sym", 'dev.cap("C9", 1000, -500, top="c0", bottom="c1", w=5, l=5)'),
    ("sg13g2", "sg13g2_pr/rppd.sym", 'dev.res("R9", 1000, -500, start="p", end="m", body="VSS", model="rppd", w=0.5, l=2)'),
] + [
    ("sky130", f"sky130_fd_pr/res_xhigh_po_{width}.sym",
     f'dev.res("R9", 1000, -500, start="m", end="p", body="b", model="res_xhigh_po_{width}", w=1, l=2)')
    for width in ("0p35", "0p69", "1p41", "2p85", "5p73")
]
# a diode pin tied to another carries the net of that pin
TIED = {"sky130_fd_pr/pnp_05v5.sym": {"collector": "VSS", "base": "VSS"},
        "sg13g2_pr/npn13G2.sym": {"b": "c", "s": "e"}}


@pytest.mark.parametrize("kit, symbol, call", KIT_MACROS)
def test_macro_pins_match_kit_symbol(kit, symbol, call):
    placed = instances(macro("{{ " + call + " }}", kit))
    device = [entry for entry in placed if entry[0] != "lab_pin.sym"]
    assert [entry[0] for entry in device] == [symbol]
    _, x, y, *_ = device[0]
    labels = {schematic.attribute(entry[5], "name").rpartition("_")[2]: (schematic.attribute(entry[5], "lab"),
                                                                       entry[1] - x, entry[2] - y)
              for entry in placed if entry[0] == "lab_pin.sym"}
    tied = TIED.get(symbol, {})
    pins = {pin.name.lower(): (tied.get(pin.name.lower(), pin.name.lower()), pin.x, pin.y)
            for pin in kit_symbol_pins(symbol, kit)}
    assert labels == pins


def kit_formulas(symbol):
    """The ad, pd, as, ps, nrd and nrs expressions of a kit MOS symbol's template."""
    text = (schematic.kit_xschem_path("sky130") / "sky130_fd_pr" / symbol).read_text()
    found = dict(re.findall(r"\b(ad|pd|as|ps|nrd|nrs)=\\\\\"'([^']+)'", text))
    assert sorted(found) == ["ad", "as", "nrd", "nrs", "pd", "ps"], f"{symbol}: formulas not found"
    return found


@pytest.mark.parametrize("symbol", ["nfet_g5v0d10v5.sym", "pfet_g5v0d10v5.sym"])
@pytest.mark.parametrize("width, fingers", [(1, 1), (4, 2), (6.5, 3), (10, 4)])
def test_mos_geometry_follows_kit_formulas(symbol, width, fingers):
    ours = mos_geometry(width, fingers)
    for key, formula in kit_formulas(symbol).items():
        expected = eval(formula, {"int": int}, {"W": width, "nf": fingers})
        assert float(ours[key]) == pytest.approx(expected, rel=1e-5), key


@pytest.mark.parametrize("width, fingers", [(0, 1), (-1, 1), (1, 0), (1, 1.5), (1, True), (float("nan"), 1)])
def test_mos_geometry_refuses_bad_size(width, fingers):
    with pytest.raises(SchematicError):
        mos_geometry(width, fingers)


@pytest.mark.parametrize("value", [float("inf"), float("nan"), True, "1"])
def test_number_refuses_non_numbers(value):
    with pytest.raises(SchematicError):
        number(value)


def test_symbol_file_pins_refuses_garbled_pin():
    with pytest.raises(SchematicError, match="unreadable pin"):
        symbol_file_pins("B 5 1 2 3 {name=A}")


# the committed cells

def test_committed_files_are_current(tmp_path):
    build(COMMITTED / "bandgap.params.json", tmp_path)
    for cell in CELLS:
        for kind in ("sch", "sym", "spice"):
            name = f"{cell}.{kind}"
            assert (COMMITTED / name).read_text() == (tmp_path / name).read_text(), f"{name}: run make cells"


@pytest.mark.parametrize("cell", ARRAYS + BLOCK)
def test_committed_schematic_netlists_to_committed_netlist(cell, tmp_path):
    assert netlist(COMMITTED / f"{cell}.sch", tmp_path / "out.spice") == (COMMITTED / f"{cell}.spice").read_text()


# the cells built from the test parameter file

@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_netlists(cell, built, tmp_path):
    text = (built / f"{cell}.spice").read_text()
    assert subckt_ports(text)[0] == cell
    assert netlist(built / f"{cell}.sch", tmp_path / "again.spice") == text


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_pin_has_a_label(cell, built):
    text = (built / f"{cell}.sch").read_text()
    pins_of = pins_in(built)
    others = {"lab_pin.sym", *schematic.PORT_SYMBOLS.values()}
    devices = [entry for entry in instances(text) if entry[0] not in others]
    labels = [entry for entry in instances(text) if entry[0] == "lab_pin.sym"]
    assert devices and len(labels) == sum(len(pins_of(entry[0])) for entry in devices)
    assert label_problems(text, pins_of) == []


def test_cell_pin_labels_run_sideways(built):
    labels = [entry for entry in instances((built / "bandgap.sch").read_text()) if entry[0] == "lab_pin.sym"]
    assert labels and all(entry[3] == 0 for entry in labels)


def test_top_cell_places_the_sub_cells_in_signal_flow_order(built):
    placed = [(entry[1], entry[0]) for entry in instances((built / "bandgap.sch").read_text())
              if entry[0].removesuffix(".sym") in CELLS]
    assert [symbol for _, symbol in sorted(placed)] == [
        "bandgap_bias.sym", "bandgap_startup.sym", "bandgap_opamp.sym",
        "bandgap_res_array.sym", "bandgap_trim.sym", "bandgap_pnp_array.sym"]


def subckt_ports(text):
    line = next(line for line in text.replace("\n+", " ").splitlines() if line.startswith(".subckt"))
    return line.split()[1], line.split()[2:]


def test_symbol_pins_in_port_order(built):
    for cell in CELLS:
        pins = [pin.name for pin in symbol_file_pins((built / f"{cell}.sym").read_text())]
        assert subckt_ports((built / f"{cell}.spice").read_text()) == (cell, pins)


@pytest.mark.parametrize("variable, kit", [("CELLS", "sky130"), ("CELLS_SG13G2", "sg13g2")])
def test_makefile_lists_the_cells(variable, kit):
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith(f"{variable} :="))
    assert line.split(":=")[1].split() == schematic.CELLS[kit]


def test_generated_files_say_so(built):
    for path in built.iterdir():
        assert "Generated by" in "".join(path.read_text().splitlines(keepends=True)[:3]), path.name


# pin labels

SHEET = """C {sky130_fd_pr/pnp_05v5.sym} 100 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 120 230 3 0 {name=l_Q1_collector sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 200 0 0 {name=l_Q1_base sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 170 1 0 {name=l_Q1_emitter sig_type=std_logic lab=E1}
C {iopin.sym} -400 0 0 0 {name=p1 lab=E1}
"""


def test_labels_of_a_good_sheet():
    assert label_problems(SHEET, SKY130_PINS) == []


@pytest.mark.parametrize("change, problem", [
    (("80 200 0 0 {name=l_Q1_base", "70 200 0 0 {name=l_Q1_base"), "pin base at 80 200 has no label"),
    (("80 200 0 0 {name=l_Q1_base", "80 210 0 0 {name=l_Q1_base"), "at 80 210 is on no pin"),
    (("100 200 0 0 {name=Q1", "100 200 2 0 {name=Q1"), "turned or flipped"),
    (("100 200 0 0 {name=Q1", "100 200 0 1 {name=Q1"), "turned or flipped"),
    (("pnp_05v5.sym", "nokit.sym"), "nokit.sym not found"),
    (("C {iopin.sym}", "N 0 0 10 0 {lab=E1}\nC {iopin.sym}"), "draws wires"),
])
def test_labels_of_a_bad_sheet(change, problem):
    problems = label_problems(SHEET.replace(*change), SKY130_PINS)
    assert any(problem in text for text in problems), problems


def test_two_labels_on_one_pin():
    text = SHEET + "C {lab_pin.sym} 80 200 0 0 {name=l_extra sig_type=std_logic lab=E1}\n"
    assert any("share the pin" in problem for problem in label_problems(text, SKY130_PINS))


def test_garbled_instance_line_fails():
    with pytest.raises(SchematicError, match="unreadable instance"):
        instances("C {lab_pin.sym} 10 20 {name=l1 lab=A}")


# ports and symbols

def test_ports_by_name_are_inouts():
    assert [(port.name, port.direction) for port in check_ports(["A", ("B", "in")])] == [("A", "inout"), ("B", "in")]


@pytest.mark.parametrize("ports, message", [
    ([], "no ports"),
    (["A", "B", "A"], "listed twice"),
    ([("A", "input")], "direction"),
    (["1A"], "plain SPICE name"),
    (["A B"], "plain SPICE name"),
    ([("A", "in", "x")], "pair"),
])
def test_bad_ports_fail(ports, message):
    with pytest.raises(SchematicError, match=message):
        check_ports(ports)


def test_symbol_pins_sides_and_grid():
    ports = check_ports([("IN", "in"), ("OUT", "out"), "A", "B", "C"])
    pins, box = symbol_pins(ports)
    sides = {pin.name: pin.x < 0 for pin in pins}
    assert sides == {"IN": True, "OUT": False, "A": True, "B": True, "C": False}
    assert all(pin.x % 10 == 0 and pin.y % 10 == 0 for pin in pins)
    assert all(box.top < pin.y < box.bottom for pin in pins)
    assert [pin.name for pin in pins] == ["IN", "OUT", "A", "B", "C"]


# xschem in batch

def test_every_macro_netlists_cleanly(tmp_path):
    params = load(PARAMS)
    files = render(params, "test", cells=["schematic_devices"], folders=[CASES])
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    text = netlist(tmp_path / "schematic_devices.sch", tmp_path / "schematic_devices.spice")
    assert ".subckt schematic_devices IN OUT VDD VSS" in text
    joined = text.replace("\n+", " ")
    mn1 = next(line for line in joined.splitlines() if line.startswith("XMN1 "))
    assert mn1.split()[1:6] == ["OUT", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5"]
    assert "ad=0.58 " in mn1 and "as=1.16 " in mn1 and "nrd=0.0725 " in mn1
    assert "'" not in joined and "@" not in joined
    for name in ("XMP1 ", "XR1 ", "XR2 ", "XQ1 ", "XC1 "):
        assert any(line.startswith(name) for line in joined.splitlines()), name


@pytest.mark.parametrize("split, subckts", [(False, ["schematic_top", "bandgap_pnp_array", "bandgap_res_array"]),
                                            (True, ["schematic_top"])])
def test_top_cell_netlist(tmp_path, split, subckts):
    files = render(load(PARAMS), "test", cells=ARRAYS + ["schematic_top"], folders=[CASES])
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    text = netlist(tmp_path / "schematic_top.sch", tmp_path / "top.spice", split=split)
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == subckts
    assert "xpnp E1 EN VSS bandgap_pnp_array" in text
    assert "/" not in "".join(line for line in text.splitlines() if "_path:" in line)


@pytest.mark.parametrize("case, message", [
    ("schematic_open_pin.sch", "undriven node"),
    ("schematic_missing_symbol.sch", "nokit.sym"),
    ("schematic_garbled.sch", "exited"),
    ("schematic_nothing_here.sch", "not found"),
])
def test_xschem_trouble_fails(tmp_path, case, message):
    with pytest.raises(SchematicError, match=message):
        netlist(CASES / case, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SchematicError, match="xschem is not on PATH"):
        netlist(COMMITTED / "bandgap_pnp_array.sch", tmp_path / "out.spice")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SchematicError, match="not found"):
        netlist(COMMITTED / "bandgap_pnp_array.sch", tmp_path / "out.spice")


def test_empty_home_is_given_an_xschem_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", "")
    text = netlist(COMMITTED / "bandgap_pnp_array.sch", tmp_path / "out.spice")
    assert text == (COMMITTED / "bandgap_pnp_array.spice").read_text()


def test_each_run_has_a_home_of_its_own(tmp_path, monkeypatch):
    # xschem sources ~/.xschem/recent_files at start and rewrites it; a half-written one
    # from another run at the same time (the garbled file here) must not reach this run,
    # and the run must leave the user's folder as it was
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    garbled = "set recentfile {/a/b.sch /c/d\n"
    (home / ".xschem" / "recent_files").write_text(garbled)
    monkeypatch.setenv("HOME", str(home))
    text = netlist(COMMITTED / "bandgap_pnp_array.sch", tmp_path / "out.spice")
    assert text == (COMMITTED / "bandgap_pnp_array.spice").read_text()
    assert sorted(p.name for p in (home / ".xschem").iterdir()) == ["recent_files"]
    assert (home / ".xschem" / "recent_files").read_text() == garbled


GOOD_NETLIST = """** sch_path: /some/build/folder/cell.sch
.subckt cell A B
XR1 A B sky130_fd_pr__res_xhigh_po_1p41 L=1 mult=1 m=1
.ends
"""


def test_tidy_netlist_keeps_file_names_only():
    text = tidy_netlist(GOOD_NETLIST, "cell")
    assert "** sch_path: cell.sch" in text
    assert text.splitlines()[0] == "* cell" and "Generated by xschem" in text.splitlines()[1]


@pytest.mark.parametrize("change, message", [
    ((".subckt cell A B", ".subckt other A B"), "does not begin"),
    ((".subckt cell A B\n", ""), "does not begin"),
    ((".ends\n", ""), "1 .subckt and 0 .ends"),
    (("XR1 A B", "*  XR1 -  nokit  IS MISSING !!!!\nXR1 A B"), "left out"),
])
def test_tidy_netlist_refuses_bad_netlist(change, message):
    with pytest.raises(SchematicError, match=message):
        tidy_netlist(GOOD_NETLIST.replace(*change), "cell")


def test_picture(built, tmp_path):
    out = tmp_path / "pnp.svg"
    picture(built / "bandgap_pnp_array.sch", out)
    text = out.read_text()
    assert text.startswith("<!-- Generated by xschem from bandgap_pnp_array.sch")
    assert "<svg" in text and ">bandgap_pnp_array<" in text and ">QN24<" in text


def test_picture_of_the_top_cell(built, tmp_path):
    out = tmp_path / "bandgap.svg"
    picture(built / "bandgap.sch", out)
    text = out.read_text()
    for name in ("xbias", "xstart", "xamp", "xres", "xtrim", "xpnp", "TRIM4", "VREF"):
        assert f">{name}<" in text, name


def test_picture_of_empty_sheet_fails():
    with pytest.raises(SchematicError, match="places nothing"):
        sheet_area("v {xschem version=3.4.7 file_version=1.2\n}\nG {}\n")


# bad inputs write nothing

def run_writer(params, outdir):
    return subprocess.run([sys.executable, "-m", "kunrefsizer.schematic", str(params), str(outdir)],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("case, message", [
    ("params_nokit.json", "kit 'nokit' is not known"),
    ("params_garbled.json", "not valid JSON"),
    ("params_not_here.json", "not found"),
])
def test_bad_parameter_file_writes_nothing(tmp_path, case, message):
    outdir = tmp_path / "out"
    result = run_writer(CASES / case, outdir)
    assert result.returncode == 1
    assert message in result.stderr
    assert not outdir.exists()


def changed_params(tmp_path, change):
    data = json.loads(PARAMS.read_text())
    change(data)
    params = tmp_path / "params.json"
    params.write_text(json.dumps(data))
    return params


def test_divider_refused_and_old_files_kept(tmp_path):
    params = changed_params(tmp_path, lambda data: data["res"].update(divider={"top": 6, "bottom": 40}))
    outdir = tmp_path / "out"
    outdir.mkdir()
    (outdir / "bandgap_pnp_array.sch").write_text("old")
    result = run_writer(params, outdir)
    assert result.returncode == 1
    assert "res.divider" in result.stderr
    assert [path.name for path in outdir.iterdir()] == ["bandgap_pnp_array.sch"]
    assert (outdir / "bandgap_pnp_array.sch").read_text() == "old"


def test_top_cell_refuses_a_divider():
    params = load(PARAMS)
    writer = schematic.Writer("sky130", "test")
    for cell in CELLS[:-1]:
        writer.cell(cell, params)
    params["res"]["divider"] = {"top": 6, "bottom": 40}
    with pytest.raises(SchematicError, match="takes no output divider, but res.divider asks for 6 over 40"):
        writer.cell("bandgap", params)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("opamp"), "has no opamp section"),
    (lambda data: data.update(opamp="garbled"), "opamp.? must be an object, got str"),
    (lambda data: data["opamp"].pop("pair"), "missing opamp.pair"),
    (lambda data: data["opamp"]["pair"].update(nf="many"), "opamp.pair.nf must be a whole number"),
    (lambda data: data["opamp"]["cc"].update(w=None), "opamp.cc.w must be a finite number"),
    (lambda data: data["opamp"].update(rz_units=0), "opamp.rz_units = 0"),
    (lambda data: data["opamp"].update(gain=100), "unknown key opamp.gain"),
])
def test_bad_opamp_section_writes_nothing(tmp_path, change, message):
    outdir = tmp_path / "out"
    outdir.mkdir()
    (outdir / "bandgap_opamp.sch").write_text("old")
    result = run_writer(changed_params(tmp_path, change), outdir)
    assert result.returncode == 1
    assert re.search(message, result.stderr), result.stderr
    assert [path.name for path in outdir.iterdir()] == ["bandgap_opamp.sch"]
    assert (outdir / "bandgap_opamp.sch").read_text() == "old"


@pytest.mark.parametrize("cells, message", [
    (CELLS + ["schematic_unlabelled"], "Q1 pin base at -20 0 has no label"),
    (CELLS + ["schematic_nothing_here"], "schematic_nothing_here.sch.j2"),
    (["schematic_top"] + CELLS, "placed before it is written"),
])
def test_failing_cell_writes_no_cell(tmp_path, cells, message):
    with pytest.raises(SchematicError, match=message):
        write(PARAMS, tmp_path / "out", cells=cells, folders=[CASES])
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("nets, message", [
    ('{"E1": "E1", "EN": "EN"}', "ports with no net: VSS"),
    ('{"E1": "E1", "EN": "EN", "VSS": "VSS", "B": "B"}', "nets on no port: B"),
])
def test_cell_instance_needs_every_port(nets, message):
    writer = schematic.Writer("sky130", "test")
    writer.symbols["bandgap_pnp_array"] = [Pin("E1", "inout", -90, -10), Pin("EN", "inout", -90, 10),
                                           Pin("VSS", "inout", 90, -10)]
    template = writer.environment.from_string(
        '{% import "parts.j2" as parts %}{{ parts.cell("bandgap_pnp_array", "x1", 0, 0, ' + nets + ') }}')
    with pytest.raises(SchematicError, match=message):
        template.render()
    with pytest.raises(SchematicError, match="has no port NOPE"):
        writer.nets_by_name("bandgap_pnp_array", NOPE="A")


@pytest.mark.parametrize("units", [0, -1, 1.5, True, "2"])
def test_scaled_refuses_bad_count(units):
    with pytest.raises(SchematicError, match="units"):
        scaled({"w": 4, "l": 6, "nf": 1}, units)


def test_scaled_multiplies_width_and_fingers_only():
    assert scaled({"w": 0.42, "l": 6, "nf": 2}, 3) == {"w": pytest.approx(1.26), "l": 6, "nf": 6}


def test_usage_error():
    assert schematic.main([]) == 2
    assert schematic.main(["netlist", "a.sch"]) == 2
    assert schematic.main(["netlist", "--flat", "a.sch", "b.spice"]) == 2
    assert schematic.main(["picture", "a.sch"]) == 2


# SG13G2

SG13G2_PARAMS = ROOT / "cells" / "sg13g2" / "bandgap.params.json"
SG13G2_CELLS = schematic.CELLS["sg13g2"]


def sg13g2_params(change=None):
    """The committed SG13G2 parameter file, validated after the change."""
    data = json.loads(SG13G2_PARAMS.read_text())
    if change:
        change(data)
    return validate(data, str(SG13G2_PARAMS))


@pytest.fixture(scope="module")
def sg13g2_built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2")
    for name, text in render(sg13g2_params(), "test").items():
        (folder / name).write_text(text)
    for cell in SG13G2_CELLS:
        netlist(folder / f"{cell}.sch", folder / f"{cell}.spice", kit="sg13g2")
    return folder


def device_lines(text):
    return [line.split() for line in text.replace("\n+", " ").splitlines() if line[:1] in ("X", "x")]


def test_sg13g2_top_cell_has_the_sky130_ports(sg13g2_built):
    sky130 = subckt_ports((COMMITTED / "bandgap.spice").read_text())
    assert subckt_ports((sg13g2_built / "bandgap.spice").read_text()) == sky130
    assert sky130[1] == ["VDD", "VSS", "VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]


@pytest.mark.parametrize("cell", SG13G2_CELLS)
def test_sg13g2_cells_netlist_with_labelled_pins(cell, sg13g2_built):
    assert subckt_ports((sg13g2_built / f"{cell}.spice").read_text())[0] == cell
    assert label_problems((sg13g2_built / f"{cell}.sch").read_text(), pins_in(sg13g2_built, "sg13g2")) == []


def test_sg13g2_diodes_tie_collector_and_base_to_the_node(sg13g2_built):
    lines = device_lines((sg13g2_built / "bandgap_pnp_array.spice").read_text())
    assert lines[0] == ["XQ1", "E1", "E1", "VSS", "VSS", "npn13G2", "Nx=1"]
    assert [line[1:] for line in lines[1:]] == [["EN", "EN", "VSS", "VSS", "npn13G2", "Nx=1"]] * 24


def chain(lines, prefix, start):
    """Net at the far end of a chain of resistors named prefix_1, prefix_2, ... and its length."""
    units = [line for line in lines if line[0].startswith(f"X{prefix}_")]
    net = start
    for index, line in enumerate(units, 1):
        assert line[0] == f"X{prefix}_{index}" and line[1] == net and line[3:5] == ["VSS", "rppd"], line
        net = line[2]
    return net, len(units)


def test_sg13g2_divider_hangs_the_core_from_t(sg13g2_built):
    lines = device_lines((sg13g2_built / "bandgap_divider.spice").read_text())
    assert chain(lines, "RDT", "VREF") == ("T", 6)
    assert chain(lines, "RDB", "T") == ("VSS", 40)
    top = {line[0]: line[1:] for line in device_lines((sg13g2_built / "bandgap.spice").read_text().split(".ends")[0])}
    assert top["xdiv"] == ["VREF", "t", "VSS", "bandgap_divider"]
    assert top["xamp"][2] == "VREF" and top["xres"][0] == "t"
    res = device_lines((sg13g2_built / "bandgap_res_array.spice").read_text())
    assert chain(res, "R1", "T") == ("X", 38)
    assert chain(res, "R2", "T") == ("TAP31", 37)


def test_sg13g2_input_pair_body_on_its_tail(sg13g2_built):
    lines = {line[0]: line[1:] for line in device_lines((sg13g2_built / "bandgap_opamp.spice").read_text())}
    assert lines["XMP1"][:5] == ["mirror", "INN", "tail", "tail", "sg13_hv_pmos"]
    assert lines["XMP2"][:5] == ["COMP", "INP", "tail", "tail", "sg13_hv_pmos"]
    side = json.loads(SG13G2_PARAMS.read_text())["opamp"]["cc"]["w"]
    assert lines["XCC_1"] == ["cz", "OUT", "cap_cmim", f"w={side:g}e-6", f"l={side:g}e-6", "m=1"]


def test_sg13g2_needs_a_divider():
    params = sg13g2_params(lambda data: data["res"].update(divider={"top": 0, "bottom": 0}))
    with pytest.raises(SchematicError, match="bandgap_divider is built from res.divider"):
        render(params, "test")


def test_unknown_kit_fails(tmp_path):
    params = {**load(PARAMS), "kit": "nokit"}
    with pytest.raises(SchematicError, match="kit 'nokit' is not known; expected one of: sg13g2, sky130"):
        render(params, "test")
    with pytest.raises(SchematicError, match="kit 'nokit' is not known"):
        netlist(COMMITTED / "bandgap_pnp_array.sch", tmp_path / "out.spice", kit="nokit")
    assert not (tmp_path / "out.spice").exists()


def test_sg13g2_schematic_with_the_sky130_kit_fails(sg13g2_built, tmp_path):
    with pytest.raises(SchematicError, match="xschem on bandgap_pnp_array.sch"):
        netlist(sg13g2_built / "bandgap_pnp_array.sch", tmp_path / "out.spice")


def test_netlist_command_takes_a_kit(sg13g2_built, tmp_path):
    out = tmp_path / "divider.spice"
    result = subprocess.run([sys.executable, "-m", "kunrefsizer.schematic", "netlist", "--kit", "sg13g2",
                             str(sg13g2_built / "bandgap_divider.sch"), str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (sg13g2_built / "bandgap_divider.spice").read_text()
    assert schematic.main(["netlist", "--kit", "nokit", "a.sch", "b.spice"]) == 1
    assert schematic.main(["netlist", "--kit"]) == 2
