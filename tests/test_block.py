import json
import math
from pathlib import Path

import numpy as np
import pytest

from kunrefsizer import block
from kunrefsizer import params as params_module
from kunrefsizer.block import BlockError, Core, Stage
from kunrefsizer.kit import load_kit
from kunrefsizer.params import ParamError, main, validate

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "cells" / "sky130" / "bandgap.params.json"


@pytest.fixture
def base():
    return json.loads(PARAMS.read_text())


# the core seen from the op-amp

def simple_core():
    # VT = 25.85 mV at 27 C; 1 uA in each branch gives 25.85 kohm in each emitter
    return Core(i2=1e-6, ratio=1.0, r1=600e3, r2_side=500e3, r3_side=100e3, temp_c=26.85)


def test_core_feedback_against_hand_figures():
    core = simple_core()
    re = 1.380649e-23 / 1.602176634e-19 * 300.0 / 1e-6
    assert core.re1 == pytest.approx(re, rel=1e-4)
    assert core.beta_x == pytest.approx(re / (600e3 + re), rel=1e-4)
    assert core.beta_y == pytest.approx((100e3 + re) / (600e3 + re), rel=1e-4)
    assert core.beta == pytest.approx(core.beta_y - core.beta_x)
    assert core.r_load == pytest.approx(1 / (1 / (600e3 + re) + 1 / (600e3 + re)), rel=1e-4)


def stage(**changes):
    values = dict(corner="tt", core=simple_core(), ib=0.5e-6, gm1=30e-6, r1=30e6, c1=0.5e-12, gm2=25e-6, r2=300e3,
                  c2=2e-12, gm_mirror=25e-6, c_mirror=8e-12, c_pair=3e-12, r_tree=20e3, cc=3.5e-12, rz=180e3)
    values.update(changes)
    return Stage(**values)


def test_amplifier_dc_gain_is_gm1_r1_gm2_r2():
    amplifier = stage()
    assert abs(amplifier.amplifier([1e-3])[0]) == pytest.approx(30e-6 * 30e6 * 25e-6 * 300e3, rel=1e-4)
    assert np.real(amplifier.amplifier([1e-3])[0]) > 0


def test_feedback_at_dc_and_far_above_the_poles():
    amplifier = stage()
    assert np.real(amplifier.feedback([1e-3])[0]) == pytest.approx(amplifier.core.beta, rel=1e-6)
    assert abs(amplifier.feedback([1e12])[0]) < 1e-3


def test_crossing_of_one_pole_against_hand_figures():
    frequencies = np.logspace(0, 9, 9001)
    gain, pole = 1000.0, 1e3
    response = gain / (1 + 1j * frequencies / pole)
    frequency, phase = block.crossing(frequencies, response)
    assert frequency == pytest.approx(pole * math.sqrt(gain ** 2 - 1), rel=2e-3)
    assert phase == pytest.approx(-math.degrees(math.atan(frequency / pole)), abs=0.05)


def test_crossing_needs_gain_above_one_at_the_start():
    frequencies = np.logspace(0, 6, 61)
    assert block.crossing(frequencies, 0.5 / (1 + 1j * frequencies)) is None
    assert block.crossing(frequencies, np.full(61, 2.0 + 0j)) is None


def test_positive_feedback_has_no_margin():
    flipped = stage(gm1=-30e-6)
    frequency, margin = block.phase_margin(flipped)
    assert margin == -180.0


def test_more_miller_capacitance_lowers_the_crossover():
    small = block.phase_margin(stage(cc=2e-12))[0]
    large = block.phase_margin(stage(cc=6e-12))[0]
    assert large < small


# choices

def test_rb_nearest_the_target_inside_the_range():
    currents = {13: 0.53e-6, 14: 0.488e-6, 15: 0.452e-6, 16: 0.421e-6}
    assert block.pick_rb(currents, 0.471e-6) == 14
    assert block.pick_rb(currents, 0.46e-6) == 15


def test_rb_at_the_end_of_the_range_is_refused():
    currents = {13: 0.53e-6, 14: 0.488e-6, 15: 0.452e-6}
    with pytest.raises(BlockError, match="outside the simulated RB range"):
        block.pick_rb(currents, 0.6e-6)
    with pytest.raises(BlockError, match="outside the simulated RB range"):
        block.pick_rb(currents, 0.3e-6)


@pytest.mark.parametrize("bad", [0.0, -1e-9, math.nan])
def test_rb_from_a_bias_that_did_not_start_is_refused(bad):
    with pytest.raises(BlockError, match="did not start"):
        block.pick_rb({13: 0.53e-6, 14: bad, 15: 0.45e-6}, 0.47e-6)


def test_bias_between_rb_counts_follows_the_simulated_law():
    # a bias in moderate inversion, falling as RB^-1.2 rather than 1/RB
    currents = {count: 0.732e-6 * (count / 15) ** -1.2 for count in range(11, 17)}
    assert block.bias_at(currents, 15) == pytest.approx(0.732e-6, rel=1e-12)
    assert block.bias_at(currents, 15 / 1.25) == pytest.approx(0.732e-6 * 1.25 ** 1.2, rel=1e-9)
    assert block.bias_at(currents, 15 / 1.25) > 0.732e-6 * 1.25
    assert block.bias_at(currents, 9) == pytest.approx(0.732e-6 * (9 / 15) ** -1.2, rel=1e-9)
    assert block.bias_at(currents, 18) == pytest.approx(0.732e-6 * (18 / 15) ** -1.2, rel=1e-9)


