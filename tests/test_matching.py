import copy
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from kunrefsizer import matching
from kunrefsizer.kit import Kit, KitError, load_kit

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"

# block figures of the sizer's report for the committed parameter files, at tt
FIGURES = {
    "sky130": {"bias_unit_ua": 0.45224389159242984, "core_current_ua": 1.8159889277750167, "collector_ratio": 1},
    "sg13g2": {"bias_unit_ua": 0.48755397721883065, "core_current_ua": 2.0374482041718163, "collector_ratio": 1},
}


def committed_bias(name):
    params = json.loads((CELLS / name / "bandgap.params.json").read_text())
    return matching.bias_of(params, FIGURES[name])


def kit_with(name, **changes):
    kit = load_kit(name)
    data = copy.deepcopy(kit.data)
    for key, value in changes.items():
        table = data["matching"]
        *path, last = key.split("__")
        for part in path:
            table = table[part]
        table[last] = value
    return Kit(name=kit.name, data=data)


class StubRunner:
    """Stands in for ngspice: node voltages of 1 V with 1 mV of scatter, gm of 2 uS and 1 nA of base current."""

    def __init__(self, spread=1e-3):
        self.calls = 0
        self.spread = spread

    def __call__(self, netlist, points, init_lines=()):
        self.calls += 1
        generator = np.random.default_rng(5)
        vectors = {}
        for name in points[0].vectors:
            if name.startswith("i("):
                value = 1e-9
            elif name.startswith("@"):
                value = 2e-6
            else:
                value = 1.0 + self.spread * generator.standard_normal()
            vectors[name] = np.array([value])
        return {points[0].name: vectors}


@pytest.fixture
def cache(tmp_path, monkeypatch):
    folder = tmp_path / "cache"
    monkeypatch.setenv("KUNREFSIZER_CACHE", str(folder))
    return folder


# Pelgrom fit

AREAS = [4.0, 16.0, 64.0, 256.0]
A_PAIR = 10e-3


def test_fit_of_an_exact_line():
    sigmas = [A_PAIR / math.sqrt(area) for area in AREAS]
    fit = matching.pelgrom_fit(AREAS, sigmas, [101] * 4)
    assert fit.pair == pytest.approx(A_PAIR, rel=1e-12)
    assert fit.device == pytest.approx(A_PAIR / math.sqrt(2), rel=1e-12)
    assert fit.p_value == pytest.approx(1.0)
    assert fit.scales


@pytest.mark.parametrize("off", [0, 1, 3])
def test_fit_with_one_point_off_against_the_hand_figure(off):
    # sigma doubled at one area: A^2 = (3 x 1 + 4) / 4 times the line's
    sigmas = [A_PAIR / math.sqrt(area) for area in AREAS]
    sigmas[off] *= 2
    fit = matching.pelgrom_fit(AREAS, sigmas, [101] * 4)
    assert fit.pair == pytest.approx(A_PAIR * math.sqrt(7 / 4), rel=1e-12)
    assert not fit.scales


def test_fit_weights_each_area_by_its_degrees_of_freedom():
    # 10, 20, 40 and 80 degrees of freedom, the second point doubled: A^2 = (10 + 80 + 40 + 80) / 150
    sigmas = [A_PAIR / math.sqrt(area) for area in AREAS]
    sigmas[1] *= 2
    fit = matching.pelgrom_fit(AREAS, sigmas, [11, 21, 41, 81])
    assert fit.pair == pytest.approx(A_PAIR * math.sqrt(210 / 150), rel=1e-12)


def test_interval_of_one_sigma_against_the_chi_square_table():
    # chi-square table, 10 degrees of freedom: 3.247 and 20.483 at 2.5 and 97.5 %
    low, high = matching.sigma_interval(1.0, 10)
    assert low == pytest.approx(math.sqrt(10 / 20.483), rel=1e-4)
    assert high == pytest.approx(math.sqrt(10 / 3.247), rel=1e-3)


def test_fit_interval_is_the_pooled_chi_square_interval():
    sigmas = [A_PAIR / math.sqrt(area) for area in AREAS]
    fit = matching.pelgrom_fit(AREAS, sigmas, [101] * 4)
    assert (fit.low, fit.high) == matching.sigma_interval(A_PAIR, 400)
    assert fit.device_interval == pytest.approx((fit.low / math.sqrt(2), fit.high / math.sqrt(2)))


