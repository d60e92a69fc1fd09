"""Spread prediction of VREF against hand figures and second runs of the ideal-amplifier core."""

import functools
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, stats

from kunrefsizer import core, spice, spread
from kunrefsizer.characterise import joined, sweep_points
from kunrefsizer.kit import KitError, load_kit

CASES = Path(__file__).parent / "cases"
KITS = ("sky130", "sg13g2")
TIGHT = "option reltol=1e-6 vntol=1e-9"
KELVIN_27 = 300.15


def case(kit):
    return (json.loads((CASES / f"spread_{kit}_sizing.json").read_text()),
            json.loads((CASES / f"spread_{kit}_params.json").read_text()))


@functools.cache
def design_of(kit):
    return spread.design_from(*case(kit))


@functools.cache
def card_of(kit):
    return spread.card_coefficients(design_of(kit))


# made-up core
#
# VT 25 mV, dVBE 75 mV (VT/dVBE = 1/3), VBE(Qn) 0.6 V, R1 = R2 side = 150 k and R3 side 25 k,
# so G = 7, I2 = 3 uA, V12 = I2 R2 = 0.45 V (VT/V12 = 1/18) and VREF = 0.6 + 7 x 0.075 = 1.125 V.
# Units are 25 k and segments 2.5 k: R1 is 6 units, the R2 side 5 units and 10 segments, the
# R3 side 10 segments. Q1 is one instance and the array nine.

def made_up_core(**changes):
    values = dict(vt=0.025, dvbe=0.075, vbe_n=0.6, r1=150e3, r2=150e3, r3=25e3)
    values.update(changes)
    return spread.Core(**values)


def made_up(**changes):
    values = dict(kit="made-up", core=made_up_core(), unit_ohm=25e3, segment_ohm=2.5e3,
                  counts={"R1": (6, 0), "R2 side": (5, 10), "R3 side": (0, 10), "divider top": (0, 0),
                          "divider bottom": (0, 0)},
                  q1_units=1, qn_units=9, pair_area_um2=200.0, load_area_um2=200.0, load_over_pair_gm=0.8,
                  floor_tc_ppm=10.0, worst_step=0.003)
    values.update(changes)
    return spread.Design(**values)


def coefficients(**changes):
    values = dict(pmos_avt_mv_um=10.0, nmos_avt_mv_um=5.0, unit_sigma=0.01, segment_sigma=0.02, vbe_sigma_mv=0.1)
    values.update(changes)
    return spread.Coefficients(**values)


def test_made_up_core_by_hand():
    # offset gain (1 + VT/V12)(G + VT/dVBE) = (19/18)(22/3) = 7.74074
    # sigma(VOS): pair sqrt(2) 10 / sqrt(200) = 1.0 mV, load sqrt(2) 5 / sqrt(200) x 0.8 = 0.4 mV
    #   input pair   7.74074 mV
    #   load mirror  3.09630 mV
    # R1: dVREF/(dR1/R1) = -VT (G + VT/dVBE) = -0.18333 V, sigma 1 %/sqrt(6) = 0.40825 %   -> 0.74846 mV
    # R2 side: VT (G + VT/dVBE) + V12 = 0.63333 V,
    #   sigma sqrt(5 x 250^2 + 10 x 50^2) / 150 k = 580.95 / 150 k = 0.38730 %              -> 2.45289 mV
    # R3 side: -(V12 + VT) = -0.475 V, sigma sqrt(10 x 50^2) / 25 k = 0.63246 %             -> 3.00416 mV
    # Q1: G + VT/dVBE = 22/3 times 0.1 mV                                                 -> 0.73333 mV
    # Qn: 1 - 22/3 = -19/3 times 0.1 mV / sqrt(9)                                          -> 0.21111 mV
    # sum of squares 59.919 + 9.587 + 0.560 + 6.017 + 9.025 + 0.538 + 0.045 = 85.690 mV^2 -> 9.2569 mV
    prediction = spread.predict(made_up(), coefficients())
    found = {source.name: source.sigma_v * 1e3 for source in prediction.sources}
    hand = {"input pair": 7.74074, "load mirror": 3.09630, "R1": 0.74846, "R2 side": 2.45289, "R3 side": 3.00416,
            "Q1": 0.73333, "Qn array": 0.21111}
    assert found == pytest.approx(hand, rel=1e-4)
    assert prediction.offset_gain == pytest.approx(418 / 54, rel=1e-9)
    assert prediction.sigma_vos_mv == pytest.approx(math.hypot(1.0, 0.4), rel=1e-9)
    assert prediction.sigma_v * 1e3 == pytest.approx(9.2569, rel=1e-4)
    assert prediction.three_sigma_v == pytest.approx(3 * prediction.sigma_v)
    assert prediction.vref_v == pytest.approx(1.125)
    assert prediction.largest.name == "input pair"


