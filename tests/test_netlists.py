import re
from pathlib import Path

import pytest

from kunrefsizer.params import load
from kunrefsizer.schematic import CELLS, netlist, write

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "cells" / "sky130"
PARAMS = ROOT / "tests" / "cases" / "params_block.json"
CELLS = CELLS["sky130"]


def build(params, folder):
    write(params, folder)
    return {cell: netlist(folder / f"{cell}.sch", folder / f"{cell}.spice") for cell in CELLS}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """xschem's netlists of every cell, written from the test parameter file into a fresh folder."""
    return build(PARAMS, tmp_path_factory.mktemp("netlists"))


def lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def ports(text):
    return next(line.split()[2:] for line in lines(text) if line.startswith(".subckt"))


def devices(text):
    """Each instance as (name, nodes, model, l), with the kit's device as model."""
    found = []
    for line in lines(text):
        if not line.startswith("X"):
            continue
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        found.append((fields[0], tuple(nodes[:-1]), nodes[-1], values.get("l")))
    return found


def expected_pnp_array(params):
    device = params["derived"]["pnp_device"]
    names = ["XQ1"] + [f"XQN{index}" for index in range(1, params["pnp"]["n"] + 1)]
    return [(name, ("VSS", "VSS", "E1" if name == "XQ1" else "EN"), device, None) for name in names]


def expected_res_array(params):
    res = params["res"]
    derived = params["derived"]
    unit = (derived["unit_device"], f"{res['unit']['l']:g}")

    def series(prefix, count, start, end):
        nodes = [start] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [end]
        return [(f"X{prefix}_{index + 1}", (nodes[index], nodes[index + 1], "VSS"), *unit) for index in range(count)]

    segments = res["trim"]["segments"]
    trim = [(f"XRS_{index}", (f"TAP{index}", f"TAP{index - 1}", "VSS"), derived["segment_device"],
             f"{res['trim']['l']:g}") for index in range(1, segments + 1)]
    return (series("R1", res["r1"], "T", "X") + series("R2", res["r2"], "T", f"TAP{segments}")
            + trim + series("R3", res["r3"], "TAP0", "EN"))


def test_committed_netlists_are_current(tmp_path):
    for cell, text in build(COMMITTED / "bandgap.params.json", tmp_path).items():
        assert (COMMITTED / f"{cell}.spice").read_text() == text, f"{cell}: run make cells"


def test_port_order(built):
    assert ports(built["bandgap_pnp_array"]) == ["E1", "EN", "VSS"]
    assert ports(built["bandgap_res_array"]) == ["T", "X"] + [f"TAP{index}" for index in range(32)] + ["EN", "VSS"]


def test_devices_as_the_parameter_file_asks(built):
    params = load(PARAMS)
    assert devices(built["bandgap_pnp_array"]) == expected_pnp_array(params)
    assert devices(built["bandgap_res_array"]) == expected_res_array(params)


def test_pnp_array_counts(built):
    params = load(PARAMS)
    found = devices(built["bandgap_pnp_array"])
    emitters = [nodes[2] for _, nodes, _, _ in found]
    assert emitters.count("E1") == 1
    assert emitters.count("EN") == params["pnp"]["n"]
    assert all(nodes[:2] == ("VSS", "VSS") for _, nodes, _, _ in found)
    # units are repeated; the kit PNP's mult= does not multiply current
    assert all(re.search(r"\bm=1 mult=1$", line) for line in lines(built["bandgap_pnp_array"]) if line.startswith("X"))


def chain(found, start, end):
    """Walk a series chain of two-terminal devices from start to end; return the devices used."""
    edges = {}
    for device in found:
        a, b = device[1][:2]
        edges.setdefault(a, []).append((b, device))
        edges.setdefault(b, []).append((a, device))
    path, node, previous = [], start, None
    while node != end:
        steps = [step for step in edges.get(node, []) if step[1] is not previous]
        assert len(steps) == 1 or node == start, f"branch at {node}"
        node, previous = steps[0]
        path.append(previous)
    return path


def test_res_array_connectivity(built):
    res = load(PARAMS)["res"]
    found = devices(built["bandgap_res_array"])
    by_name = lambda prefix: [device for device in found if re.match(rf"X{prefix}_\d+$", device[0])]
    r1, r2, r3, segments = by_name("R1"), by_name("R2"), by_name("R3"), by_name("RS")
    assert (len(r1), len(r2), len(r3), len(segments)) == (res["r1"], res["r2"], res["r3"], 31)
    assert len(chain(r1, "T", "X")) == res["r1"]
    assert len(chain(r2, "T", "TAP31")) == res["r2"]
    assert len(chain(r3, "TAP0", "EN")) == res["r3"]
    # segment k joins TAP(k-1) and TAPk
    for index, segment in enumerate(sorted(segments, key=lambda device: int(device[0].split("_")[1])), start=1):
        assert set(segment[1][:2]) == {f"TAP{index - 1}", f"TAP{index}"}
    assert all(device[1][2] == "VSS" for device in found)


