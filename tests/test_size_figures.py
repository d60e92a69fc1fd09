"""Figures of the sizing report checked against hand values and a second ngspice run."""

import math

import numpy as np
import pytest

from kunrefsizer import core, size, spice
from kunrefsizer.equations import BOLTZMANN_OVER_Q, KELVIN, box_tc_ppm
from kunrefsizer.kit import load_kit

# The default reltol of 1e-3 leaves up to 1.1 mV in the core's VREF at some codes, which is
# a third of a trim step, so every check run here tightens it first.
TIGHT = "option reltol=1e-6 vntol=1e-9"


def sized(name, folder):
    kit = load_kit(name)
    kit.pdk_path()
    runner = size.Runner(workers=1, folder=folder, init_lines=kit.spiceinit_lines())
    result = size.size(kit, size.Request(), runner, progress=lambda text: None)
    return kit, runner, result


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    kit, runner, result = sized("sky130", tmp_path_factory.mktemp("sky130"))
    yield kit, runner, result
    runner.close()


@pytest.fixture(scope="module")
def sg13g2(tmp_path_factory):
    kit, runner, result = sized("sg13g2", tmp_path_factory.mktemp("sg13g2"))
    yield kit, runner, result
    runner.close()


def operating_point(runner, netlist, vectors):
    point = spice.Point("op", (TIGHT, "op"), tuple(vectors))
    return {vector: float(value[0]) for vector, value in runner(netlist, [point])["op"].items()}


# core with a selectable tap

def tap_deck(kit, sizing):
    """The ideal-amplifier core with the amplifier's sense tap chosen by the parameter tap.

    A deck for each code would load the SKY130 library 32 times at about 5 s each, so one
    deck holds a switch from every tap to Y. Y draws no current, so the closed switch is exact.
    """
    lines = core.core_netlist(kit, sizing, code=0).splitlines()
    where = lines.index("VTAP tap0 y 0")
    switches = [f"RTAP{code} tap{code} y {{1m + 1e15*min(1, abs(tap - {code}))}}"
                for code in range(sizing.segments + 1)]
    lines[where:where + 1] = [".param tap=0", *switches]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def codes(sky130):
    """VREF, X and EN at 27 C for every code of the refined SKY130 sizing, and the plain deck's VREF."""
    kit, runner, result = sky130
    sizing = result.refined
    # the sizer's own mid-code deck is still open, so this point comes first
    plain = operating_point(runner, core.core_netlist(kit, sizing), ["v(vref)"])
    points = [spice.Point(f"code{code}", (TIGHT, "op"), ("v(vref)", "v(x)", "v(en)"), alter=(("tap", code),))
              for code in range(sizing.segments + 1)]
    results = runner(tap_deck(kit, sizing), points)
    scan = {name: np.array([results[f"code{code}"][f"v({name})"][0] for code in range(sizing.segments + 1)])
            for name in ("vref", "x", "en")}
    scan["plain"] = plain["v(vref)"]
    return scan


def test_tap_deck_matches_core_deck(codes):
    assert codes["vref"][core.MID_CODE] == pytest.approx(codes["plain"], abs=1e-6)


# trim step

def sizer_steps(sky130):
    """Steps of the predicted VREF at every code, as the sizer takes them."""
    kit, runner, result = sky130
    vrefs = [size.predicted(result.char, kit, result.refined, size.Request(), code=code).vref_27
             for code in range(result.refined.segments + 1)]
    return np.array(size.steps(vrefs))


def estimate_steps(sky130):
    """Steps of the first estimate's equation, from the characterised dVBE and VBE(Qn) at 27 C."""
    kit, runner, result = sky130
    dvbe = float(result.char.model.dvbe([27.0])[0])
    return np.array(size.steps(size.code_vrefs(kit, result.refined, dvbe, result.char.model.vbe0)))


def simulated_steps(codes):
    return np.abs(np.diff(codes["vref"])) / codes["vref"][:-1]


def test_worst_step_is_the_largest_of_steps(sky130):
    assert sky130[2].worst_step == pytest.approx(sizer_steps(sky130).max(), rel=1e-9)


@pytest.mark.parametrize("code", [0, 15, 30])
def test_trim_step_against_simulation(sky130, codes, code):
    assert sizer_steps(sky130)[code] == pytest.approx(simulated_steps(codes)[code], rel=0.03)
    assert estimate_steps(sky130)[code] == pytest.approx(simulated_steps(codes)[code], rel=0.03)