def test_trimmed_tc_of_the_made_up_core_by_hand():
    # offset error 7.74074 x sqrt(1 + 0.4^2) = 8.33703 mV, tilt 8.33703 mV / (1.125 V x 300.15 K) = 24.690 ppm/C
    # (dVBE is taken as proportional to T here, so the bipolar draw trims out and leaves no tilt)
    # worst of 40: 2.42936 x 24.690 = 59.98 ppm/C, half step 0.15 % / 300.15 K = 4.998 ppm/C, tilt 64.98;
    # that is past four times the 10 ppm/C floor, so the box is the tilt alone
    trimmed = spread.predict(made_up(), coefficients()).trimmed
    assert dict(trimmed.tilts) == pytest.approx({"op-amp offset": 24.690}, rel=1e-4)
    assert trimmed.worst_factor == pytest.approx(2.42936, rel=1e-5)
    assert trimmed.half_step_ppm == pytest.approx(4.998, rel=1e-3)
    assert trimmed.tc_ppm == pytest.approx(64.98, rel=1e-3)
    assert trimmed.linear_sum_ppm == pytest.approx(74.98, rel=1e-3)


def test_xti_tilt_by_hand():
    # 0.01 of XTI on Q1 alone: the trim leaves -VT/T0 dXTI T ln(T/T0) x 22/3 at VREF. T ln(T/T0) runs
    # from 233.15 ln(233.15/300.15) = -58.90 K to 398.15 ln(398.15/300.15) = 112.49 K, a box of
    # 171.39 K, so 25 mV / 300.15 K x 0.01 x 171.39 K x 22/3 = 1.0469 mV over 165 C at 1.125 V: 5.640 ppm/C
    design = made_up(qn_units=10 ** 12)
    trimmed = spread.predict(design, coefficients(pmos_avt_mv_um=0.0, nmos_avt_mv_um=0.0, xti_sigma=0.01)).trimmed
    assert spread.xti_shape(-40, 125) == pytest.approx(171.39, abs=0.01)
    assert dict(trimmed.tilts)["bipolar draw"] == pytest.approx(5.640, rel=1e-3)


def test_shares_sum_to_one():
    for prediction in (spread.predict(made_up(), coefficients()),
                       spread.predict(design_of("sky130"), coefficients()),
                       spread.predict(design_of("sg13g2"), coefficients())):
        assert sum(source.share for source in prediction.sources) == pytest.approx(1.0, abs=1e-12)
        assert all(0 <= source.share <= 1 for source in prediction.sources)