def test_fit_interval_holds_the_true_coefficient_in_95_of_100_fits():
    generator = np.random.default_rng(3)
    inside = 0
    trials = 2000
    for _ in range(trials):
        sigmas = [np.std(generator.normal(0, A_PAIR / math.sqrt(area), 21), ddof=1) for area in AREAS]
        fit = matching.pelgrom_fit(AREAS, sigmas, [21] * 4)
        inside += fit.low <= A_PAIR <= fit.high
    # the standard error of the count is 0.5 %
    assert 0.935 <= inside / trials <= 0.965


def test_bartlett_against_scipy():
    generator = np.random.default_rng(4)
    samples = [generator.normal(0, scale, size) for scale, size in ((1.0, 30), (1.3, 25), (0.8, 40))]
    variances = [np.var(sample, ddof=1) for sample in samples]
    expected = stats.bartlett(*samples).pvalue
    assert matching.bartlett_p(variances, [len(sample) - 1 for sample in samples]) == pytest.approx(expected, rel=1e-9)


def test_ratio_interval_against_the_f_table():
    # F table, 10 and 10 degrees of freedom: 3.717 at 97.5 %, and its inverse at 2.5 %
    low, high = matching.ratio_interval(2.0, 11, 1.0, 11)
    assert low == pytest.approx(2.0 / math.sqrt(3.717), rel=1e-3)
    assert high == pytest.approx(2.0 * math.sqrt(3.717), rel=1e-3)


@pytest.mark.parametrize("areas, sigmas, pairs, message", [
    ([4.0, 16.0], [5e-3, 2.5e-3], [101, 101], "needs at least 3"),
    ([4.0, 16.0, 16.0], [5e-3, 2.5e-3, 2.5e-3], [101] * 3, "2 different areas"),
    ([0.0, 16.0, 64.0], [5e-3, 2.5e-3, 1.25e-3], [101] * 3, "area 0.0 um2 is not a positive number"),
    ([-4.0, 16.0, 64.0], [5e-3, 2.5e-3, 1.25e-3], [101] * 3, "area -4.0 um2"),
    ([4.0, 16.0, 64.0], [5e-3, float("nan"), 1.25e-3], [101] * 3, "sigma nan"),
    ([4.0, 16.0, 64.0], [5e-3, float("inf"), 1.25e-3], [101] * 3, "sigma inf"),
    ([4.0, 16.0, 64.0], [5e-3, 0.0, 1.25e-3], [101] * 3, "sigma 0.0"),
    ([4.0, 16.0, 64.0], [5e-3, 2.5e-3, 1.25e-3], [101, 1, 101], "1 pairs at an area"),
    ([4.0, 16.0, 64.0], [5e-3, 2.5e-3], [101] * 3, "do not match"),
])
def test_fit_refuses_garbled_input(areas, sigmas, pairs, message):
    with pytest.raises(matching.MatchingError, match=message):
        matching.pelgrom_fit(areas, sigmas, pairs)


def test_fit_takes_three_areas():
    fit = matching.pelgrom_fit(AREAS[:3], [A_PAIR / math.sqrt(area) for area in AREAS[:3]], [2] * 3)
    assert fit.pair == pytest.approx(A_PAIR)


# card

def test_card_of_sky130():
    card = matching.card_coefficients("sky130")
    assert card.vth == {"pmos": 12e-3, "nmos": 8.2e-3}
    assert card.beta == {"pmos": 0.0, "nmos": 0.0}
    assert card.resistor == {"body": 4.64e-2, "head": 6.3e-2}
    assert card.bipolar["W3p40L3p40"]["is"] == pytest.approx(0.13 * 1.662e-2, rel=1e-12)
    assert card.bipolar["W3p40L3p40"]["bf"] == pytest.approx(0.45 * 5.537e-2, rel=1e-12)
    assert card.bipolar["W0p68L0p68"]["is"] == pytest.approx(1.662e-2, rel=1e-12)
    assert card.bipolar["W0p68L0p68"]["bf"] == pytest.approx(5.537e-2, rel=1e-12)


