import re
from pathlib import Path

import pytest

from kunrefsizer.params import load
from kunrefsizer.schematic import netlist, write

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "cells" / "sky130" / "bandgap.params.json"
CELLS = ("bandgap_pnp_array", "bandgap_res_array")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """xschem's netlists of the cells, written from the parameter file into a fresh folder."""
    folder = tmp_path_factory.mktemp("netlists")
    write(PARAMS, folder)
    return {cell: netlist(folder / f"{cell}.sch", folder / f"{cell}.spice") for cell in CELLS}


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


def test_committed_netlists_are_current(built):
    for cell, text in built.items():
        assert (ROOT / "cells" / "sky130" / f"{cell}.spice").read_text() == text, f"{cell}: run make cells"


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