# The pair gives 7.74 mV for 10 mV um and 0.077 mV for 0.1; the R2 side's five units give
# 0.63333 V x sqrt(5) x unit / 6 = 0.24 mV for 0.1 % and 11.8 mV for 5 %.
@pytest.mark.parametrize("pmos, unit, largest", [(10.0, 0.001, "input pair"), (0.1, 0.05, "R2 side")])
def test_largest_source_in_both_orders(pmos, unit, largest):
    prediction = spread.predict(made_up(), coefficients(pmos_avt_mv_um=pmos, nmos_avt_mv_um=0.0, unit_sigma=unit,
                                                        segment_sigma=0.0, vbe_sigma_mv=0.0))
    assert prediction.largest.name == largest
    assert max(prediction.sources, key=lambda source: source.share).name == largest


def solved(body, vos=0.0, r1=0.0, r2=0.0, r3=0.0, top=0.0, bottom=0.0, q1=0.0, qn=0.0):
    """VREF of the core's large-signal equations, solved directly, for a second route to response()."""
    i2 = body.dvbe / body.r3
    i1 = i2 * body.r2 / body.r1
    sat_n = i2 / math.exp(body.vbe_n / body.vt)
    sat_1 = i1 / math.exp((body.vbe_n + body.dvbe) / body.vt)
    r1_, r2_, r3_ = body.r1 * (1 + r1), body.r2 * (1 + r2), body.r3 * (1 + r3)
    top_, bottom_ = body.top * (1 + top), body.bottom * (1 + bottom)

    def equations(logs):
        one, two = np.exp(logs)
        vbe_1 = body.vt * math.log(one / sat_1) + q1
        vbe_n = body.vt * math.log(two / sat_n) + qn
        return [two * r3_ - (vbe_1 - vos - vbe_n), one * r1_ - (two * r2_ - vos)]

    one, two = np.exp(optimize.fsolve(equations, [math.log(i1), math.log(i2)], xtol=1e-12))
    core_v = body.vt * math.log(two / sat_n) + qn + two * (r2_ + r3_)
    if body.top == 0:
        return core_v
    return core_v * (1 + top_ / bottom_) + top_ * (one + two)


def test_response_against_a_direct_solve():
    # a collector ratio of 2 and a divider, so that every term of response() is used
    body = made_up_core(r1=75e3, top=40e3, bottom=200e3)
    nominal = solved(body)
    assert nominal == pytest.approx(body.vref, rel=1e-9)
    for name, step in (("vos", 1e-5), ("r1", 1e-5), ("r2", 1e-5), ("r3", 1e-5), ("top", 1e-5), ("bottom", 1e-5),
                       ("q1", 1e-5), ("qn", 1e-5)):
        slope = (solved(body, **{name: step}) - solved(body, **{name: -step})) / (2 * step)
        assert body.response(**{name: 1.0}) == pytest.approx(slope, rel=1e-4), name


def test_offset_gain_of_a_plain_core_by_hand():
    # (1 + VT/V12)(G + VT/dVBE) with G = 7: plain (1 + R2/R3) alone would be 7, 10 % low
    assert made_up_core().offset_gain() == pytest.approx(418 / 54, rel=1e-9)


def test_offset_matches_the_block_figure():
    for kit in KITS:
        assert spread.predict(design_of(kit), card_of(kit)).sigma_vos_mv == pytest.approx(
            case(kit)[0]["block"]["figures"]["sigma_vos_mv"], rel=1e-9)


# expected largest |z| and the box of a tilted bow

def test_expected_largest_against_hand_values():
    # E|Z| = sqrt(2/pi), and E max(|Z1|, |Z2|) = 2/sqrt(pi)
    assert spread.expected_largest(1) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-7)
    assert spread.expected_largest(2) == pytest.approx(2 / math.sqrt(math.pi), rel=1e-7)


def test_expected_largest_of_40_against_the_order_statistic():
    # the density of the largest of 40 |z| is d/dz (2 Phi(z) - 1)^40, integrated with z as weight
    z = np.linspace(0, 12, 240001)
    cumulative = (2 * stats.norm.cdf(z) - 1) ** 40
    density = np.gradient(cumulative, z)
    direct = float(np.sum(z * density) * (z[1] - z[0]))
    assert spread.expected_largest(40) == pytest.approx(direct, rel=1e-4)
    assert spread.expected_largest(40) == pytest.approx(2.4294, abs=1e-4)