@pytest.mark.parametrize("change", [
    ("XQN24 VSS VSS EN", "XQN24 VSS VSS E1"),
    ("XQN24 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1\n", ""),
    ("sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1\n.ends", "sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1\n"
                                                          "XQN25 VSS VSS EN sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends"),
])
def test_reference_catches_a_wrong_pnp_array(built, change):
    assert change[0] in built["bandgap_pnp_array"]
    wrong = built["bandgap_pnp_array"].replace(*change)
    assert devices(wrong) != expected_pnp_array(load(PARAMS))


@pytest.mark.parametrize("change", [
    ("XRS_7 TAP7 TAP6 VSS", "XRS_7 TAP6 TAP7 VSS"),
    ("XR3_10 r3_9 EN VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.705", "XR3_10 r3_9 EN VSS sky130_fd_pr__res_xhigh_po_1p41 L=5.71"),
    ("XR1_72 r1_71 X VSS sky130_fd_pr__res_xhigh_po_1p41", "XR1_72 r1_71 X VSS sky130_fd_pr__res_xhigh_po_2p85"),
])
def test_reference_catches_a_wrong_res_array(built, change):
    assert change[0] in built["bandgap_res_array"]
    wrong = built["bandgap_res_array"].replace(*change)
    assert devices(wrong) != expected_res_array(load(PARAMS))


# the op-amp, bias, start-up, trim tree and top cell, device for device

SIZES = ("w", "l", "nf", "mf", "m")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
CAP = "sky130_fd_pr__cap_mim_m3_1"


def rounded(value):
    return float(f"{value:.6g}")


def own_lines(text, cell):
    """Lines of cell's own .subckt, from its .subckt line to its .ends."""
    found = lines(text)
    start = next(index for index, line in enumerate(found) if line.split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(found)) if found[index].strip().lower() == ".ends")
    return found[start + 1:end]


def elements(text, cell):
    """Each element of cell as (name, nodes, model or sub-cell, sizes), sorted by name."""
    found = []
    for line in own_lines(text, cell):
        if not line.strip() or line[0] in "*.":
            continue
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        values = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        sizes = tuple((key, rounded(float(values[key]))) for key in SIZES if key in values)
        found.append((fields[0], tuple(nodes[:-1]), nodes[-1], sizes))
    return sorted(found)


def mos(name, model, d, g, s, b, size, units=1):
    sizes = (("w", rounded(size["w"] * units)), ("l", rounded(size["l"])), ("nf", size["nf"] * units), ("m", 1))
    return (f"X{name}", (d, g, s, b), model, sizes)


def series(params, prefix, count, start, end):
    """Coarse units in series, as the netlist lists them: M (towards start), P, substrate."""
    nets = [start] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [end]
    device = params["derived"]["unit_device"]
    sizes = (("l", rounded(params["res"]["unit"]["l"])), ("m", 1))
    return [(f"X{prefix}_{index + 1}", (nets[index], nets[index + 1], "VSS"), device, sizes) for index in range(count)]


def expected_bias(params):
    bias = params["bias"]
    return sorted([
        mos("MB1", NFET, "NB", "NB", "VSS", "VSS", bias["n_unit"]),
        mos("MB2", NFET, "PB", "NB", "rb", "VSS", bias["n_unit"], bias["ratio"]),
        mos("MB3", PFET, "PB", "PB", "VDD", "VDD", bias["p_unit"]),
        mos("MB4", PFET, "NB", "PB", "VDD", "VDD", bias["p_unit"]),
    ] + series(params, "RB", bias["rb_units"], "rb", "VSS"))


