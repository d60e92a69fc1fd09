"""The loop remedies of the sizer on the SKY130 tables, and the collector-ratio core against its simulation."""

import copy
import json
import math
from pathlib import Path

import pytest

from kunrefsizer import block, core, mos, size, spice
from kunrefsizer.characterise import characterise
from kunrefsizer.kit import Kit, load_kit

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sky130" / "size" / "sizing.json"
PARAMS = ROOT / "cells" / "sky130" / "bandgap.params.json"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def runner(kit):
    with size.Runner(workers=2, init_lines=kit.spiceinit_lines()) as pool:
        yield pool


@pytest.fixture(scope="module")
def refined(kit, runner):
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; make builds it")
    report = json.loads(SIZING.read_text())
    sizing = core.CoreSizing(**report["refined"])
    request = size.Request()
    char = characterise(kit, sizing, request.low_c, request.high_c, runner)
    return sizing, char, report["target_v"]


def changed(kit, **values):
    data = copy.deepcopy(kit.data)
    data["block"].update(values)
    return Kit(name=kit.name, data=data)


def quiet(text):
    pass


def test_kit_as_it_is_closes_with_the_miller_capacitor_alone(kit, runner, refined):
    sizing, char, target = refined
    sized = block.size_block(kit, sizing, char, target, runner, progress=quiet)
    committed = json.loads(PARAMS.read_text())
    assert (sized.closure.step, sized.closure.reached) == (0, True)
    assert sized.params["opamp"]["cc"] == committed["opamp"]["cc"]
    assert sized.params["trim"]["switch"] == committed["trim"]["switch"]
    assert sized.remedy.startswith("crossover lowered by the Miller capacitor: 4 unit(s)")


def test_wider_switches_close_a_loop_that_four_miller_units_leave_short(kit, runner, refined):
    # With at most four Miller units the committed core keeps 78.4 deg at slow_cold; 79 deg
    # needs the tap impedance lowered.
    sizing, char, target = refined
    sized = block.size_block(changed(kit, pm_target_deg=79.0, cap_count_max=4), sizing, char, target, runner,
                             progress=quiet)
    first = json.loads(PARAMS.read_text())["trim"]["switch"]["w"]
    closure = sized.closure
    assert closure.reached and closure.step >= 1 and closure.worst_deg >= 79.0
    factor = kit.data["block"]["switch_widening"][closure.step - 1]
    assert sized.params["trim"]["switch"]["w"] == pytest.approx(math.ceil(first * factor / 0.05 - 1e-9) * 0.05,
                                                                abs=0.051)
    assert "tap impedance lowered: trim switches widened from 1.45 to" in sized.remedy
    assert sized.figures["phase_margin_target_reached"] is True


def test_loop_that_cannot_reach_the_least_margin_names_the_figure(kit, runner, refined):
    sizing, char, target = refined
    with pytest.raises(block.LoopError, match=r"^phase margin: the best predicted is \d+\.\d deg"):
        block.size_block(changed(kit, pm_target_deg=95.0, pm_min_deg=90.0, cap_count_max=4), sizing, char, target,
                         runner, progress=quiet)


def test_collector_ratio_core_against_its_ideal_amplifier_simulation(kit, runner):
    result = size.size_core(kit, size.Request(), runner, progress=quiet, collector=2)
    values = core.Values.of(kit, result.refined)
    assert result.refined.collector == 2
    assert values.collector_ratio() == pytest.approx(2.0, rel=0.05)
    # the characterisation runs on the first estimate, whose Q1 takes twice I2 as well
    assert result.char.ratio == pytest.approx(2.0, rel=0.05)
    assert result.char.ln_ratio == pytest.approx(math.log(24 * result.char.ratio), rel=1e-9)
    for row in result.table:
        assert abs(row["predicted_vref_v"] - row["simulated_vref_v"]) <= 2e-3, row
        assert abs(row["predicted_tc_ppm"] - row["simulated_tc_ppm"]) <= 5.0, row
    assert result.trim_range_v[0] <= result.target_v <= result.trim_range_v[1]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="kunrefsizer:miss:tree_resistance_from_gm in signoff/pending")
def test_tree_resistance_of_the_pole_model_against_five_switches_in_ngspice(kit, refined):
    """The pole model takes a switch's conductance as its gm in saturation, which is not its channel
    conductance at VDS = 0."""
    sizing, char, _ = refined
    params = json.loads(PARAMS.read_text())
    switch = params["trim"]["switch"]
    spec = kit.data["mos"]["corners"]["tt"]
    x = float(char.model.vbe([spec["temp_c"]])[0] + char.model.dvbe([spec["temp_c"]])[0])
    tables = mos.characterise(kit)
    point = tables.at_vgs("nmos", "tt", switch["l"], spec["vdd"] - x)
    predicted = 5 / (point.gm_id * point.id_w * switch["w"])

    nodes = ["y"] + [f"n{index}" for index in range(1, 5)] + ["tap"]
    lines = ["* five trim switches in series", *mos.model_lines(kit, spec["process"], spec["res"]),
             f".temp {spec['temp_c']:g}", f"Vg g 0 {spec['vdd']:g}", f"Vtap tap 0 {x:.4f}", "Itest 0 y 10n"]
    lines += [mos.instance_line(kit, "nmos", f"s{index}", nodes[index], "g", nodes[index + 1], "0", switch["w"],
                                switch["l"]) for index in range(5)]
    values = spice.run_points("\n".join(lines + [".end"]) + "\n", [spice.Point("tree", ("op",), ("v(y)",))],
                              workers=1, init_lines=mos.init_lines(kit))
    measured = (float(values["tree"]["v(y)"][0]) - x) / 10e-9
    assert predicted == pytest.approx(measured, rel=0.3), (predicted, measured)