@pytest.mark.parametrize("samples", [0, -1, 2.5, True])
def test_expected_largest_refuses_a_bad_count(samples):
    with pytest.raises(spread.SpreadError, match="sample count"):
        spread.expected_largest(samples)


def test_box_with_tilt_by_hand():
    # bow 4h x(1 - x) with h = 10 plus 8 x: peak (40 + 8)^2 / 160 = 14.4 at x = 0.6, low end 0
    assert spread.box_with_tilt(10.0, 8.0) == pytest.approx(14.4)
    assert spread.box_with_tilt(10.0, -8.0) == pytest.approx(14.4)
    assert spread.box_with_tilt(10.0, 0.0) == pytest.approx(10.0)
    assert spread.box_with_tilt(0.0, 5.0) == pytest.approx(5.0)
    # at four times the bow the peak reaches the tilted end; just past it the tilt alone is the box
    assert spread.box_with_tilt(10.0, 40.0) == pytest.approx(40.0)
    assert spread.box_with_tilt(10.0, 40.001) == pytest.approx(40.001)
    assert spread.box_with_tilt(10.0, 39.999) == pytest.approx(39.999, abs=1e-6)
    x = np.linspace(0, 1, 100001)
    for tilt in (3.0, 25.0, 60.0):
        assert spread.box_with_tilt(10.0, tilt) == pytest.approx(np.ptp(40 * x * (1 - x) + tilt * x), rel=1e-6)


# refusals

@pytest.mark.parametrize("name, value", [("pmos_avt_mv_um", -1.0), ("nmos_avt_mv_um", math.nan),
                                         ("unit_sigma", -1e-9), ("segment_sigma", math.inf),
                                         ("vbe_sigma_mv", math.nan), ("xti_sigma", -0.1),
                                         ("unit_sigma", "1 %"), ("vbe_sigma_mv", True)])
def test_bad_coefficient_is_refused(name, value):
    with pytest.raises(spread.SpreadError, match=name):
        coefficients(**{name: value})


def test_zero_coefficient_is_taken_and_all_zero_refused():
    assert spread.predict(made_up(), coefficients(xti_sigma=0.0, vbe_sigma_mv=0.0)).sigma_v > 0
    with pytest.raises(spread.SpreadError, match="zero"):
        spread.predict(made_up(), coefficients(pmos_avt_mv_um=0.0, nmos_avt_mv_um=0.0, unit_sigma=0.0,
                                               segment_sigma=0.0, vbe_sigma_mv=0.0))


@pytest.mark.parametrize("path", [("refined",), ("characterisation",), ("block",), ("block", "figures"),
                                  ("block", "figures", "load_gm_id"), ("comparison",), ("worst_step_fraction",),
                                  ("request",), ("characterisation", "vbe_n_27_v")])
def test_missing_section_is_refused(path):
    report, params = case("sky130")
    holder = report
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    with pytest.raises(spread.SpreadError, match=re.escape(".".join(path[:1])) + ".* is missing"):
        spread.design_from(report, params)


def test_core_only_report_is_refused():
    report, params = case("sky130")
    report["block"] = None
    with pytest.raises(spread.SpreadError, match="block is missing"):
        spread.design_from(report, params)
    with pytest.raises(spread.SpreadError, match="opamp is missing"):
        spread.design_from(case("sky130")[0], {"kit": "sky130"})


