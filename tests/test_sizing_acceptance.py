import json

import numpy as np
import pytest

from kunrefsizer import cli, size
from kunrefsizer.characterise import REFERENCE_C
from kunrefsizer.kit import load_kit


def sized(name, tmp_path_factory):
    kit = load_kit(name)
    folder = tmp_path_factory.mktemp(f"size_{name}")
    with size.Runner(workers=2, folder=folder, init_lines=kit.spiceinit_lines()) as runner:
        result = size.size(kit, size.Request(), runner, progress=lambda text: None)
        core_curve = size.simulated(kit, result.refined, size.Request(), runner)
    return kit, result, core_curve


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    return sized("sky130", tmp_path_factory)


@pytest.fixture(scope="module")
def sg13g2(tmp_path_factory):
    return sized("sg13g2", tmp_path_factory)


@pytest.fixture(params=["sky130", "sg13g2"])
def either(request):
    return request.getfixturevalue(request.param)


def test_prediction_agrees_with_the_core(either):
    _, result, _ = either
    assert {row["sizing"] for row in result.table} >= {"unrefined", "refined"}
    for row in result.table:
        assert abs(row["predicted_vref_v"] - row["simulated_vref_v"]) <= 2e-3, row
        assert abs(row["predicted_tc_ppm"] - row["simulated_tc_ppm"]) <= 5.0, row


def test_characterised_slope_matches_the_core(either):
    _, result, curve = either
    near = np.abs(curve.temps_c - REFERENCE_C) <= 20
    fit = np.polyfit(curve.temps_c[near] - REFERENCE_C, curve.vbe_n[near], 2)
    assert abs(fit[1] - result.char.slope(REFERENCE_C)) <= 0.02e-3


def test_fault_of_one_r3_unit(either):
    _, result, _ = either
    assert result.fault_predicted_tc >= size.FAULT_TC_MIN
    assert abs(result.fault_predicted_tc - result.fault_simulated_tc) <= 10.0


def test_sg13g2_core_and_vref(sg13g2):
    _, result, curve = sg13g2
    assert 1.03 <= result.core_zero_tc_v <= 1.06
    assert result.refined.has_divider
    assert curve.vref.min() >= 1.15
    assert curve.tc_ppm <= 40.0


def test_sky130_targets(sky130):
    _, result, curve = sky130
    assert not result.refined.has_divider
    assert curve.tc_ppm <= 40.0
    assert result.silicon_target_v < result.target_v
    assert result.trim_range_v[0] <= result.silicon_target_v < result.target_v <= result.trim_range_v[1]


def test_target_below_reach_exits_naming_the_reachable_value(sky130, tmp_path, capsys):
    _, result, _ = sky130
    out = tmp_path / "low"
    assert cli.main(["size", "--kit", "sky130", "--vref", "1.20", "--quiet", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert f"the reachable value is {result.target_v:.4f} V" in error
    assert not out.exists()


def test_target_near_reach_passes(sky130, tmp_path):
    _, result, _ = sky130
    out = tmp_path / "near"
    given = round(result.target_v + 0.004, 4)
    assert cli.main(["size", "--kit", "sky130", "--vref", f"{given}", "--quiet", "--out", str(out)]) == 0
    params = json.loads((out / cli.PARAMS_NAME).read_text())
    assert params["vref"]["target"] == pytest.approx(result.target_v, abs=1e-4)
    assert (out / "sizing.txt").is_file() and (out / "sizing.json").is_file()
    assert not (tmp_path / "near.ngspice-logs").exists()


def test_card_part_trimmed_to_the_simulation_target_drifts(sky130, tmp_path):
    """Second review, case 1: silicon that follows the card, trimmed at 27 C to the simulated target."""
    kit, result, _ = sky130
    request = size.Request()
    with size.Runner(workers=2, folder=tmp_path, init_lines=kit.spiceinit_lines()) as runner:
        first = size.simulated(kit, result.refined, request, runner, extra=0.0, resistors="card", label="a")
        second = size.simulated(kit, result.refined, request, runner, extra=2000.0, resistors="card", label="b")
        extra = 2000.0 * (result.target_v - first.vref_27) / (second.vref_27 - first.vref_27)
        trimmed = size.simulated(kit, result.refined, request, runner, extra=extra, resistors="card", label="c")
        at_silicon = size.simulated(kit, result.unrefined, request, runner, extra=result.card_extra_ohm,
                                    resistors="card", label="d")
    assert trimmed.vref_27 == pytest.approx(result.target_v, abs=1e-4)
    assert trimmed.tc_ppm > 40.0
    assert at_silicon.tc_ppm < 20.0