def test_card_resistor_sigma_of_sky130_by_hand():
    # 1.41 x 5.705 um: head 188.2 / (1.354 + 1.41) at each end, body 2000 x 5.6458 / 1.354
    head, body = 188.2 / 2.764, 2000 * 5.6458 / 1.354
    total = 2 * head + body
    expected = math.hypot(body / total * 4.64e-2 / math.sqrt(1.41 * 5.705), 2 * head / total * 6.3e-2 / math.sqrt(1.41))
    card = matching.card_coefficients("sky130")
    assert card.resistor_sigma(load_kit("sky130"), 1.41, 5.705) == pytest.approx(expected, rel=1e-9)


def test_card_of_sg13g2():
    card = matching.card_coefficients("sg13g2")
    assert card.vth == {"pmos": 4.5e-3, "nmos": 7e-3}
    assert card.beta == {"pmos": 4e-3, "nmos": 5e-3}
    assert card.resistor == pytest.approx({"widening_um": 0.006, "xw_um": 0.006, "rsh_pct_um": 1.5, "w_um15": 0.01,
                                           "l_um15": 0.01}, rel=1e-12)
    assert card.bipolar == {"Nx=1": {"is": 0.1, "bf": 0.0}, "Nx=8": {"is": 0.1, "bf": 0.0}}


def test_card_resistor_sigma_of_sg13g2_by_hand():
    # 0.5 x 14.67 um: drawn width 0.506, effective 0.512; heads of 35 / 0.5 ohm, body 260 x 14.67 / 0.512
    body_sigma = math.sqrt((0.015 / math.sqrt(0.506 * 14.67)) ** 2 + (0.01 / math.sqrt(14.67) / 0.512) ** 2
                           + (0.01 / math.sqrt(0.506) / 14.67) ** 2)
    body = 260 * 14.67 / 0.512
    card = matching.card_coefficients("sg13g2")
    assert card.resistor_sigma(load_kit("sg13g2"), 0.5, 14.67) == pytest.approx(body / (body + 140) * body_sigma,
                                                                                  rel=1e-9)


@pytest.mark.parametrize("name, changes, message", [
    ("sky130", {"card__globals": "libs.tech/combined/continuous/nosuch_global.spice"},
     "nosuch_global.spice is not a file"),
    ("sky130", {"card__globals": str(CASES / "matching_globals_missing.spice")},
     "has no parameter sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"),
    ("sky130", {"card__globals": str(CASES / "matching_globals_garbled.spice")}, "4.64o-02 is not a number"),
    ("sky130", {"card__bipolars": "libs.tech/combined/continuous/models_resistors.spice"},
     "has no subcircuit sky130_fd_pr__pnp_05v5_W3p40L3p40"),
    ("sg13g2", {"card__resistors": str(CASES / "matching_rppd_no_smm.lib")}, "smm_rsh is not in the form"),
    ("sg13g2", {"card__mos_beta": "sg13g2_hv_{kind}_nosuch_mm"}, "has no parameter sg13g2_hv_nmos_nosuch_mm"),
])
def test_card_refuses_a_missing_file_or_parameter(name, changes, message):
    with pytest.raises(matching.MatchingError, match=message):
        matching.card_coefficients(kit_with(name, **changes))


# plan, bias and refusals

def test_refuses_the_kit_nokit():
    with pytest.raises(KitError, match="kit 'nokit' is not known; expected one of: sg13g2, sky130"):
        matching.extract("nokit", committed_bias("sky130"), runner=StubRunner())


def test_refuses_a_missing_pdk_root(monkeypatch, cache):
    runner = StubRunner()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        matching.extract("sky130", committed_bias("sky130"), runner=runner)
    assert runner.calls == 0


@pytest.mark.parametrize("key", matching.PLAN_COUNTS)
@pytest.mark.parametrize("count", [0, 1])
def test_refuses_a_plan_with_too_few_samples(key, count):
    with pytest.raises(matching.MatchingError, match=f"{key} = {count}; a sigma needs at least 2 pairs"):
        matching.plan_of(kit_with("sky130", **{key: count}))


def test_takes_a_plan_of_two_pairs():
    plan = matching.plan_of(kit_with("sky130", mos_pairs=2, resistor_pairs=2, bipolar_pairs=2))
    assert plan["mos_pairs"] == 2