def test_garbled_values_are_refused():
    report, params = case("sky130")
    report["comparison"] = [{"sizing": "unrefined"}]
    with pytest.raises(spread.SpreadError, match="0 rows named refined"):
        spread.design_from(report, params)
    report, params = case("sky130")
    report["block"]["figures"]["pair_gm_id"] = "18.7"
    with pytest.raises(spread.SpreadError, match="pair_gm_id"):
        spread.design_from(report, params)
    report, params = case("sky130")
    params["opamp"]["pair"]["w"] = 0
    with pytest.raises(spread.SpreadError, match="opamp.pair.w"):
        spread.design_from(report, params)
    report, params = case("sky130")
    report["refined"]["wrong"] = 1
    with pytest.raises(spread.SpreadError, match="refined"):
        spread.design_from(report, params)


@pytest.mark.parametrize("name, value", [("vref_v", math.nan), ("floor_tc_ppm", -1.0), ("worst_step", 0.0)])
def test_bad_figure_of_the_sizer_is_refused(name, value):
    report, params = case("sky130")
    arguments = dict(vref_v=1.23, floor_tc_ppm=16.0, worst_step=0.003)
    arguments[name] = value
    with pytest.raises(spread.SpreadError, match="must be a positive number"):
        spread.build_design(load_kit("sky130"), core.CoreSizing(**report["refined"]), report["characterisation"],
                            report["block"]["figures"], params["opamp"], **arguments)


def test_unknown_kit_is_refused():
    report, params = case("sky130")
    report["refined"]["kit"] = "nokit"
    with pytest.raises(KitError, match="nokit"):
        spread.design_from(report, params)


def test_command_line(tmp_path, capsys):
    sizing, params = CASES / "spread_sky130_sizing.json", CASES / "spread_sky130_params.json"
    assert spread.main([str(sizing), "--params", str(params), "--json"]) == 0
    document = json.loads(capsys.readouterr().out)
    assert set(document) == {"sigma_v", "three_sigma_v", "sources", "trimmed_tc"}
    assert {tuple(sorted(source)) for source in document["sources"]} == {("name", "share", "sigma_v")}

    garbled = tmp_path / "sizing.json"
    garbled.write_text(sizing.read_text()[:200])
    assert spread.main([str(garbled), "--params", str(params)]) == 1
    assert "is not JSON" in capsys.readouterr().err
    assert spread.main([str(tmp_path / "none.json"), "--params", str(params)]) == 1
    assert "not found" in capsys.readouterr().err
    # the parameter file is looked for beside sizing.json
    (tmp_path / "sizing.json").write_text(sizing.read_text())
    assert spread.main([str(tmp_path / "sizing.json")]) == 1
    assert "bandgap.params.json not found" in capsys.readouterr().err


def test_reports_of_both_kits():
    for kit in KITS:
        prediction = spread.predict(design_of(kit), card_of(kit))
        text = "\n".join(spread.text_lines(prediction))
        for source in prediction.sources:
            assert source.name in text
        document = json.loads(json.dumps(spread.to_json(prediction)))
        assert document["sigma_v"] == pytest.approx(prediction.sigma_v)
        assert document["trimmed_tc"]["tc_ppm"] == pytest.approx(prediction.trimmed.tc_ppm)
        assert ("divider top" in text) == (kit == "sg13g2")


# second runs: the ideal-amplifier core

def in_series(lines, start, end, name):
    """A 1 mohm resistor, for a DC sweep, between start and the body that joins start to end."""
    hits = [index for index, line in enumerate(lines) if line.split()[1:3] == [start, end]]
    assert len(hits) == 1, (start, end)
    parts = lines[hits[0]].split()
    parts[1] = f"{name}_b"
    lines[hits[0]] = " ".join(parts)
    lines.insert(hits[0] + 1, f"R{name} {start} {name}_b 1m")


def q1_index(lines):
    return next(index for index, line in enumerate(lines) if line.startswith("XQ1 "))


