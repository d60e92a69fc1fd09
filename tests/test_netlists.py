import re
import subprocess
import sys
from pathlib import Path

from kunrefsizer.params import load

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "cells" / "sky130" / "bandgap.params.json"


def build(tmp_path):
    subprocess.run([sys.executable, ROOT / "cells" / "sky130" / "write_netlists.py", PARAMS, tmp_path], check=True)
    return {cell: (tmp_path / f"{cell}.spice").read_text() for cell in ("bandgap_pnp_array", "bandgap_res_array")}


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_committed_netlists_are_current(tmp_path):
    built = build(tmp_path)
    for cell, text in built.items():
        assert (ROOT / "cells" / "sky130" / f"{cell}.spice").read_text() == text, f"{cell}: run make cells"


def test_pnp_array_counts(tmp_path):
    params = load(PARAMS)
    devices = instances(build(tmp_path)["bandgap_pnp_array"])
    emitters = [device[3] for device in devices]
    assert emitters.count("E1") == 1
    assert emitters.count("EN") == params["pnp"]["n"]
    assert all(device[1:3] == ["VSS", "VSS"] for device in devices)
    # repeated instances, never mult=
    assert not any("mult" in " ".join(device) for device in devices)


def chain(devices, start, end):
    """Walk a series chain of two-terminal devices from start to end; return the devices used."""
    edges = {}
    for device in devices:
        edges.setdefault(device[1], []).append((device[2], device))
        edges.setdefault(device[2], []).append((device[1], device))
    path, node, previous = [], start, None
    while node != end:
        steps = [step for step in edges.get(node, []) if step[1] is not previous]
        assert len(steps) == 1 or node == start, f"branch at {node}"
        node, previous = steps[0]
        path.append(previous)
    return path


def test_res_array_connectivity(tmp_path):
    params = load(PARAMS)
    res = params["res"]
    devices = instances(build(tmp_path)["bandgap_res_array"])
    by_name = lambda prefix: [d for d in devices if re.match(rf"X{prefix}_\d+$", d[0])]
    r1, r2, r3, segments = by_name("R1"), by_name("R2"), by_name("R3"), by_name("RS")
    assert (len(r1), len(r2), len(r3), len(segments)) == (res["r1"], res["r2"], res["r3"], 31)
    assert len(chain(r1, "T", "X")) == res["r1"]
    assert len(chain(r2, "T", "TAP31")) == res["r2"]
    assert len(chain(r3, "TAP0", "EN")) == res["r3"]
    # segment k joins TAP(k-1) and TAPk
    for index, segment in enumerate(sorted(segments, key=lambda d: int(d[0].split("_")[1])), start=1):
        assert {segment[1], segment[2]} == {f"TAP{index - 1}", f"TAP{index}"}
    assert all(device[3] == "VSS" for device in devices)
