import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from kunrefsizer import block, cli, core, size, spice
from kunrefsizer.kit import Kit, KitError, load_kit
from kunrefsizer.params import ParamError


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130")


def estimate(kit):
    return size.first_estimate(kit, size.Request())


# first estimate

def test_first_estimate_sky130(sky130):
    sizing = estimate(sky130)
    values = core.Values.of(sky130, sizing)
    assert sizing.n == 24 and sizing.r3 == 10
    # 1 uA a branch puts the 2.85 um segment's step at about 0.31%, so 0.9 uA is taken
    assert values.r3_side() == pytest.approx(0.025864 * np.log(24) / 0.9e-6, rel=0.01)
    assert sizing.trim_w == 2.85 and sizing.trim_l == sky130.resistor["lmin_um"]
    assert max(size.steps(size.code_vrefs(sky130, sizing, 0.082, 0.6))) <= size.ESTIMATE_MARGIN * size.STEP_LIMIT


def test_first_estimate_takes_the_widest_range(sky130, monkeypatch):
    full = estimate(sky130)
    # at 1 uA alone only the 5.73 um segment keeps the step, with a narrower range
    monkeypatch.setattr(size, "CURRENT_SCALES", (1.0,))
    narrow = estimate(sky130)
    assert (full.trim_w, narrow.trim_w) == (2.85, 5.73)

    def span(sizing):
        return float(np.ptp(size.code_vrefs(sky130, sizing, 0.082, 0.6)))

    assert span(full) > span(narrow)


def test_unit_length_on_grid_and_enough(sky130):
    length = size.unit_length(sky130, 1.41, 8000.0)
    assert sky130.resistor_ohm(1.41, length) >= 8000.0
    assert sky130.resistor_ohm(1.41, length - 0.005) < 8000.0
    assert sky130.on_grid(length)


def test_counts_for_gain_round_trip(sky130):
    sizing = size.counts_for_gain(sky130, estimate(sky130), 7.6)
    values = core.Values.of(sky130, sizing)
    assert values.gain() == pytest.approx(7.6, abs=values.unit / values.r3_side() / 2 + 1e-9)
    assert abs(values.r1() - values.r2_side()) <= values.unit / 2


def test_no_trim_width_meets_the_step(sky130, monkeypatch):
    monkeypatch.setattr(size, "STEP_LIMIT", 0.0005)
    with pytest.raises(size.SizingError, match="no trim width"):
        estimate(sky130)


# checks, each just inside and just past its limit

def test_step_limit():
    size.check_step(0.003)
    with pytest.raises(size.SizingError, match="0.301% of VREF, over 0.3%"):
        size.check_step(0.00301)
    with pytest.raises(size.SizingError):
        size.check_step(float("nan"))


def test_fault_limit(sky130):
    sizing = estimate(sky130)
    size.check_fault(sizing, 60.0)
    with pytest.raises(size.SizingError, match="10 to 9\\) predicts 59.9 ppm/C"):
        size.check_fault(sizing, 59.9)


@pytest.mark.parametrize("trim_range, target, silicon", [((1.18, 1.29), 1.23, 1.22), ((1.29, 1.18), 1.23, 1.22)])
def test_trim_range_either_order(trim_range, target, silicon):
    low, high = sorted(trim_range)
    size.check_trim_range((low, high), target, silicon)
    with pytest.raises(size.SizingError, match="silicon trim target"):
        size.check_trim_range((low, high), target, low - 1e-4)
    with pytest.raises(size.SizingError, match="trim target 1.2901"):
        size.check_trim_range((low, high), high + 1e-4, silicon)


def test_target_window(sky130):
    size.check_target(sky130, size.Request(vref=1.2342), 1.2292, 1.2292)
    size.check_target(sky130, size.Request(vref=1.2242), 1.2292, 1.2292)
    for given, reason in ((1.2343, "5.1 mV from the reachable value 1.2292"),
                          (1.2241, "below the zero-TC voltage of the sky130 core, 1.2292 V; the reachable value "
                                   "is 1.2292 V"),
                          (1.2200, "below the zero-TC voltage")):
        with pytest.raises(size.SizingError, match=reason):
            size.check_target(sky130, size.Request(vref=given), 1.2292, 1.2292)