def changed_deck(kit, sizing):
    """The core deck with an element to sweep for each change: a source in series with VOS, one under
    Q1's ground pins (which shifts its VBE at a fixed current) and a resistor beside R1, R3 and the
    divider top."""
    lines = core.core_netlist(kit, sizing).splitlines()
    where = lines.index("VOS ysense y {vos}")
    lines[where:where + 1] = ["VOS ysense ydos {vos}", "VDOS ydos y 0"]
    where = q1_index(lines)
    lines[where] = " ".join("q1g" if token == "0" else token for token in lines[where].split())
    lines.insert(where + 1, "VQ1 q1g 0 0")
    in_series(lines, "tap0", "r3_1", "dr3")
    in_series(lines, "t", "r1_1", "dr1")
    if sizing.has_divider:
        in_series(lines, "vref", "dt_1", "dtop")
    return "\n".join(lines) + "\n"


@functools.cache
def simulated_changes(kit):
    """VREF change for each element of changed_deck and for a 25th unit in the array, with the amounts."""
    design = design_of(kit)
    kit_ = load_kit(kit)
    unit = 0.01 * design.unit_ohm
    # A fresh operating point of this core fails or lands in the zero-current state for some
    # offsets, so each change is a two-point DC sweep from the nominal solution.
    sweeps = {"vos": ("vdos", 0.0, 1e-3), "q1": ("vq1", 0.0, 1e-3), "r3": ("rdr3", 1e-3, unit),
              "r1": ("rdr1", 1e-3, unit)}
    if design.sizing.has_divider:
        sweeps["top"] = ("rdtop", 1e-3, unit)
    points = [spice.Point(change, (TIGHT, f"dc {source} {start:.6g} {stop:.6g} {stop - start:.6g}"), ("v(vref)",))
              for change, (source, start, stop) in sweeps.items()]
    results = spice.run_points(changed_deck(kit_, design.sizing), points, workers=1,
                               init_lines=kit_.spiceinit_lines())
    changes = {}
    for change in sweeps:
        vref = results[change]["v(vref)"]
        assert len(vref) == 2
        changes[change] = float(vref[-1] - vref[0])

    lines = core.core_netlist(kit_, design.sizing).splitlines()
    lines[q1_index(lines) + 1:q1_index(lines) + 1] = kit_.diode_lines("QEXTRA", "en", 1)
    point = [spice.Point("op", (TIGHT, "op"), ("v(vref)",))]
    plain, extra = (spice.run_points(netlist, point, workers=1, init_lines=kit_.spiceinit_lines())["op"]["v(vref)"][0]
                    for netlist in (core.core_netlist(kit_, design.sizing), "\n".join(lines) + "\n"))
    changes["qn"] = float(extra - plain)
    return changes


def sensitivity_cases():
    for kit in KITS:
        for change in ("vos", "r3", "r1", "q1", "qn"):
            yield kit, change
    yield "sg13g2", "top"


@pytest.mark.parametrize("kit, change", list(sensitivity_cases()))
def test_sensitivity_against_the_core(kit, change):
    design = design_of(kit)
    body = design.core
    n = design.sizing.n
    unit = 0.01 * design.unit_ohm
    analytic = {
        "vos": lambda: body.response(vos=1e-3),
        "q1": lambda: body.response(q1=1e-3),
        # a 25th unit raises the array's IS by (n + 1)/n
        "qn": lambda: body.response(qn=-body.vt * math.log((n + 1) / n)),
        "r3": lambda: body.response(r3=unit / body.r3),
        "r1": lambda: body.response(r1=unit / body.r1),
        "top": lambda: body.response(top=unit / body.top),
    }[change]()
    assert simulated_changes(kit)[change] == pytest.approx(analytic, rel=0.02)


def chi_square_bounds(count, probability=0.9973):
    """Range of sample sigma over true sigma that holds the given probability for a count of samples."""
    low, high = stats.chi2.ppf([(1 - probability) / 2, (1 + probability) / 2], count - 1)
    return math.sqrt(low / (count - 1)), math.sqrt(high / (count - 1))


MONTE_CARLO_SEEDS = 100