@pytest.mark.parametrize("changes, message", [
    ({"fingers": [2, 8, 8]}, "at least 3 different"),
    ({"fingers": [2, 8, 0]}, "at least 3 different"),
    ({"seed": -1}, "seed = -1"),
    ({"corner": "nocorner"}, "corner = 'nocorner'"),
    ({"resistor_ua": 0.0}, "resistor_ua 0.0 is not a positive number"),
    ({"bipolar": []}, "at least 2"),
])
def test_refuses_a_garbled_plan(changes, message):
    with pytest.raises(matching.MatchingError, match=message):
        matching.plan_of(kit_with("sky130", **changes))


def test_refuses_a_diode_line_without_its_node():
    kit = kit_with("sky130")
    kit.data["matching"]["bipolar"][0]["diode"] = "X{name} 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40"
    with pytest.raises(matching.MatchingError, match="has no {node}"):
        matching.plan_of(kit)


def test_bias_of_the_committed_block_by_hand():
    bias = committed_bias("sky130")
    assert bias.pair_ua == pytest.approx(7 * 0.45224389159242984 / 2)
    assert (bias.pair_w_um, bias.load_w_um) == (464.0, 356.0)
    assert bias.bipolar_ua == pytest.approx((1.8159889277750167 / 2, 1.8159889277750167 / 2 / 24))
    assert (bias.unit_um, bias.trim_um) == ((1.41, 5.705), (2.85, 0.51))


def test_bias_of_a_collector_ratio():
    params = json.loads((CELLS / "sky130" / "bandgap.params.json").read_text())
    bias = matching.bias_of(params, {**FIGURES["sky130"], "collector_ratio": 2})
    assert bias.bipolar_ua == pytest.approx((1.8159889277750167 * 2 / 3, 1.8159889277750167 / 3 / 24))


def test_parse_bias_round_trip():
    bias = committed_bias("sky130")
    text = ",".join(f"{name}={'/'.join(map(repr, value)) if isinstance(value, list) else repr(value)}"
                    for name, value in bias.as_dict().items())
    assert matching.parse_bias(text) == bias


@pytest.mark.parametrize("text, message", [
    ("pair_ua=1.5", "lacks pair_w_um"),
    ("pair_ua=abc", "not a number"),
    ("volts=3", "not NAME=VALUE"),
])
def test_parse_bias_refuses_garbled_text(text, message):
    with pytest.raises(matching.MatchingError, match=message):
        matching.parse_bias(text)


@pytest.mark.parametrize("changes, message", [
    ({"pair_ua": 0.0}, "pair_ua 0.0"),
    ({"bipolar_ua": (0.9, 0.9)}, "names a current twice"),
    ({"load_w_um": float("nan")}, "load_w_um nan"),
    ({"bipolar_ua": ()}, "not a list of currents"),
    ({"bipolar_ua": (0.9, -0.04)}, "bipolar_ua -0.04"),
    ({"trim_um": (2.85,)}, "not a \\(w, l\\) pair"),
])
def test_bias_refuses_garbled_values(changes, message):
    values = {**committed_bias("sky130").__dict__, **changes}
    with pytest.raises(matching.MatchingError, match=message):
        matching.Bias(**values)


def test_bias_folder_without_a_report_fails(tmp_path):
    with pytest.raises(matching.MatchingError, match="bandgap.params.json is missing"):
        matching.bias_of_folder(tmp_path)


def sizer_folder(folder, recorded):
    params = json.loads((CELLS / "sky130" / "bandgap.params.json").read_text())
    block = {"figures": FIGURES["sky130"]}
    if recorded is not None:
        block["matching"] = {"bias": recorded}
    (folder / "bandgap.params.json").write_text(json.dumps(params))
    (folder / "sizing.json").write_text(json.dumps({"block": block}))
    return folder


def test_bias_folder_takes_the_bias_that_the_sizer_recorded(tmp_path):
    recorded = {**committed_bias("sky130").as_dict(), "pair_w_um": 428.0, "load_w_um": 376.0}
    bias = matching.bias_of_folder(sizer_folder(tmp_path, recorded))
    assert (bias.pair_w_um, bias.load_w_um) == (428.0, 376.0)
    assert matching.bias_of_folder(sizer_folder(tmp_path, None)) == committed_bias("sky130")


