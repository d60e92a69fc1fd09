import math

import numpy as np
import pytest

from kunrefsizer import noise
from kunrefsizer.kit import load_kit

# the committed sizing at tt, rounded
REPORT = {
    "refined": {"kit": "sky130", "n": 24, "unit_w": 1.41, "unit_l": 5.705, "r1": 72, "r2": 71, "r3": 10,
                "trim_w": 2.85, "trim_l": 0.51, "segments": 31, "divider_top": 0, "divider_bottom": 0,
                "dummies": 2},
    "block": {
        "figures": {"core_current_ua": 1.816, "bias_unit_ua": 0.4522, "pair_gm_id": 18.67, "load_gm_id": 18.05},
        "corners": {"tt": {"dc_gain_db": 66.46, "loop_crossover_hz": 133.2e3, "tree_ohm": 24.06e3}},
    },
}
PARAMS = {"pnp": {"n": 24},
          "opamp": {"tail_units": 7, "pair": {"w": 428.0, "l": 6.0, "nf": 107},
                    "load": {"w": 376.0, "l": 12.0, "nf": 94}}}


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def test_feedback_factor_and_tree_by_hand(kit):
    sources, beta = noise.contributors(kit, REPORT, PARAMS, tree_ohm=10e3)
    # R1 610.2k, R2 side 607.9k, R3 side 91.3k, re1 28.5k, ren 28.4k at 27 C:
    # 119.8/727.7 - 28.5/638.8 = 0.1199, the sizer's feedback factor
    assert beta == pytest.approx(0.1199, rel=2e-3)
    tree = next(source for source in sources if source.name == "trim tree")
    # 4kT 10 kohm at 300.15 K is 12.87 nV/rtHz, times 1/beta
    assert math.sqrt(tree.white) == pytest.approx(107.4e-9, rel=3e-3)


def test_loop_shape_integrates_as_one_pole(kit):
    report = {"block": {"corners": {"tt": {"dc_gain_db": 160.0, "loop_crossover_hz": 100e3}}}}
    frequency = np.logspace(1, 5, 2001)
    power = np.trapezoid(noise.closed_loop(report, 0.12, frequency), frequency)
    assert power == pytest.approx(100e3 * (math.atan(1.0) - math.atan(1e-4)), rel=1e-3)


def test_missing_figure_is_named(kit):
    report = {**REPORT, "block": {**REPORT["block"], "corners": {"tt": {"dc_gain_db": 66.46}}}}
    with pytest.raises(noise.NoiseError, match="tree_ohm"):
        noise.estimate(kit, report, PARAMS)


def test_kit_without_card_facts_is_refused():
    with pytest.raises(noise.NoiseError, match="not sg13g2"):
        noise.contributors(load_kit("sg13g2"), REPORT, PARAMS)