def expected_opamp(params):
    opamp, unit = params["opamp"], params["bias"]["p_unit"]
    cc = opamp["cc"]
    caps = [(f"XCC_{index}", ("cz", "OUT"), CAP, (("w", rounded(cc["w"])), ("l", rounded(cc["l"])), ("mf", 1), ("m", 1)))
            for index in range(1, cc["count"] + 1)]
    return sorted([
        mos("MTAIL", PFET, "tail", "PB", "VDD", "VDD", unit, opamp["tail_units"]),
        mos("MP1", PFET, "mirror", "INN", "tail", "tail", opamp["pair"]),
        mos("MP2", PFET, "COMP", "INP", "tail", "tail", opamp["pair"]),
        mos("MN1", NFET, "mirror", "mirror", "VSS", "VSS", opamp["load"]),
        mos("MN2", NFET, "COMP", "mirror", "VSS", "VSS", opamp["load"]),
        mos("MN3", NFET, "OUT", "COMP", "VSS", "VSS", opamp["second"]),
        mos("MPU", PFET, "OUT", "PB", "VDD", "VDD", unit, opamp["pull_up_units"]),
    ] + series(params, "RZ", opamp["rz_units"], "COMP", "cz") + caps)


def expected_startup(params):
    startup = params["startup"]
    pull_up = startup["pull_up"]
    count = pull_up["count"]
    nets = ["VDD"] + [f"w_{index}" for index in range(1, count)] + ["st"]
    chain = [mos(f"MW_{index}", PFET, nets[index], "VSS", nets[index - 1], "VDD", {**pull_up, "nf": 1})
             for index in range(1, count + 1)]
    return sorted(chain + [
        mos("MSS", NFET, "st", "VREF", "VSS", "VSS", startup["sense"]),
        mos("MSB", NFET, "PB", "st", "NB", "VSS", startup["kick"]),
        mos("MSX1", PFET, "sx", "PB", "VDD", "VDD", params["bias"]["p_unit"], startup["inject_units"]),
        mos("MSX2", NFET, "sx", "st", "X", "VSS", startup["inject"]),
        mos("MSO", NFET, "COMP", "st", "VSS", "VSS", startup["clamp"]),
    ])