def test_bias_folder_with_a_garbled_recorded_bias_fails(tmp_path):
    recorded = {**committed_bias("sky130").as_dict(), "volts": 3.3}
    with pytest.raises(matching.MatchingError, match="block.matching.bias is garbled"):
        matching.bias_of_folder(sizer_folder(tmp_path, recorded))


def test_pairs_that_draw_no_mismatch_fail(cache):
    with pytest.raises(matching.MatchingError, match="every pair came out the same, so the deck drew no mismatch"):
        matching.extract("sky130", committed_bias("sky130"), runner=StubRunner(spread=0.0))


def test_a_missing_or_garbled_vector_fails(cache):
    def missing(netlist, points, init_lines=()):
        vectors = StubRunner()(netlist, points)[points[0].name]
        vectors.pop(points[0].vectors[-1])
        return {points[0].name: vectors}

    def garbled(netlist, points, init_lines=()):
        vectors = StubRunner()(netlist, points)[points[0].name]
        vectors[points[0].vectors[3]] = np.array([float("nan")])
        return {points[0].name: vectors}

    with pytest.raises(matching.MatchingError, match="returned no vector"):
        matching.extract("sky130", committed_bias("sky130"), runner=missing, cache=False)
    with pytest.raises(matching.MatchingError, match="is not one finite real number"):
        matching.extract("sky130", committed_bias("sky130"), runner=garbled, cache=False)


def test_deck_writes_the_block_device_lines():
    kit = load_kit("sky130")
    text = matching.deck(kit, matching.plan_of(kit), committed_bias("sky130"))
    assert "Xp32_0a n_p32_0a n_p32_0a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=128 l=6 nf=32 " in text
    assert "Xn2_0a n_n2_0a n_n2_0a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=12 nf=2 " in text
    assert "Xru_0a n_ru_0a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=5.705" in text
    assert "Xq0c0_0a 0 b_q0c0 n_q0c0_0a sky130_fd_pr__pnp_05v5_W3p40L3p40" in text
    assert ".option seed" not in text.lower()
    # the pair's groups run at the block pair's current density
    current = committed_bias("sky130").pair_ua / 464.0 * 2 * 4.0
    assert f"Ip2_0a n_p2_0a 0 {current!r}u" in text


@pytest.mark.parametrize("name, base", [("sky130", "0"), ("sg13g2", None)])
def test_block_unit_is_written_as_the_block_writes_it(name, base):
    kit = load_kit(name)
    size = matching.plan_of(kit)["bipolar"][0]
    line = size["diode"].format(name="Q1", node="e1", base=base)
    assert line == kit.diode_lines("Q1", "e1", 1)[0]


def test_table_rows_against_the_figures(cache):
    result = matching.extract("sky130", committed_bias("sky130"), runner=StubRunner())
    text = matching.table(result)
    pmos = result.mos["pmos"]
    row = next(line for line in text.splitlines() if "pfet_g5v0d10v5 L=6 A_VT one device" in line)
    assert row.split()[-1] == f"{pmos.fit.device / pmos.card:.3f}"
    assert f"{pmos.fit.device * 1e3:.2f}" in row
    for label in ("A_VT pair", "unit 1.41 x 5.705 um one unit", "trim 2.85 x 0.51 um pair",
                  "W0p68L0p68 at 0.908 uA VBE one unit", "times sqrt(W L)", "Bartlett p", "sqrt of the area ratio"):
        assert label in text


def test_summary_and_lookup(cache):
    result = matching.extract("sky130", committed_bias("sky130"), runner=StubRunner())
    summary = json.loads(json.dumps(result.summary()))
    assert summary["mos"]["pmos"]["device_v_um"] == result.mos["pmos"].fit.device
    assert summary["bipolar"][0]["label"] == "W3p40L3p40"
    current = committed_bias("sky130").bipolar_ua[1]
    assert result.bipolar_at("W0p68L0p68", current).current_ua == current
    with pytest.raises(matching.MatchingError, match="no bipolar coefficient of W0p68L0p68 at 2 uA"):
        result.bipolar_at("W0p68L0p68", 2.0)