def test_bias_from_one_rb_count_is_refused():
    with pytest.raises(BlockError, match="at least two"):
        block.bias_at({15: 0.732e-6}, 12)


def test_stack_takes_the_worst_corner_in_either_order():
    tt = {4: 0.45e-6, 6: 0.30e-6, 8: 0.22e-6}
    cold = {4: 0.52e-6, 6: 0.376e-6, 8: 0.27e-6}
    limit = 0.375e-6
    assert block.pick_stack({"tt": tt, "slow_cold": cold}, limit) == 8
    assert block.pick_stack({"slow_cold": cold, "tt": tt}, limit) == 8
    assert block.pick_stack({"tt": tt, "slow_cold": cold}, 0.376e-6) == 6


def test_stack_that_never_fits_is_refused():
    with pytest.raises(BlockError, match="no start-up pull-up"):
        block.pick_stack({"tt": {4: 1e-6, 6: 0.8e-6}}, 0.5e-6)


def test_pull_up_from_the_worst_corner_in_either_order():
    core = {"tt": 1.8e-6, "slow_cold": 1.23e-6}
    bias = {"tt": 0.45e-6, "slow_cold": 0.30e-6}
    assert block.pick_pull_up(1.5, core, bias) == 7
    assert block.pick_pull_up(1.5, dict(reversed(core.items())), dict(reversed(bias.items()))) == 7
    # exactly 6.0 needs 6 units, just above needs 7
    assert block.pick_pull_up(1.5, {"tt": 1.8e-6}, {"tt": 0.45e-6}) == 6
    assert block.pick_pull_up(1.5, {"tt": 1.8001e-6}, {"tt": 0.45e-6}) == 7


def test_margin_just_past_the_minimum_is_refused():
    rows = [{"device": "MTAIL", "margin_v": 0.1}, {"device": "MN3", "margin_v": 0.5}]
    block.check_margins(rows, 0.1, 2.7)
    rows[0]["margin_v"] = 0.0999
    with pytest.raises(BlockError, match="MTAIL keeps 100 mV"):
        block.check_margins(rows, 0.1, 2.7)


def test_margin_names_the_worst_device_in_either_order():
    rows = [{"device": "MTAIL", "margin_v": 0.05}, {"device": "MN3", "margin_v": 0.02}]
    for ordered in (rows, rows[::-1]):
        with pytest.raises(BlockError, match="MN3"):
            block.check_margins(ordered, 0.1, 2.7)


def test_margin_that_is_not_a_number_is_refused():
    with pytest.raises(BlockError, match="MPU"):
        block.check_margins([{"device": "MPU", "margin_v": math.nan}], 0.1, 2.7)


# closing the loop: Miller units first, then wider trim switches

PLAN = {"pm_target_deg": 60.0, "pm_min_deg": 45.0, "cap_count_max": 8, "crossover_share": 0.5, "cap_unit_um": 21.0}
NARROW = {"w": 1.45, "l": 0.5, "nf": 1}
WIDE = {"w": 2.9, "l": 0.5, "nf": 1}
WIDEST = {"w": 5.8, "l": 0.5, "nf": 1}


def compensation(worst, count):
    return block.Compensation(worst_deg=worst, count=count, cc=count * 0.882e-12, rz_units=21, rz=178e3,
                              margins={"tt": (1.3e5, worst)})


def searching(table):
    """A search that returns the compensations listed for each switch width."""
    return lambda switch: [compensation(worst, count) for count, worst in table.get(switch["w"], [])]


def test_fewest_miller_units_at_the_target_with_the_first_switch():
    closure = block.close_loop(PLAN, searching({1.45: [(3, 55.0), (4, 61.0), (5, 66.0)], 2.9: [(2, 70.0)]}),
                               [NARROW, WIDE])
    assert (closure.compensation.count, closure.step, closure.switch, closure.reached) == (4, 0, NARROW, True)


def test_wider_switch_where_the_first_never_keeps_the_crossover_below_the_tap_pole():
    closure = block.close_loop(PLAN, searching({2.9: [(4, 58.0), (6, 62.0)]}), [NARROW, WIDE, WIDEST])
    assert (closure.compensation.count, closure.step, closure.switch["w"], closure.reached) == (6, 1, 2.9, True)


def test_target_exactly_reached_and_just_missed():
    assert block.close_loop(PLAN, searching({1.45: [(4, 60.0)]}), [NARROW]).reached
    closure = block.close_loop(PLAN, searching({1.45: [(4, 59.99)], 2.9: [(4, 60.5)]}), [NARROW, WIDE])
    assert (closure.step, closure.reached) == (1, True)