def test_trim_step_direction(sky130, codes):
    kit, runner, result = sky130
    values = core.Values.of(kit, result.refined)
    gains = [values.gain(code) for code in range(result.refined.segments + 1)]
    ptat_gains = [values.ptat_gain(code) for code in range(result.refined.segments + 1)]
    assert np.all(np.diff(gains) < 0)
    assert np.all(np.diff(ptat_gains) < 0)
    assert np.all(np.diff(codes["vref"]) < 0)


# The step equation once held dVBE and VBE(Qn) at their mid-code values and read every step
# about 8 % low, so a simulated step of 0.314 % passed the 0.3 % limit.
def test_simulated_worst_step_within_limit(sky130, codes):
    worst = simulated_steps(codes).max()
    assert worst <= size.STEP_LIMIT, (f"simulated worst step {worst:.3%} against the reported "
                                      f"{sky130[2].worst_step:.3%}")


# trim range

def test_trim_range_ends(sky130, codes):
    low, high = sky130[2].trim_range_v
    assert codes["vref"][0] > codes["vref"][-1]
    assert high == pytest.approx(codes["vref"][0], abs=2e-3)
    assert low == pytest.approx(codes["vref"][-1], abs=2e-3)


# box TC

@pytest.mark.parametrize("values", [[1.200, 1.201, 1.199], [1.199, 1.201, 1.200]])
def test_box_tc_by_hand(values):
    assert box_tc_ppm(values, 1.2, 165.0) == pytest.approx(0.002 / (1.2 * 165.0) * 1e6, rel=1e-9)


def test_curve_tc_takes_its_nominal_at_27_c():
    curve = size.Curve(np.array([-40.0, 27.0, 125.0]), np.array([1.200, 1.201, 1.199]))
    assert curve.vref_27 == pytest.approx(1.201)
    assert curve.tc_ppm == pytest.approx(0.002 / (1.201 * 165.0) * 1e6, rel=1e-9)


# SG13G2 divider

def test_divider_against_hand_value(sg13g2):
    kit, runner, result = sg13g2
    sizing = result.refined
    assert sizing.has_divider
    values = core.Values.of(kit, sizing)
    node = operating_point(runner, core.core_netlist(kit, sizing),
                           ["v(vref)", "v(t)", "v(x)", "v(en)", "i(vextra1)", "i(vextra2)"])
    simulated = node["v(vref)"] / node["v(t)"]

    # core current from the branch currents, then from dVBE over R3
    branches = node["i(vextra1)"] + node["i(vextra2)"]
    dvbe = node["v(x)"] - node["v(en)"]
    equations = dvbe / values.r3_side() * (1 + values.collector_ratio())
    for current in (branches, equations):
        hand = 1 / values.divider_ratio() + values.divider_top() * current / node["v(t)"]
        assert hand == pytest.approx(simulated, rel=0.005)


# k/q from dVBE

def test_kq_sky130(sky130):
    kq = sky130[2].characterisation["kq_v_per_k"]
    assert kq == pytest.approx(BOLTZMANN_OVER_Q, rel=0.02)


def test_kq_sg13g2(sg13g2):
    # The small npn13G2 emitter bends dVBE, so its slope reads about 7.5 % above k/q.
    error = sg13g2[2].characterisation["kq_v_per_k"] / BOLTZMANN_OVER_Q - 1
    assert 0 < error < 0.10


# silicon target with the card's resistor TC

def test_silicon_target_below_target(sky130):
    kit, runner, result = sky130
    assert kit.resistor["flat_in_ngspice"]
    assert result.card_extra_ohm < result.extra_ohm
    assert result.silicon_target_v < result.target_v

    # VBE(Qn) drift from the card's falling R3 at the core current, VT ln(R(-40)/R(125))
    r3 = core.Values.at(kit, result.refined, np.array([-40.0, 125.0]), card=True).r3_side()
    drift = BOLTZMANN_OVER_Q * (27.0 + KELVIN) * math.log(r3[0] / r3[1])
    shift = result.target_v - result.silicon_target_v
    assert 2e-3 < shift < 30e-3
    # The card also bends the gain a little, so only the size is compared.
    assert 0.5 * drift < shift < 1.5 * drift