def test_divider_reaches_target():
    kit = load_kit("sg13g2")
    top, bottom, reached = size.plan_divider(kit, estimate(kit), 1.043, 1.2)
    assert reached == pytest.approx(1.2, abs=size.TARGET_WINDOW)
    assert 1.043 * (top + bottom) / bottom == pytest.approx(reached)
    # about 4 uA in the bottom of the divider
    unit = core.Values.of(kit, estimate(kit)).unit
    assert 1.043 / (bottom * unit) == pytest.approx(4e-6, rel=0.25)


@pytest.mark.parametrize("request_, message", [
    (size.Request(low_c=125, high_c=-40), "must rise"),
    (size.Request(low_c=30, high_c=125), "hold 27"),
    (size.Request(vdd_low=3.6, vdd_high=2.7), "supply range"),
    (size.Request(vref=3.0), "between 0.5 V and the lowest supply"),
])
def test_request_refused(request_, message):
    with pytest.raises(size.SizingError, match=message):
        request_.check()


# zero-current state and the least-TC search

class FakeRunner:
    def __init__(self, x):
        self.x = x

    def __call__(self, netlist, points):
        results = {}
        for point in points:
            count = 15 if point.name.endswith("down") else 21
            results[point.name] = {"v(vref)": np.full(count, 1.2), "v(x)": np.full(count, self.x),
                                   "v(en)": np.full(count, 0.6)}
        return results


@pytest.mark.parametrize("x, fails", [(0.449, True), (0.451, False)])
def test_zero_current_state_is_refused(sky130, x, fails):
    run = lambda: size.simulated(sky130, estimate(sky130), size.Request(), FakeRunner(x))  # noqa: E731
    if fails:
        with pytest.raises(spice.SpiceError, match="zero-current state"):
            run()
    else:
        assert run().vref_27 == pytest.approx(1.2)


def test_short_sweep_is_refused(sky130):
    class Short(FakeRunner):
        def __call__(self, netlist, points):
            results = super().__call__(netlist, points)
            results[points[1].name]["v(vref)"] = results[points[1].name]["v(vref)"][:-1]
            return results

    with pytest.raises(spice.SpiceError, match="points where"):
        size.simulated(sky130, estimate(sky130), size.Request(), Short(0.6))


@pytest.mark.parametrize("order", [1, -1])
def test_least_box_finds_the_balanced_curve(order):
    temps = np.linspace(-40, 125, 34)
    bow = -1e-7 * (temps - 42.5) ** 2

    def curve(extra):
        return 1.2 + bow + (extra - 300.0) * 2e-7 * (temps - 27)

    first_extra, second_extra = (0.0, 1000.0)[::order]
    best = size.least_box(temps, curve(first_extra), curve(second_extra), first_extra, second_extra, -2000, 2000)
    assert best == pytest.approx(300.0 + (42.5 - 42.5), abs=2.0)


# parameter document

def test_parameter_document_refuses_short_segment(sky130):
    result = type("Result", (), {})()
    result.refined = core.replace(estimate(sky130), trim_w=1.41, trim_l=0.07)
    result.target_v = result.silicon_target_v = 1.2
    committed = json.loads((Path(__file__).resolve().parents[1] / "cells" / "sky130" / "bandgap.params.json").read_text())
    result.block = type("Block", (), {"params": {key: committed[key] for key in ("bias", "opamp", "startup", "trim")}})()
    with pytest.raises(ParamError, match="below the kit's smallest body"):
        cli.parameter_document(sky130, result)


# command line, without ngspice

