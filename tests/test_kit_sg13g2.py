import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

KIT_FILE = Path(__file__).resolve().parents[1] / "kunrefsizer" / "kits" / "sg13g2.toml"
SIZES = [(0.5, 0.5), (0.5, 4.0), (0.75, 0.5), (1.0, 10.0), (2.0, 0.5), (2.0, 50.0)]
TEMPERATURES = [-40, 27, 125]


def load():
    with open(KIT_FILE, "rb") as handle:
        return tomllib.load(handle)


def rppd_ohm(resistor, width, length, temperature=27.0):
    """Resistance of one rppd body with its two heads, from the kit file's fields."""
    weff = width - resistor["dw_um"]
    head = resistor["head_ohm_um"] / (weff + resistor["head_w_um"])
    body = resistor["sheet_ohm"] * (length - resistor["dl_um"]) / weff
    if not resistor["flat_in_ngspice"]:
        rise = temperature - 27.0
        body *= 1.0 + resistor["tc1_card"] * rise + resistor["tc2_card"] * rise**2
        head *= 1.0 + resistor["head_tc1_card"] * rise
    return 2.0 * head + body


def models_folder(kit):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder = Path(root, kit["pdk"], kit["models"]["folder"])
    assert folder.is_dir(), f"{folder} not found"
    return folder


def library_line(kit, group, corner):
    entry = kit["models"][group]
    return f".lib {models_folder(kit) / entry['library']} {entry['sections'][corner]}"


def run_ngspice(kit, folder, lines):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # ngspice reads .spiceinit from its working folder
    (folder / ".spiceinit").write_text("\n".join(kit["spiceinit"]) + "\n")
    deck = folder / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def values(stdout, name):
    return [float(value) for value in re.findall(rf"^{name}\d* = ([-+0-9.e]+)\s*$", stdout, re.M)]


def test_kit_file_keys():
    kit = load()
    assert kit["name"] == "sg13g2"
    assert kit["pdk"] == "ihp-sg13g2"
    assert kit["corners"] == ["tt", "ss", "ff", "sf", "fs"]
    assert all(line.startswith("osdi ") for line in kit["spiceinit"])

    models = kit["models"]
    assert set(models["mos"]["sections"]) == set(kit["corners"])
    assert set(models["res"]["sections"]) == set(models["res_corners"])
    assert set(models["hbt"]["sections"]) == set(models["hbt_corners"])
    assert models["mismatch_suffix"] == "_mismatch"

    for key in ("nmos", "pmos", "pins", "instance", "nmos_lmin_um", "pmos_lmin_um", "wmin_um", "supply_v"):
        assert key in kit["mos"], key
    for key in ("device", "pins", "emitter_um", "pitch", "diode"):
        assert key in kit["bipolar"], key
    for key in ("device", "pins", "instance", "sheet_ohm", "head_ohm_um", "head_w_um", "dl_um", "dw_um",
                "wmin_um", "lmin_um", "grid_um", "tc1_card", "tc2_card", "head_tc1_card", "flat_in_ngspice"):
        assert key in kit["resistor"], key


def test_smallest_body_by_hand():
    resistor = load()["resistor"]
    # 260 ohm/sq over 0.5 / 0.512 squares, and 35 ohm um over the drawn 0.5 um at each end
    assert rppd_ohm(resistor, 0.5, 0.5) == pytest.approx(253.906 + 140.0, abs=0.01)
    assert resistor["lmin_um"] == resistor["wmin_um"] == 0.5


def test_rppd_against_ngspice(tmp_path):
    kit = load()
    resistor = kit["resistor"]
    lines = ["* rppd equation check", library_line(kit, "res", "typ")]
    for index, (width, length) in enumerate(SIZES):
        lines.append(resistor["instance"].format(name=f"r{index}", a=f"n{index}", b="0", w=width, l=length))
        lines.append(f"v{index} n{index} 0 0.01")
    lines += [".control", "set num_threads=1", f"foreach t {' '.join(str(t) for t in TEMPERATURES)}",
              "option temp=$t", "op"]
    for index in range(len(SIZES)):
        lines += [f"let ohm{index} = 0.01/(-i(v{index}))", f"print ohm{index}"]
    lines += ["end", ".endc", ".end"]
    simulated = values(run_ngspice(kit, tmp_path, lines), "ohm")
    assert len(simulated) == len(SIZES) * len(TEMPERATURES)

    for step, temperature in enumerate(TEMPERATURES):
        for index, (width, length) in enumerate(SIZES):
            ohm = simulated[step * len(SIZES) + index]
            assert rppd_ohm(resistor, width, length, temperature) == pytest.approx(ohm, rel=0.01), \
                (width, length, temperature)

    # the smallest body falls with temperature because its heads outweigh the body's rise
    smallest = simulated[0::len(SIZES)]
    assert smallest[0] > smallest[1] > smallest[2]


def test_npn_diode_in_ngspice(tmp_path):
    kit = load()
    lines = ["* npn13G2 diode check", library_line(kit, "hbt", "typ"),
             kit["bipolar"]["diode"].format(name="q1", node="d1"),
             kit["bipolar"]["diode"].format(name="q24", node="d24"),
             "i1 0 d1 1u", "i24 0 d24 41.6667n",
             ".control", "set num_threads=1", "op", "print v(d1) v(d24)", ".endc", ".end"]
    stdout = run_ngspice(kit, tmp_path, lines)
    vbe_unit = float(re.search(r"^v\(d1\) = ([-+0-9.e]+)", stdout, re.M)[1])
    vbe_small = float(re.search(r"^v\(d24\) = ([-+0-9.e]+)", stdout, re.M)[1])

    # 665.3 mV and 581.2 mV at 27 C, about 1.02 kT/q ln 24 apart
    assert vbe_unit == pytest.approx(0.6653, abs=0.002)
    assert vbe_unit - vbe_small == pytest.approx(0.0841, abs=0.001)