@pytest.mark.parametrize("kit, resistors", [(kit, resistors) for kit in KITS for resistors in ("kit", "card")])
def test_monte_carlo_of_the_core(kit, resistors):
    # With card resistors the bodies are plain resistors, so only the bipolar units are drawn.
    design = design_of(kit)
    prediction = spread.predict(design, card_of(kit))
    drawn = {"Q1", "Qn array"} | ({"R1", "R2 side", "R3 side", "divider top", "divider bottom"}
                                  if resistors == "kit" else set())
    expected = math.sqrt(sum(source.sigma_v ** 2 for source in prediction.sources if source.name in drawn))

    kit_ = load_kit(kit)
    netlist = core.core_netlist(kit_, design.sizing, mismatch=True, resistors=resistors)
    seeds = range(1, MONTE_CARLO_SEEDS + 1)
    points = [spice.Point(f"seed{seed}", ("op",), ("v(vref)", "v(x)"), seed=seed) for seed in seeds]
    results = spice.run_points(netlist, points, workers=2, init_lines=kit_.spiceinit_lines())
    vref = np.array([results[f"seed{seed}"]["v(vref)"][0] for seed in seeds])
    x = np.array([results[f"seed{seed}"]["v(x)"][0] for seed in seeds])
    assert x.min() > 0.45, "a sample settled in the zero-current state"
    assert len(set(np.round(vref, 9))) == len(vref)
    low, high = chi_square_bounds(len(vref))
    assert low <= float(np.std(vref, ddof=1)) / expected <= high


def trial_bipolar(kit):
    """The kit's own bipolar subcircuit under the name trial, with its mismatch draw set by a parameter."""
    if kit.name == "sky130":
        path = kit.pdk_path(kit.data["models"]["library"]).parent / "continuous" / "models_bjt.spice"
        name = kit.bipolar["device"]
        pattern, replacement = r"mm_is\s*=\s*\{[^}]*\}", "mm_is = {draw}"
    else:
        path = kit.pdk_path(kit.data["models"]["folder"]) / "sg13g2_hbt_mod_mismatch.lib"
        name = kit.bipolar["device"]
        pattern, replacement = r"\.param qarea='agauss\([^']*'", ".param qarea={1 + draw}"
    text = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", path.read_text(errors="replace"), re.S | re.M)[0]
    text = re.sub(rf"\b{name}\b(?!_)", "trial", text)
    text, count = re.subn(pattern, replacement, text)
    assert count == 1
    return text


def trimmed(kit, sizing, knob, amount, trial=False):
    """VREF over -40 to 125 C before and after an ideal 27 C trim by the refinement's extra resistance."""
    lines = core.core_netlist(kit, sizing).splitlines()
    lines[lines.index(".param extra=0 vos=0")] = ".param extra=0 vos=0 draw=0"
    if trial:
        where = q1_index(lines)
        lines[where] = lines[where].replace(kit.bipolar["device"], "trial")
        lines[lines.index(".end"):lines.index(".end")] = trial_bipolar(kit).splitlines()
    netlist = "\n".join(lines) + "\n"

    def at_27(pool, name, alter):
        return float(pool.run([spice.Point(name, (TIGHT, "op"), ("v(vref)",), alter=alter)])[name]["v(vref)"][0])

    def curve(pool, name, alter):
        points, halves = sweep_points(name, -40.0, 125.0, ("v(vref)",), alter=alter)
        return joined(pool.run(points), name, ("v(vref)",), halves)

    step = 0.05 * kit.resistor_ohm(sizing.unit_w, sizing.unit_l)
    with spice.Pool(netlist, workers=1, init_lines=kit.spiceinit_lines()) as pool:
        temps, nominal = curve(pool, "nominal", ())
        target = at_27(pool, "target", ())
        before = at_27(pool, "before", ((knob, amount),))
        stepped = at_27(pool, "stepped", ((knob, amount), ("extra", step)))
        extra = step * (target - before) / (stepped - before)
        _, after = curve(pool, "trimmed", ((knob, amount), ("extra", extra)))
    return temps, nominal["v(vref)"], after["v(vref)"]