def test_cli_unknown_kit(tmp_path, capsys):
    assert cli.main(["size", "--kit", "nokit", "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "kit 'nokit' is not known; expected one of: sg13g2, sky130" in error
    assert not (tmp_path / "out").exists()


def test_cli_without_pdk_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert cli.main(["size", "--kit", "sky130", "--out", str(tmp_path / "out")]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("option, value, message", [
    ("--temp", "125:-40", "--temp 125:-40 is inverted or empty; LOW must be below HIGH, such as -40:125"),
    ("--temp", "-40..125", "--temp '-40..125' is not a range LOW:HIGH in C"),
    ("--vdd", "3.6:2.7", "--vdd 3.6:2.7 is inverted"),
    ("--vdd", "3.3:3.3", "--vdd 3.3:3.3 is inverted or empty"),
])
def test_cli_bad_range(tmp_path, capsys, option, value, message):
    assert cli.main(["size", "--kit", "sky130", option, value, "--out", str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_cli_failed_ngspice_names_the_point(tmp_path, capsys, monkeypatch):
    template = "X{name} 0 0 {node} sky130_fd_pr__pnp_nosuch"

    def broken(self, prefix, node, count):
        return [template.format(name=f"{prefix}_{index}", node=node) for index in range(count)]

    monkeypatch.setattr(Kit, "diode_lines", broken)
    out = tmp_path / "out"
    assert cli.main(["size", "--kit", "sky130", "--workers", "1", "--quiet", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "loading the deck failed" in error and "sky130_fd_pr__pnp_nosuch" in error
    assert not out.exists()
    assert (tmp_path / "out.ngspice-logs").is_dir()
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".")] == []


def test_kit_lines_refuse_bad_corner(sky130):
    with pytest.raises(KitError, match="no process corner 'xx'"):
        sky130.model_lines("xx")
    with pytest.raises(KitError, match="no resistor corner"):
        sky130.model_lines("tt", res="odd")
    with pytest.raises(KitError, match="at least one is needed"):
        sky130.diode_lines("Q", "x", 0)


# array size and the least-TC pick

@pytest.mark.parametrize("slope, max_gain, n", [(-2.1e-3, 8.0, 24), (-1.6e-3, 8.0, 24), (-1.6e-3, 9.0, 8),
                                                (-2.1e-3, 7.0, 48)])
def test_choose_n(slope, max_gain, n):
    chosen, gain = size.choose_n(slope, max_gain)
    assert chosen == n and gain <= max_gain


def test_choose_n_limit_just_past():
    # n = 24 with -2.1 mV/K needs a gain of 7.669
    assert size.choose_n(-2.1e-3, 7.67)[0] == 24
    assert size.choose_n(-2.1e-3, 7.66)[0] == 48
    with pytest.raises(size.SizingError, match="no array up to n = 80"):
        size.choose_n(-2.1e-3, 3.0)


class Flat:
    def __init__(self, tc):
        self.tc_ppm = tc


@pytest.mark.parametrize("tcs, pick", [([12.0, 9.0], 1), ([9.0, 12.0], 0), ([12.0, 9.0, 9.5], 1)])
def test_least_tc_either_order(tcs, pick):
    candidates = [f"sizing{index}" for index in range(len(tcs))]
    chosen, curve = size.least_tc(candidates, [Flat(tc) for tc in tcs])
    assert chosen == candidates[pick] and curve.tc_ppm == min(tcs)


def test_least_tc_refuses_mismatched_lists():
    with pytest.raises(ValueError):
        size.least_tc(["a"], [])


# the collector-ratio option

def closed(worst, reached):
    compensation = block.Compensation(worst_deg=worst, count=4, cc=3.5e-12, rz_units=21, rz=178e3, margins={})
    closure = block.Closure(compensation, switch={"w": 1.45, "l": 0.5, "nf": 1}, step=0, reached=reached)
    return SimpleNamespace(closure=closure)


def attempts(outcomes):
    """An attempt function that plays back one outcome a ratio, and the ratios that it was asked for."""
    asked = []

    def attempt(ratio):
        asked.append(ratio)
        outcome = outcomes[ratio]
        if isinstance(outcome, Exception):
            raise outcome
        return f"core {ratio}", outcome

    return attempt, asked


def test_plain_core_at_the_target_tries_no_collector_ratio():
    attempt, asked = attempts({1: closed(62.0, True), 2: closed(70.0, True)})
    (chosen, _), options = size.pick_option([1, 2, 4], attempt)
    assert (chosen, asked) == ("core 1", [1])
    assert options == [{"collector_ratio": 1, "worst_deg": 62.0, "reached": True, "closed": True,
                        "outcome": "reaches 62.0 deg"}]


def test_collector_ratio_taken_where_the_plain_loop_does_not_close():
    attempt, asked = attempts({1: block.LoopError("phase margin: the best predicted is 40.0 deg", 40.0),
                               2: closed(61.0, True), 4: closed(75.0, True)})
    (chosen, _), options = size.pick_option([1, 2, 4], attempt)
    assert (chosen, asked) == ("core 2", [1, 2])
    assert options[0]["closed"] is False and options[0]["worst_deg"] == 40.0


@pytest.mark.parametrize("plain, second, pick", [(50.0, 55.0, "core 2"), (55.0, 50.0, "core 1")])
def test_best_margin_kept_where_no_ratio_reaches_the_target_in_either_order(plain, second, pick):
    attempt, asked = attempts({1: closed(plain, False), 2: closed(second, False),
                               4: size.SizingError("the trim step reaches 0.31% of VREF, over 0.3%")})
    (chosen, _), options = size.pick_option([1, 2, 4], attempt)
    assert (chosen, asked) == (pick, [1, 2, 4])
    assert options[2]["outcome"].startswith("the trim step")


def test_no_ratio_that_closes_names_the_phase_margin_and_each_option():
    attempt, _ = attempts({1: block.LoopError("phase margin: the best predicted is 40.0 deg", 40.0),
                           2: block.BlockError("the supply budget 8 uA leaves 1 bias units for the input pair's tail")})
    with pytest.raises(size.SizingError, match=r"^phase margin: no collector ratio closes the loop; plain core: "
                                               r"phase margin: the best .*; collector ratio 2: the supply budget"):
        size.pick_option([1, 2], attempt)


def test_plain_loop_alone_keeps_its_own_message():
    attempt, _ = attempts({1: block.LoopError("phase margin: the best predicted is 40.0 deg", 40.0)})
    with pytest.raises(size.SizingError, match=r"^phase margin: the best predicted is 40.0 deg$"):
        size.pick_option([1], attempt)


def test_other_block_error_of_the_plain_core_ends_the_sizing():
    attempt, asked = attempts({1: block.BlockError("saturation margin: MTAIL keeps 90 mV"), 2: closed(70.0, True)})
    with pytest.raises(size.SizingError, match="saturation margin"):
        size.pick_option([1, 2], attempt)
    assert asked == [1]


@pytest.mark.parametrize("ratios, message", [
    ([1], "whole number of 2 or more"), ([2, 2.5], "2.5"), ([True], "True"), (["two"], "'two'"), (3, "must be a list"),
])
def test_garbled_collector_ratios_are_refused(sky130, monkeypatch, ratios, message):
    monkeypatch.setitem(sky130.data["block"], "collector_ratios", ratios)
    with pytest.raises(KitError, match=message):
        size.collector_ratios(sky130)


def test_collector_ratios_of_the_kits(sky130):
    assert size.collector_ratios(sky130) == [1, 2, 4]


def test_counts_for_a_collector_ratio(sky130):
    plain = estimate(sky130)
    ratio = size.first_estimate(sky130, size.Request(), collector=2)
    values = core.Values.of(sky130, ratio)
    # dVBE grows from VT ln 24 to VT ln 48 at the kit's I2 (or one of its scaled values)
    currents = [scale * sky130.data["sizing"]["branch_current_ua"] * 1e-6 for scale in size.CURRENT_SCALES]
    assert min(abs(values.r3_side() * current / (0.025864 * np.log(48)) - 1) for current in currents) < 0.01
    assert values.gain() < core.Values.of(sky130, plain).gain()
    assert values.collector_ratio() == pytest.approx(2.0, abs=values.unit / values.r1())
    assert values.r1(extra=1000.0) - values.r1() == pytest.approx(500.0)
    moved = size.with_r2(sky130, ratio, ratio.r2 + 2)
    assert moved.r1 - ratio.r1 == 1


def test_core_deck_splits_the_extra_by_the_collector_ratio(sky130):
    plain = estimate(sky130)
    assert "HEXTRA1 r1sense x VEXTRA1 {extra}\n" in core.core_netlist(sky130, plain)
    ratio = size.first_estimate(sky130, size.Request(), collector=4)
    assert "HEXTRA1 r1sense x VEXTRA1 {extra/4}\n" in core.core_netlist(sky130, ratio)


def test_report_lists_the_options_only_where_more_than_the_plain_core_was_tried():
    plain = {"collector_ratio": 1, "outcome": "keeps only 55.0 deg at the worst corner"}
    assert cli.option_lines([plain]) == []
    lines = cli.option_lines([plain, {"collector_ratio": 2, "outcome": "reaches 61.0 deg"}])
    assert lines == ["  tried plain core          keeps only 55.0 deg at the worst corner",
                     "  tried collector ratio 2   reaches 61.0 deg"]
