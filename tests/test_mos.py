import copy
from pathlib import Path

import numpy as np
import pytest

from kunrefsizer import mos, spice
from mos_checks import second_look
from kunrefsizer.equations import BOLTZMANN_OVER_Q, KELVIN
from kunrefsizer.kit import Kit, KitError, load_kit

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def tables(kit):
    return mos.characterise(kit)


def kit_with(kit, **mismatch):
    data = copy.deepcopy(kit.data)
    data["mos"]["mismatch"].update(mismatch)
    return Kit(name=kit.name, data=data)


# second simulation of one bias point

@pytest.mark.parametrize("kind", mos.KINDS)
def test_table_against_a_wider_device(kit, tables, kind):
    length, width, fingers = 1.5, 3 * tables.finger_w_um, 3
    bias = tables.at_gm_id(kind, "tt", length, 12.0)
    current, gm, cgg = second_look(kit, kind, bias.vgs, width, length, fingers)
    assert current == pytest.approx(bias.id_w * width, rel=0.02)
    assert gm / current == pytest.approx(bias.gm_id, rel=0.02)
    assert cgg == pytest.approx(bias.cgg_w * width, rel=0.10)


# shape of the tables

NFET_SLOPE = ("the kit's nfet_g5v0d10v5 has a weak-inversion slope factor near 2.1 at tt, so its gm/ID tops "
              "out at 17.6 to 18.6/V, below 1/(2 VT) = 19.3/V")


@pytest.mark.parametrize("kind", [pytest.param("nmos", marks=pytest.mark.xfail(strict=True, reason=NFET_SLOPE)),
                                  "pmos"])
def test_weak_inversion_gm_id_between_half_and_whole_inverse_vt(tables, kind):
    vt = BOLTZMANN_OVER_Q * (27.0 + KELVIN)
    for length in tables.lengths_um:
        limit = tables.weak_limit(kind, "tt", length)
        assert 1 / (2 * vt) < limit < 1 / vt, f"{kind} L={length:g} um: {limit:.2f}/V"


@pytest.mark.parametrize("kind", mos.KINDS)
def test_gm_id_falls_above_threshold(tables, kind):
    for length in tables.lengths_um:
        curve = tables.curve(kind, "tt", length)
        above = curve.vgs > curve.vth
        assert np.all(np.diff(curve.gm_id[above]) < 0), f"{kind} L={length:g} um"


def test_monotonic_part_starts_at_the_greatest_value_of_the_falling_run():
    assert mos.monotonic_start([27.5, 17.3, 18.3, 13.0, 5.0]) == 2
    assert mos.monotonic_start([17.3, 27.5, 18.3, 13.0, 5.0]) == 1
    assert mos.monotonic_start([5.0, 13.0, 18.3]) == 2


def test_lookups_agree(tables):
    bias = tables.at_gm_id("pmos", "slow_cold", 3, 10.0)
    again = tables.at_vgs("pmos", "slow_cold", 3.0, bias.vgs)
    assert again.gm_id == pytest.approx(10.0, rel=1e-9)
    assert again.id_w == pytest.approx(bias.id_w, rel=1e-9)


# refused inputs

def test_gm_id_just_past_either_end_is_refused(tables):
    curve = tables.curve("nmos", "tt", 1.5)
    tables.at_gm_id("nmos", "tt", 1.5, curve.weak_limit * 0.999)
    tables.at_gm_id("nmos", "tt", 1.5, curve.strong_end * 1.001)
    with pytest.raises(mos.MosError, match="above the weak-inversion limit"):
        tables.at_gm_id("nmos", "tt", 1.5, curve.weak_limit * 1.001)
    with pytest.raises(mos.MosError, match="below the table"):
        tables.at_gm_id("nmos", "tt", 1.5, curve.strong_end * 0.999)
    for value in (float("nan"), "12", True):
        with pytest.raises(mos.MosError, match="not a number"):
            tables.at_gm_id("nmos", "tt", 1.5, value)


def test_vgs_outside_the_sweep_is_refused(tables):
    tables.at_vgs("pmos", "tt", 0.7, 0.0)
    tables.at_vgs("pmos", "tt", 0.7, 3.3)
    for vgs in (-1e-4, 3.3001):
        with pytest.raises(mos.MosError, match="outside the table, 0 to 3.3 V"):
            tables.at_vgs("pmos", "tt", 0.7, vgs)


@pytest.mark.parametrize("kind, corner, length, named, allowed", [
    ("cmos", "tt", 1.5, "'cmos'", "nmos, pmos"),
    ("nmos", "ss", 1.5, "'ss'", "tt, slow_cold, fast_hot"),
    ("pmos", "tt", 1.0, "length 1 um", "0.5, 0.7, 1.5, 3, 6, 12 um"),
])
def test_unknown_kind_corner_or_length_is_refused(tables, kind, corner, length, named, allowed):
    with pytest.raises(mos.MosError) as error:
        tables.at_gm_id(kind, corner, length, 10.0)
    assert named in str(error.value) and allowed in str(error.value)


