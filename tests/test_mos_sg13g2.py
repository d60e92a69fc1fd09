import copy
import math

import numpy as np
import pytest

from kunrefsizer import mos, spice
from mos_checks import second_look
from kunrefsizer.equations import BOLTZMANN_OVER_Q, KELVIN
from kunrefsizer.kit import Kit, KitError, load_kit



@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


@pytest.fixture(scope="module")
def tables(kit):
    return mos.characterise(kit)


def kit_with(kit, **tables):
    data = copy.deepcopy(kit.data)
    for name, value in tables.items():
        if value is None:
            del data["mos"][name]
        else:
            data["mos"][name] = value
    return Kit(name=kit.name, data=data)


def test_sg13g2_is_ready(kit):
    assert mos.ready_kits() == ["sg13g2", "sky130"]
    assert mos.facts(kit)[1]["nmos"] == "sg13_hv_nmos"
    assert list(mos.corner_spec(kit, "slow_cold").values()) == ["ss", -40.0, "high", 2.7]


# PSP names

def test_probe_names_follow_the_parameter_map(kit):
    assert mos.probe(kit, "nmos", "n1", "id") == "@n.xn1.nsg13_hv_nmos[ids]"
    assert mos.probe(kit, "pmos", "P2", "vdsat") == "@n.xp2.nsg13_hv_pmos[vdss]"
    assert mos.probe(kit, "pmos", "p2", "cgso") == "@n.xp2.nsg13_hv_pmos[cgsol]"
    assert mos.probe(kit, "nmos", "dut.xm1", "gm") == "@n.xdut.xm1.nsg13_hv_nmos[gm]"
    assert mos.probe("sky130", "nmos", "n1", "vdsat") == "@m.xn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
    assert "cgbo" not in mos.saved_parameters(kit)
    with pytest.raises(mos.MosError, match="sg13_hv_nmos model gives no operating-point value for cgbo"):
        mos.probe(kit, "nmos", "n1", "cgbo")


@pytest.mark.parametrize("names", ["ids", {"id": 3}, {"vdsat": ["vdss"]}])
def test_garbled_parameter_map_is_refused(kit, names):
    with pytest.raises(mos.MosError, match=r"\[mos.parameters\] must map each parameter to a vector name"):
        mos.probe(kit_with(kit, parameters=names), "nmos", "n1", "id")


def test_instance_line_and_limits(kit):
    line = mos.instance_line(kit, "nmos", "m1", "d", "g", "s", "b", 12, 0.45, 3)
    assert line == "Xm1 d g s b sg13_hv_nmos w=12u l=0.45u ng=3 m=1"
    mos.instance_line(kit, "pmos", "m2", "d", "g", "s", "b", 0.6, 0.4, 2)
    with pytest.raises(mos.MosError, match="length 0.449 um is below the kit's 0.45 um"):
        mos.instance_line(kit, "nmos", "m1", "d", "g", "s", "b", 4, 0.449)
    with pytest.raises(mos.MosError, match="length 0.399 um is below the kit's 0.4 um"):
        mos.instance_line(kit, "pmos", "m2", "d", "g", "s", "b", 4, 0.399)
    with pytest.raises(mos.MosError, match="finger width 0.299 um is below the kit's 0.3 um"):
        mos.instance_line(kit, "pmos", "m2", "d", "g", "s", "b", 0.598, 1, 2)


# tables against a second simulation

@pytest.mark.parametrize("kind", mos.KINDS)
def test_table_against_a_wider_device(kit, tables, kind):
    length, width, fingers = 1.5, 3 * tables.finger_w_um, 3
    bias = tables.at_gm_id(kind, "tt", length, 12.0)
    current, gm, cgg = second_look(kit, kind, bias.vgs, width, length, fingers)
    assert current == pytest.approx(bias.id_w * width, rel=0.02)
    assert gm / current == pytest.approx(bias.gm_id, rel=0.02)
    # 3 % because the table leaves out the gate-bulk overlap and the nmos overlap is not all per finger
    assert cgg == pytest.approx(bias.cgg_w * width, rel=0.03)


# shape of the tables

@pytest.mark.parametrize("kind", mos.KINDS)
def test_weak_inversion_slope_factor(tables, kind):
    vt = BOLTZMANN_OVER_Q * (27.0 + KELVIN)
    for length in tables.lengths_um:
        slope = 1 / (tables.weak_limit(kind, "tt", length) * vt)
        assert 1.2 < slope < 1.6, f"{kind} L={length:g} um: n = {slope:.3f}"


@pytest.mark.parametrize("kind", mos.KINDS)
def test_threshold_moves_with_the_corners(tables, kind):
    vth = {corner: tables.at_gm_id(kind, corner, 1.5, 10.0).vth for corner in tables.corners}
    assert vth["fast_hot"] < vth["tt"] < vth["slow_cold"]


# refused inputs

@pytest.mark.parametrize("table, lacks", [
    ("characterise", "characterise.lengths_um, characterise.finger_w_um, characterise.vds_v, "
                     "characterise.vgs_step_v"),
    ("mismatch", "mismatch.file, mismatch.parameter"),
    ("corners", "corners"),
])
def test_missing_table_is_refused(kit, table, lacks):
    with pytest.raises(mos.MosError, match=rf"kit 'sg13g2': the \[mos\] table lacks {lacks}; "
                                           "kits with MOS tables: sg13g2, sky130"):
        mos.characterise(kit_with(kit, **{table: None}))


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="kit 'nokit' is not known; expected one of: sg13g2, sky130"):
        mos.characterise("nokit")


