import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from kunrefsizer.kit import KitError, load_kit
from kunrefsizer.params import ParamError, load, main, odd_square_side, validate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS = ROOT / "cells" / "sky130" / "bandgap.params.json"


@pytest.fixture
def base():
    return json.loads(PARAMS.read_text())


def write(tmp_path, data, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# bipolar array shape

@pytest.mark.parametrize("n, side", [(8, 3), (24, 5), (48, 7)])
def test_odd_square_accepted(base, n, side):
    base["pnp"]["n"] = n
    assert validate(base)["derived"]["side"] == side


@pytest.mark.parametrize("n", [23, 25, 15, 35, 0, -1, 3])
def test_n_plus_one_not_odd_square_refused(base, n):
    base["pnp"]["n"] = n
    with pytest.raises(ParamError, match="odd square"):
        validate(base)


def test_odd_square_side_edges():
    assert odd_square_side(24) == 5
    assert odd_square_side(15) is None
    assert odd_square_side(-9) is None


# unit counts

@pytest.mark.parametrize("key", ["r1", "r2", "r3", "dummies"])
@pytest.mark.parametrize("count", [0, -3])
def test_zero_or_negative_count_refused(base, key, count):
    base["res"][key] = count
    with pytest.raises(ParamError, match=f"res.{key} = {count} units"):
        validate(base)


@pytest.mark.parametrize("segments", [0, -31, 30, 32])
def test_trim_segments_must_be_binary(base, segments):
    base["res"]["trim"]["segments"] = segments
    with pytest.raises(ParamError, match="2\\^bits - 1"):
        validate(base)


def test_one_unit_is_enough(base):
    base["res"]["r3"] = 1
    base["res"]["dummies"] = 1
    assert validate(base)["res"]["r3"] == 1


# smallest resistor body

def test_segment_just_below_smallest_body_refused(base):
    base["res"]["trim"] = {"w": 1.41, "l": 0.505, "segments": 31}
    with pytest.raises(ParamError, match=r"795 ohm, below the kit's smallest body at that width \(802 ohm at L = 0.51"):
        validate(base)


@pytest.mark.parametrize("length", [0.51, 0.515])
def test_segment_at_or_just_above_smallest_body_passes(base, length):
    base["res"]["trim"] = {"w": 1.41, "l": length, "segments": 31}
    assert validate(base)["derived"]["segment_ohm"] >= 802.0


def test_143_ohm_segment_at_1p41_refused(base):
    kit = load_kit("sky130")
    # the length that gives 143 ohm: below the smallest body
    length = round((143 - 2 * 68.09) * 1.354 / 2000 + 0.0592, 3)
    length = round(length / 0.005) * 0.005
    base["res"]["trim"] = {"w": 1.41, "l": length, "segments": 31}
    assert kit.resistor_ohm(1.41, length) < 200
    with pytest.raises(ParamError, match="below the kit's smallest body"):
        validate(base)


def test_unit_below_smallest_body_refused(base):
    base["res"]["unit"]["l"] = 0.4
    with pytest.raises(ParamError, match="res.unit of W = 1.41 um, L = 0.4 um"):
        validate(base)


def test_width_not_drawn_by_kit_refused(base):
    base["res"]["trim"]["w"] = 2.0
    with pytest.raises(ParamError, match="only at 0.35, 0.69, 1.41, 2.85, 5.73 um"):
        validate(base)


def test_length_off_grid_refused(base):
    base["res"]["unit"]["l"] = 5.3812
    with pytest.raises(ParamError, match="off the 0.005 um grid"):
        validate(base)


# kit and file errors

def test_nokit_refused():
    with pytest.raises(ParamError, match="kit 'nokit' is not known; expected one of: sg13g2, sky130"):
        load(CASES / "params_nokit.json")
    with pytest.raises(KitError):
        load_kit("nokit")


def test_missing_file_refused(tmp_path):
    with pytest.raises(ParamError, match="not found"):
        load(tmp_path / "absent.json")


def test_garbled_file_refused():
    with pytest.raises(ParamError, match="not valid JSON at line"):
        load(CASES / "params_garbled.json")


def test_missing_key_refused(base):
    del base["res"]["trim"]["l"]
    with pytest.raises(ParamError, match="missing res.trim.l"):
        validate(base)


def test_unknown_key_refused(base):
    base["res"]["r4"] = 3
    with pytest.raises(ParamError, match="unknown key res.r4"):
        validate(base)


@pytest.mark.parametrize("path, value", [(("pnp", "n"), "24"), (("pnp", "n"), 24.0), (("res", "unit", "w"), "1.41"),
                                         (("res", "r1"), True), (("res", "unit", "l"), float("nan"))])
def test_wrong_type_refused(base, path, value):
    node = base
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    with pytest.raises(ParamError, match="must be"):
        validate(base)


# command line: clear message, non-zero exit, nothing half-written

def test_tcl_written_for_good_file(tmp_path):
    out = tmp_path / "params.tcl"
    assert main(["tcl", str(PARAMS), str(out)]) == 0
    text = out.read_text()
    assert "pnp.side 5" in text
    assert "res.trim.device sky130_fd_pr__res_xhigh_po_2p85" in text


def test_tcl_not_written_for_bad_file(tmp_path, base, capsys):
    bad = copy.deepcopy(base)
    bad["pnp"]["n"] = 23
    out = tmp_path / "params.tcl"
    assert main(["tcl", str(write(tmp_path, bad)), str(out)]) == 1
    assert "odd square" in capsys.readouterr().err
    assert not out.exists()
    assert list(tmp_path.iterdir()) == [tmp_path / "params.json"]


def test_usage_error():
    assert main(["tcl", str(PARAMS)]) == 2
    assert main([]) == 2


def test_schematic_writer_refuses_bad_file(tmp_path):
    outdir = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "kunrefsizer.schematic", CASES / "params_nokit.json", outdir],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "kit 'nokit' is not known" in result.stderr
    assert not outdir.exists()


# output divider and targets

@pytest.mark.parametrize("top, bottom", [(0, 5), (5, 0), (-1, -1)])
def test_divider_half_given_refused(base, top, bottom):
    base["res"]["divider"] = {"top": top, "bottom": bottom}
    with pytest.raises(ParamError, match="res.divider"):
        validate(base)


def test_divider_refused_by_the_sky130_array(base, tmp_path):
    base["res"]["divider"] = {"top": 6, "bottom": 40}
    path = write(tmp_path, base)
    assert main(["check", str(path)]) == 0
    assert main(["tcl", str(path), str(tmp_path / "params.tcl")]) == 1
    assert not (tmp_path / "params.tcl").exists()


@pytest.mark.parametrize("value, fails", [(0.5, True), (0.501, False), (1.999, False), (2.0, True)])
def test_target_range(base, value, fails):
    base["vref"]["target"] = value
    if fails:
        with pytest.raises(ParamError, match="vref.target"):
            validate(base)
    else:
        validate(base)