def test_command_refuses_nokit_and_a_missing_bias(capsys, tmp_path):
    assert matching.main(["--kit", "nokit"]) == 1
    assert "kit 'nokit' is not known" in capsys.readouterr().err
    assert matching.main(["--kit", "sky130", "--bias", str(tmp_path)]) == 1
    assert "bandgap.params.json is missing" in capsys.readouterr().err
    assert matching.main(["--kit", "sky130", "--bias", "pair_ua=1"]) == 1
    assert "the bias lacks pair_w_um" in capsys.readouterr().err


# cache

def test_cache_folder_order(monkeypatch, tmp_path):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.delenv("KUNREFSIZER_CACHE", raising=False)
    monkeypatch.delenv("XDG_CACHE_HOME", raising=False)
    assert matching.cache_folder() == tmp_path / "home" / ".cache" / "kunrefsizer"
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "xdg"))
    assert matching.cache_folder() == tmp_path / "xdg" / "kunrefsizer"
    monkeypatch.setenv("KUNREFSIZER_CACHE", str(tmp_path / "own"))
    assert matching.cache_folder() == tmp_path / "own"


def test_second_call_runs_no_ngspice(cache):
    runner = StubRunner()
    first = matching.extract("sky130", committed_bias("sky130"), runner=runner)
    second = matching.extract("sky130", committed_bias("sky130"), runner=runner)
    assert runner.calls == 1
    assert second == first
    assert len(list(cache.glob("matching-sky130-*.json"))) == 1


def test_another_seed_or_bias_runs_again(cache):
    runner = StubRunner()
    bias = committed_bias("sky130")
    matching.extract("sky130", bias, runner=runner)
    matching.extract(kit_with("sky130", seed=12), bias, runner=runner)
    matching.extract("sky130", matching.Bias(**{**bias.__dict__, "pair_ua": 2.0}), runner=runner)
    assert runner.calls == 3


@pytest.mark.parametrize("text", [
    "{not json",
    "",
    json.dumps({"key": "another", "samples": {}}),
])
def test_garbled_cache_file_is_ignored_and_rewritten(cache, text):
    runner = StubRunner()
    first = matching.extract("sky130", committed_bias("sky130"), runner=runner)
    path, = cache.glob("matching-sky130-*.json")
    path.write_text(text)
    again = matching.extract("sky130", committed_bias("sky130"), runner=runner)
    assert runner.calls == 2
    assert again == first
    assert json.loads(path.read_text())["key"] == matching.cache_key_of("sky130", committed_bias("sky130"))


@pytest.mark.parametrize("change", ["short", "nan", "text"])
def test_cache_file_with_garbled_samples_is_ignored(cache, change):
    runner = StubRunner()
    matching.extract("sky130", committed_bias("sky130"), runner=runner)
    path, = cache.glob("matching-sky130-*.json")
    document = json.loads(path.read_text())
    values = document["samples"]["p8"]["a"]
    if change == "short":
        values.pop()
    elif change == "nan":
        values[0] = float("nan")
    else:
        values[0] = "1.0"
    path.write_text(json.dumps(document))
    matching.extract("sky130", committed_bias("sky130"), runner=runner)
    assert runner.calls == 2


def mirror(source, target, changed=()):
    """The folder source rebuilt at target from symbolic links, with each file of changed copied and altered."""
    target.mkdir(parents=True)
    inner = {}
    for path in changed:
        first, *rest = Path(path).parts
        inner.setdefault(first, []).append(Path(*rest) if rest else None)
    for entry in source.iterdir():
        if entry.name not in inner:
            (target / entry.name).symlink_to(entry)
        elif inner[entry.name] == [None]:
            (target / entry.name).write_text(entry.read_text(errors="replace") + "\n* changed for a test\n")
        else:
            mirror(entry, target / entry.name, inner[entry.name])