def test_sweep_without_a_vector_is_refused(kit):
    point = mos.sweep_point(kit, "tt")
    count = round(3.3 / 0.005) + 1
    full = {name: np.ones(count) for name in point.vectors}
    full["v(g)"] = np.linspace(0.0, 3.3, count)
    curves = mos.tables_of(kit, "tt", full)
    assert np.all(curves[("nmos", "tt", 0.45)].cgg_w == 3 / 4)

    del full[mos.probe(kit, "pmos", "p6", "id")]
    with pytest.raises(mos.MosError, match=r"sg13g2 tt: the sweep returned no vector @n.xp6.nsg13_hv_pmos\[ids\]"):
        mos.tables_of(kit, "tt", full)


# mismatch coefficient

def test_mismatch_coefficients_of_the_kit(kit):
    assert mos.vth_mismatch(kit, "nmos") == pytest.approx(7e-3, rel=1e-12)
    assert mos.vth_mismatch(kit, "pmos") == pytest.approx(4.5e-3, rel=1e-12)


def test_mismatch_of_a_missing_or_garbled_parameter_fails(kit, tmp_path):
    renamed = kit_with(kit, mismatch={**kit.data["mos"]["mismatch"], "parameter": "sg13g2_hv_{kind}_delvth_mm"})
    with pytest.raises(mos.MosError, match="has no parameter sg13g2_hv_nmos_delvth_mm"):
        mos.vth_mismatch(renamed, "nmos")

    garbled = tmp_path / "moshv_mismatch.lib"
    garbled.write_text(".param sg13g2_hv_nmos_delvto_mm  = 0.0o7\n")
    with pytest.raises(mos.MosError, match="= 0.0o7 is not a number"):
        mos.vth_mismatch(kit_with(kit, mismatch={**kit.data["mos"]["mismatch"], "file": str(garbled)}), "nmos")


# output conductance at a second drain voltage

def test_deck_has_second_drain_copies_on_sg13g2_only(kit):
    text = mos.deck(kit, "tt")
    assert "Vdn2 dn2 0 0.6" in text and "Vdp2 dp2 0 2.7" in text
    assert "Xn1v dn2 g 0 0 sg13_hv_nmos" in text
    assert "@n.xp6v.nsg13_hv_pmos[gds]" in text
    assert "dn2" not in mos.deck(load_kit("sky130"), "tt")


def test_gds_at_the_device_drain_voltage_against_a_single_device(kit, tables):
    # the pair of the sized block: 140/6 um at 0.46 uA a side, with 0.79 V across it
    id_w = 0.4647e-6 / 4.0
    found = tables.gds_id_at("pmos", "tt", 6.0, id_w, 0.79)
    at_table = tables.at_id_w("pmos", "tt", 6.0, id_w).gds_id
    vgs = tables.at_id_w("pmos", "tt", 6.0, id_w).vgs
    deck = "\n".join(["* one pmos finger at 0.79 V", *mos.model_lines(kit, "tt"), ".temp 27", "Vdd vdd 0 3.3",
                      f"Vg g 0 {3.3 - vgs:.6f}", "Vd d 0 2.51",
                      mos.instance_line(kit, "pmos", "p1", "d", "g", "vdd", "vdd", 4.0, 6.0), ".end"]) + "\n"
    point = spice.Point("op", ("op",), (mos.probe(kit, "pmos", "p1", "gds"), mos.probe(kit, "pmos", "p1", "id")))
    values = spice.run_points(deck, [point], workers=1, init_lines=mos.init_lines(kit))["op"]
    simulated = abs(float(values[point.vectors[0]][0]) / float(values[point.vectors[1]][0]))
    assert found == pytest.approx(simulated, rel=0.1)
    # twice the value at the table's own 1.65 V, which the sizer used before
    assert found > 1.6 * at_table


def test_gds_interpolates_in_log_drain_voltage(kit, tables):
    id_w = 0.05e-6
    high = tables.at_id_w("nmos", "tt", 10.0, id_w).gds_id
    low = tables.gds_id_at("nmos", "tt", 10.0, id_w, 0.6)
    assert tables.gds_id_at("nmos", "tt", 10.0, id_w, 1.65) == pytest.approx(high, rel=1e-9)
    assert tables.gds_id_at("nmos", "tt", 10.0, id_w, math.sqrt(0.6 * 1.65)) == pytest.approx(
        math.sqrt(low * high), rel=1e-9)


@pytest.mark.parametrize("vds", [0.0, -0.5, math.nan, "1"])
def test_gds_at_a_garbled_drain_voltage_fails(tables, vds):
    with pytest.raises(mos.MosError, match="is not a positive number"):
        tables.gds_id_at("nmos", "tt", 10.0, 0.05e-6, vds)


def test_gds_outside_the_second_table_fails(tables):
    with pytest.raises(mos.MosError, match="lies outside the table"):
        tables.gds_id_at("nmos", "tt", 10.0, 1.0, 0.6)