def box_ppm(temps, vref):
    return float(np.ptp(vref) / (np.interp(27.0, temps, vref) * (temps[-1] - temps[0])) * 1e6)


@functools.cache
def offset_trimmed(kit):
    # A fresh operating point of the SKY130 core fails with a negative offset, so only +1 mV is
    # run and the other sign is taken as the mirror of its residual, which is linear in the offset.
    design = design_of(kit)
    temps, nominal, after = trimmed(load_kit(kit), design.sizing, "vos", 1e-3)
    residual = after - nominal
    return design, temps, nominal, {"tilt": box_ppm(temps, residual + np.interp(27.0, temps, nominal)),
                                    "floor": box_ppm(temps, nominal),
                                    "worse": max(box_ppm(temps, nominal + residual), box_ppm(temps, nominal - residual))}


@pytest.mark.parametrize("kit", KITS)
def test_offset_tilt_against_a_trimmed_core(kit):
    design, _, _, figures = offset_trimmed(kit)
    body = design.core
    predicted = body.offset_gain() * 1e-3 * body.dvbe_slope / body.dvbe / body.vref * 1e6
    assert figures["tilt"] == pytest.approx(predicted, rel=0.05)
    # the worse sign lies between the floor as a balanced bow and the floor as a tilt of the same sign
    assert 0.95 * spread.box_with_tilt(figures["floor"], figures["tilt"]) <= figures["worse"]
    assert figures["worse"] <= figures["floor"] + figures["tilt"]


@pytest.mark.parametrize("kit", ["sky130", pytest.param("sg13g2", marks=pytest.mark.xfail(
    strict=True, reason="the SG13G2 core's floor is a bow with a tilt of its own, so the worse sign of 1 mV of "
                        "offset reads 26.1 ppm/C against 23.0 from box_with_tilt"))])
def test_balanced_bow_against_a_trimmed_core(kit):
    _, _, _, figures = offset_trimmed(kit)
    assert figures["worse"] == pytest.approx(spread.box_with_tilt(figures["floor"], figures["tilt"]), rel=0.05)


def test_xti_tilt_against_a_trimmed_core():
    # one PNP with IS and XTI drawn 1 % high, as the kit's mm_is does
    kit = load_kit("sky130")
    design = design_of("sky130")
    body = design.core
    exponent = float(re.search(r"xti\s*=\s*'([0-9.]+)\s*\*\s*\(\s*1\s*\+\s*mm_is\s*\)", trial_bipolar(kit))[1])
    temps, nominal, after = trimmed(kit, design.sizing, "draw", 0.01, trial=True)
    tilt = box_ppm(temps, after - nominal + body.vref)
    predicted = (abs(body.response(q1=1.0)) * body.vt / KELVIN_27 * exponent * 0.01 * spread.xti_shape(-40, 125)
                 / (body.vref * 165) * 1e6)
    assert tilt == pytest.approx(predicted, rel=0.05)


def test_area_tilt_against_a_trimmed_core():
    # Q1's area drawn 10 % high, as one sigma of the kit's qarea
    kit = load_kit("sg13g2")
    design = design_of("sg13g2")
    body = design.core
    temps, nominal, after = trimmed(kit, design.sizing, "draw", 0.1, trial=True)
    tilt = box_ppm(temps, after - nominal + body.vref)
    shift = body.response(q1=-body.vt * math.log(1.1))
    predicted = abs(shift) * abs(1 / KELVIN_27 - body.dvbe_slope / body.dvbe) / body.vref * 1e6
    assert body.off_proportion == pytest.approx(1 / KELVIN_27 - body.dvbe_slope / body.dvbe)
    assert tilt == pytest.approx(predicted, rel=0.1)