def test_kit_without_mos_table_is_refused(kit):
    bare = Kit(name="sky130", data={key: value for key, value in kit.data.items() if key != "mos"})
    with pytest.raises(mos.MosError, match=r"kit 'sky130' has no \[mos\] table; kits with MOS tables: sg13g2, sky130"):
        mos.characterise(bare)
    with pytest.raises(KitError, match="kit 'nokit' is not known; expected one of: sg13g2, sky130"):
        mos.characterise("nokit")


def test_garbled_sweep_is_refused(kit):
    count = 661
    gate = np.linspace(0.0, 3.3, count)
    short = {"mos_tt": {"v(g)": gate[:-1]}}
    with pytest.raises(mos.MosError, match="the gate sweep gave 660 points, 0 to 3.295 V; expected 661"):
        mos.characterise(kit, runner=lambda netlist, points: short)

    point = mos.sweep_point(kit, "tt")
    full = {name: np.ones(count) for name in point.vectors}
    full["v(g)"] = gate
    missing = dict(full)
    del missing[mos.probe(kit, "pmos", "p6", "cgdo")]
    with pytest.raises(mos.MosError, match=r"no vector @m.xp6.msky130_fd_pr__pfet_g5v0d10v5\[cgdo\]"):
        mos.tables_of(kit, "tt", missing)
    cut = dict(full)
    cut[mos.probe(kit, "nmos", "n2", "vth")] = np.ones(count - 1)
    with pytest.raises(mos.MosError, match=r"\[vth\] has 660 values where the sweep has 661"):
        mos.tables_of(kit, "tt", cut)
    broken = dict(full)
    broken[mos.probe(kit, "nmos", "n2", "gds")] = np.full(count, np.nan)
    with pytest.raises(mos.MosError, match=r"\[gds\] holds values that are not finite"):
        mos.tables_of(kit, "tt", broken)
    with pytest.raises(mos.MosError, match="no point mos_tt"):
        mos.characterise(kit, runner=lambda netlist, points: {})


def test_instance_line_sizes_and_limits(kit):
    line = mos.instance_line(kit, "pmos", "m1", "d", "g", "s", "b", 20, 1, 4)
    assert line.endswith("w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145")
    mos.instance_line(kit, "nmos", "m2", "d", "g", "s", "b", 0.84, 0.5, 2)
    with pytest.raises(mos.MosError, match="finger width 0.41 um is below the kit's 0.42 um"):
        mos.instance_line(kit, "nmos", "m2", "d", "g", "s", "b", 0.82, 0.5, 2)
    with pytest.raises(mos.MosError, match="length 0.49 um is below the kit's 0.5 um"):
        mos.instance_line(kit, "pmos", "m3", "d", "g", "s", "b", 5, 0.49)
    with pytest.raises(mos.MosError, match="finger count 0"):
        mos.instance_line(kit, "pmos", "m3", "d", "g", "s", "b", 5, 1, 0)


# mismatch coefficient

def test_mismatch_coefficients_of_the_kit(kit):
    assert mos.vth_mismatch(kit, "nmos") == pytest.approx(8.2e-3, rel=1e-12)
    assert mos.vth_mismatch(kit, "pmos") == pytest.approx(12e-3, rel=1e-12)


def test_mismatch_of_a_missing_file_or_parameter_fails(kit):
    with pytest.raises(KitError, match="nosuch_global.spice not found"):
        mos.vth_mismatch(kit_with(kit, file="libs.tech/combined/continuous/nosuch_global.spice"), "nmos")

    short = kit_with(kit, file=str(CASES / "mos_mismatch_missing.spice"))
    assert mos.vth_mismatch(short, "nmos") == pytest.approx(8.2e-3, rel=1e-12)
    with pytest.raises(mos.MosError, match="has no parameter sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"):
        mos.vth_mismatch(short, "pmos")

    with pytest.raises(mos.MosError, match="= 1.2oo-02 is not a number"):
        mos.vth_mismatch(kit_with(kit, file=str(CASES / "mos_mismatch_garbled.spice")), "pmos")
    with pytest.raises(mos.MosError, match="2 times with different values: 8.200e-03, 9.000e-03"):
        mos.vth_mismatch(kit_with(kit, file=str(CASES / "mos_mismatch_twice.spice")), "nmos")
    with pytest.raises(mos.MosError, match="unknown"):
        mos.vth_mismatch(kit, "unknown")


def test_gds_without_a_second_drain_voltage_is_the_tables(tables):
    assert tables.low_vds_v is None
    at_table = tables.at_id_w("nmos", "tt", 6.0, 0.05e-6).gds_id
    assert tables.gds_id_at("nmos", "tt", 6.0, 0.05e-6, 0.3) == at_table