@pytest.mark.parametrize("name, folder, changed, loaded", [
    ("sky130", "sky130A", "libs.tech/combined/continuous/models_bjt.spice", True),
    ("sky130", "sky130A", "libs.tech/combined/corners/tt/nonfet.spice", True),
    ("sky130", "sky130A", "libs.tech/combined/continuous/parameters_fet_ff.spice", False),
    ("sg13g2", "ihp-sg13g2", "libs.tech/ngspice/models/sg13g2_hbt_mod_mismatch.lib", True),
    ("sg13g2", "ihp-sg13g2", "libs.tech/ngspice/osdi/psp103.osdi", True),
    ("sg13g2", "ihp-sg13g2", "libs.tech/ngspice/models/sg13g2_hbt_stat.lib", False),
])
def test_a_changed_model_file_changes_the_key(monkeypatch, tmp_path, name, folder, changed, loaded):
    source = Path(os.environ["PDK_ROOT"]) / folder
    assert (source / changed).is_file()
    bias = committed_bias(name)
    original = matching.cache_key_of(name, bias)

    # the same files under another root give the same key
    same = tmp_path / "same"
    same.mkdir()
    (same / folder).symlink_to(source)
    monkeypatch.setenv("PDK_ROOT", str(same))
    assert matching.cache_key_of(name, bias) == original

    altered = tmp_path / "altered"
    mirror(source, altered / folder, [changed])
    monkeypatch.setenv("PDK_ROOT", str(altered))
    key = matching.cache_key_of(name, bias)
    assert (key != original) == loaded
    if loaded:
        assert [path for path in key["models"] if key["models"][path] != original["models"][path]] == [
            f"$PDK_ROOT/{folder}/{changed}"]


# extraction in ngspice

def extracted(name, tmp_path_factory):
    """A cold run and a second call that must come from the cache."""
    def refuse(netlist, points, init_lines=()):
        raise AssertionError("the second call ran ngspice")

    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("KUNREFSIZER_CACHE", str(tmp_path_factory.mktemp(f"matching_{name}")))
        first = matching.extract(name, committed_bias(name))
        second = matching.extract(name, committed_bias(name), runner=refuse)
    return first, second


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    return extracted("sky130", tmp_path_factory)


@pytest.fixture(scope="module")
def sg13g2(tmp_path_factory):
    return extracted("sg13g2", tmp_path_factory)


@pytest.fixture(params=["sky130", "sg13g2"])
def either(request):
    return request.getfixturevalue(request.param)


def tolerance(degrees):
    """Four standard errors of a sigma with these degrees of freedom, which must stay under sqrt 2."""
    value = 4 / math.sqrt(2 * degrees)
    assert value < math.sqrt(2) - 1
    return value


def test_mos_coefficients_against_the_card(either):
    result, _ = either
    for kind, item in result.mos.items():
        rel = tolerance(sum(count - 1 for count in item.fit.pairs))
        assert item.fit.device == pytest.approx(item.card, rel=rel), kind
        assert item.fit.pair == pytest.approx(item.card * math.sqrt(2), rel=rel), kind
        assert item.fit.scales, kind


def test_resistor_coefficients_against_the_card(either):
    result, _ = either
    for kind, item in result.resistor.items():
        assert item.unit == pytest.approx(item.card_unit, rel=tolerance(item.pairs - 1)), kind


def test_bipolar_coefficients_against_the_card(either):
    result, _ = either
    for item in result.bipolar:
        assert item.unit == pytest.approx(item.card, rel=tolerance(item.pairs - 1)), (item.label, item.current_ua)


def test_cached_figures_are_the_fresh_ones(either):
    first, second = either
    assert second == first
    assert matching.table(second) == matching.table(first)


def test_sg13g2_area_factor_does_not_fall_with_the_emitter_count(sg13g2):
    result, _ = sg13g2
    text = matching.table(result)
    for item in result.scaling:
        assert (item.small, item.large) == ("Nx=1", "Nx=8")
        assert item.expected == pytest.approx(math.sqrt(8))
        # one emitter against eight: the ratio stays within four of its standard errors, 1/sqrt(199), of one
        assert item.ratio == pytest.approx(1.0, rel=4 / math.sqrt(199))
        assert not item.scales
    assert text.count("does not scale with area") == len(result.scaling)


def test_sky130_bipolar_ratio_against_the_card(sky130):
    result, _ = sky130
    for item in result.scaling:
        assert (item.small, item.large) == ("W0p68L0p68", "W3p40L3p40")
        assert item.ratio == pytest.approx(item.card_ratio, rel=4 / math.sqrt(199))