@pytest.mark.parametrize("first, second, step", [(52.0, 57.0, 1), (57.0, 52.0, 0)])
def test_best_arrangement_kept_where_none_reaches_the_target_in_either_order(first, second, step):
    closure = block.close_loop(PLAN, searching({1.45: [(4, first)], 2.9: [(4, second)]}), [NARROW, WIDE])
    assert (closure.step, closure.worst_deg, closure.reached) == (step, max(first, second), False)


def test_least_margin_just_past_is_refused_naming_the_figure():
    assert block.close_loop(PLAN, searching({1.45: [(8, 45.0)]}), [NARROW]).worst_deg == 45.0
    with pytest.raises(block.LoopError, match=r"phase margin: the best predicted is 44\.9 deg") as caught:
        block.close_loop(PLAN, searching({1.45: [(8, 44.9)], 2.9: [(8, 44.5)]}), [NARROW, WIDE])
    assert caught.value.best_deg == 44.9


def test_crossover_above_the_tap_pole_everywhere_is_refused():
    with pytest.raises(block.LoopError, match="trim switches of up to 5.8 um the crossover stays above 0.5"):
        block.close_loop(PLAN, searching({}), [NARROW, WIDE, WIDEST])


def test_remedy_says_which():
    trees = {0: 24.1e3, 1: 12.05e3, 2: 6.0e3}
    first = block.close_loop(PLAN, searching({1.45: [(4, 61.0)]}), [NARROW, WIDE, WIDEST])
    assert block.remedy_text(PLAN, first, NARROW, trees).startswith(
        "crossover lowered by the Miller capacitor: 4 unit(s) of 21 um (3.53 pF) is the fewest that gives 60 deg")
    widened = block.close_loop(PLAN, searching({5.8: [(4, 61.0)]}), [NARROW, WIDE, WIDEST])
    text = block.remedy_text(PLAN, widened, NARROW, trees)
    assert "trim switches widened from 1.45 to 5.8 um (tree 24.1 to 6.0 kohm at tt)" in text
    short = block.close_loop(PLAN, searching({1.45: [(4, 50.0)]}), [NARROW])
    assert block.remedy_text(PLAN, short, NARROW, trees).endswith("no arrangement reaches 60 deg, and this one keeps "
                                                                 "50.0 deg at the worst corner")


def test_offset_scale_of_a_collector_ratio_against_hand_figures():
    # the tilt after trim goes as 1/ln(n I1/I2): ln 48 / ln 24 = 3.8712 / 3.1781
    assert block.offset_scale(24, 1) == 1.0
    assert block.offset_scale(24, 2) == pytest.approx(1.21810, rel=1e-5)
    assert block.offset_scale(24, 4) == pytest.approx(1.43620, rel=1e-5)


# the block sections of the parameter file

@pytest.mark.parametrize("section", ["bias", "opamp", "startup", "trim"])
def test_missing_block_section_is_refused(base, section):
    del base[section]
    with pytest.raises(ParamError, match=f"no {section} section"):
        validate(base)


def test_garbled_op_amp_section_is_refused(base):
    base["opamp"]["pair"] = "428/6"
    with pytest.raises(ParamError, match="opamp.pair must be an object"):
        validate(base)
    broken = json.loads(PARAMS.read_text())
    del broken["opamp"]["pair"]
    with pytest.raises(ParamError, match="missing opamp.pair"):
        validate(broken)


def test_params_check_command_fails_on_a_missing_op_amp(base, tmp_path, capsys):
    del base["opamp"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(base))
    assert main(["check", str(path)]) == 1
    assert "no opamp section" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda p: p["opamp"]["pair"].update(nf=0), "one finger or more"),
    (lambda p: p["opamp"]["load"].update(w=0.4, nf=1), "below the kit's 0.42 um"),
    (lambda p: p["opamp"]["second"].update(l=20.5), "outside the kit's"),
    (lambda p: p["opamp"]["second"].update(l=0.45), "outside the kit's"),
    (lambda p: p["opamp"]["cc"].update(w=30.5), "from 2.0 to 30.0 um"),
    (lambda p: p["opamp"]["cc"].update(count=0), "opamp.cc.count = 0"),
    (lambda p: p["bias"].update(rb_units=0), "bias.rb_units = 0"),
    (lambda p: p["trim"]["switch"].update(w=1.4501), "off the"),
])
def test_block_sizes_the_kit_cannot_draw_are_refused(base, change, message):
    change(base)
    with pytest.raises(ParamError, match=message):
        validate(base)


def test_block_sizes_just_inside_the_kit_limits_pass(base):
    base["opamp"]["second"]["l"] = 20.0
    base["opamp"]["cc"]["w"] = 30.0
    base["opamp"]["load"].update(w=0.42, nf=1)
    validate(base)


def test_block_section_in_a_kit_without_an_op_amp_is_refused(base, monkeypatch):
    # both kits size the whole block, so the SKY130 kit stands in with its [block] table taken out
    kit = load_kit("sky130")
    monkeypatch.setitem(kit.data, "block", None)
    monkeypatch.delitem(kit.data, "block")
    monkeypatch.setattr(params_module, "load_kit", lambda name: kit)
    with pytest.raises(ParamError, match="unknown key bias"):
        validate(base)