def expected_trim(params):
    trim = params["trim"]
    found = []
    for bit in range(5):
        found += [
            mos(f"MIN{bit}", NFET, f"bn{bit}", f"TRIM{bit}", "VSS", "VSS", trim["inverter_n"]),
            mos(f"MIP{bit}", PFET, f"bn{bit}", f"TRIM{bit}", "VDD", "VDD", trim["inverter_p"]),
            mos(f"MBN{bit}", NFET, f"b{bit}", f"bn{bit}", "VSS", "VSS", trim["inverter_n"]),
            mos(f"MBP{bit}", PFET, f"b{bit}", f"bn{bit}", "VDD", "VDD", trim["inverter_p"]),
        ]
    inputs = [f"TAP{index}" for index in range(32)]
    for level in range(1, 6):
        outputs = ["Y"] if level == 5 else [f"s{level}_{index}" for index in range(len(inputs) // 2)]
        for index, net in enumerate(inputs):
            gate = f"{'b' if index % 2 else 'bn'}{level - 1}"
            found.append(mos(f"MS{level}_{index}", NFET, net, gate, outputs[index // 2], "VSS", trim["switch"]))
        inputs = outputs
    return sorted(found)


def expected_top(params):
    taps = tuple(f"tap{index}" for index in range(32))
    trims = tuple(f"TRIM{index}" for index in range(5))
    return sorted([
        ("xbias", ("VDD", "pb", "nb", "VSS"), "bandgap_bias", ()),
        ("xamp", ("x", "y", "VREF", "comp", "pb", "VDD", "VSS"), "bandgap_opamp", ()),
        ("xstart", ("VDD", "VREF", "pb", "nb", "x", "comp", "VSS"), "bandgap_startup", ()),
        ("xtrim", taps + ("y",) + trims + ("VDD", "VSS"), "bandgap_trim", ()),
        ("xres", ("VREF", "x") + taps + ("en", "VSS"), "bandgap_res_array", ()),
        ("xpnp", ("x", "en", "VSS"), "bandgap_pnp_array", ()),
    ])


EXPECTED = {
    "bandgap_bias": expected_bias,
    "bandgap_opamp": expected_opamp,
    "bandgap_startup": expected_startup,
    "bandgap_trim": expected_trim,
    "bandgap": expected_top,
}


@pytest.mark.parametrize("cell", EXPECTED)
def test_block_cell_as_the_parameter_file_asks(built, cell):
    assert elements(built[cell], cell) == EXPECTED[cell](load(PARAMS))


def test_block_ports(built):
    assert ports(built["bandgap_bias"]) == ["VDD", "PB", "NB", "VSS"]
    assert ports(built["bandgap_opamp"]) == ["INP", "INN", "OUT", "COMP", "PB", "VDD", "VSS"]
    assert ports(built["bandgap_startup"]) == ["VDD", "VREF", "PB", "NB", "X", "COMP", "VSS"]
    assert ports(built["bandgap_trim"]) == ([f"TAP{index}" for index in range(32)] + ["Y"]
                                           + [f"TRIM{index}" for index in range(5)] + ["VDD", "VSS"])
    assert ports(built["bandgap"]) == ["VDD", "VSS", "VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]


def test_top_netlist_holds_every_sub_cell(built):
    top = built["bandgap"]
    subckts = [line.split()[1] for line in lines(top) if line.startswith(".subckt")]
    assert sorted(subckts) == sorted(CELLS)
    for cell in CELLS:
        assert own_lines(top, cell) == own_lines(built[cell], cell), cell


def selected_tap(trim_text, code):
    """The tap that reaches Y through the conducting switches, for a code on TRIM0 to TRIM4."""
    high = {"VDD"}
    for bit in range(5):
        high.add(f"b{bit}" if code >> bit & 1 else f"bn{bit}")
    switches = [(nodes[0], nodes[2]) for name, nodes, _, _ in elements(trim_text, "bandgap_trim")
                if name.startswith("XMS") and nodes[1] in high]
    reached, frontier = set(), {"Y"}
    while frontier:
        reached |= frontier
        frontier = {a if b in frontier else b for a, b in switches if (a in frontier) != (b in frontier)} - reached
    return sorted(net for net in reached if net.startswith("TAP"))


def test_trim_tree_selects_the_code(built):
    for code in range(32):
        assert selected_tap(built["bandgap_trim"], code) == [f"TAP{code}"], code


def test_trim_decoder_inverts_twice(built):
    found = {name: nodes for name, nodes, _, _ in elements(built["bandgap_trim"], "bandgap_trim")}
    for bit in range(5):
        assert found[f"XMIN{bit}"][:2] == found[f"XMIP{bit}"][:2] == (f"bn{bit}", f"TRIM{bit}")
        assert found[f"XMBN{bit}"][:2] == found[f"XMBP{bit}"][:2] == (f"b{bit}", f"bn{bit}")


@pytest.mark.parametrize("cell, change", [
    ("bandgap_opamp", ("XMP1 mirror INN tail tail", "XMP1 mirror INP tail tail")),
    ("bandgap_opamp", ("XCC_4 cz OUT sky130_fd_pr__cap_mim_m3_1 W=21 L=21 MF=1 m=1\n", "")),
    ("bandgap_bias", ("XMB2 PB NB rb VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=32 nf=8",
                      "XMB2 PB NB rb VSS sky130_fd_pr__nfet_g5v0d10v5 L=6 W=32 nf=4")),
    ("bandgap_startup", ("XMSB PB st NB VSS", "XMSB NB st PB VSS")),
    ("bandgap_trim", ("XMS1_1 TAP1 b0 s1_0 VSS", "XMS1_1 TAP1 bn0 s1_0 VSS")),
    ("bandgap", ("xpnp x en VSS bandgap_pnp_array", "xpnp y en VSS bandgap_pnp_array")),
])
def test_reference_catches_a_wrong_block_cell(built, cell, change):
    assert change[0] in built[cell]
    wrong = built[cell].replace(*change)
    assert elements(wrong, cell) != EXPECTED[cell](load(PARAMS))


def test_trim_walk_catches_a_swapped_gate(built):
    wrong = built["bandgap_trim"].replace("XMS1_1 TAP1 b0 s1_0 VSS", "XMS1_1 TAP1 bn0 s1_0 VSS")
    assert selected_tap(wrong, 0) == ["TAP0", "TAP1"]
    assert selected_tap(wrong, 1) == []


# no ideal element in any cell

IDEAL = "RCLVIEFGHB"


def ideal_elements(text):
    return [line for line in lines(text) if line and line[0].upper() in IDEAL]


@pytest.mark.parametrize("cell", CELLS)
def test_no_ideal_element(built, cell):
    assert ideal_elements(built[cell]) == []
    assert all(line[:1] in "xX" for line in lines(built[cell]) if line.strip() and line[0] not in "*.")


@pytest.mark.parametrize("line", ["R1 a b 1k", "c1 a b 1p", "L1 a b 1n", "V1 a 0 1", "I1 a 0 1u", "E1 a 0 b 0 1",
                                  "F1 a 0 V1 1", "G1 a 0 b 0 1m", "H1 a 0 V1 1", "B1 a 0 V=1"])
def test_ideal_element_is_found(line):
    assert ideal_elements(f".subckt cell a b\n{line}\n.ends\n") == [line]


def test_comments_and_instances_are_no_ideal_elements():
    assert ideal_elements(".subckt cell a b\n* R1 a b 1k\n\nXR1 a b VSS sky130_fd_pr__res_xhigh_po_1p41\n.ends\n") == []
