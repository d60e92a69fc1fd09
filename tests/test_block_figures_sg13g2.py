"""The SG13G2 sizer's predicted op-amp figures held against ngspice runs of the committed netlists."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from kunrefsizer import benches, block, mos, spice
from kunrefsizer.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "sg13g2"
SIZING = ROOT / "build" / "sg13g2" / "size" / "sizing.json"
TOLERANCE = block.TOLERANCES
TRIM_MID = (0, 0, 0, 0, 1)
SAMPLES = 40
TAPS = " ".join(f"tap{index}" for index in range(32))


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


@pytest.fixture(scope="module")
def sized():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing; make builds it")
    report = json.loads(SIZING.read_text())
    if not report.get("block"):
        pytest.fail(f"{SIZING} has no block section")
    return report["block"]


@pytest.fixture(scope="module")
def target():
    return json.loads((CELLS / "bandgap.params.json").read_text())["vref"]["target"]


# passive and bipolar sections of each CI corner, as signoff/bandgap_sg13g2.limits.toml names them
PASSIVES = {"tt": "typ", "slow_cold": "wcs", "fast_hot": "bcs"}


def header(kit, corner, mismatch=False):
    """Model lines of a corner as signoff writes them: the HBT and capacitor follow the resistor corner."""
    spec = kit.data["mos"]["corners"][corner]
    folder = kit.pdk_path(kit.data["models"]["folder"])
    suffix = kit.data["models"]["mismatch_suffix"] if mismatch else ""
    passive = "typ" if mismatch else PASSIVES[corner]
    lines = [f"* SG13G2 bandgap figures at {corner}",
             f".lib {folder / 'cornerMOShv.lib'} mos_{spec['process']}{suffix}",
             *(f".lib {folder / library} {part}_{passive}{suffix}"
               for library, part in (("cornerRES.lib", "res"), ("cornerCAP.lib", "cap"), ("cornerHBT.lib", "hbt"))),
             f".temp {spec['temp_c']:g}"]
    return lines, spec


def run(kit, lines, points):
    return spice.run_points("\n".join(lines + [".end"]) + "\n", points, workers=2, init_lines=mos.init_lines(kit))


def block_lines(kit, corner, vdd=None):
    lines, spec = header(kit, corner)
    vdd = spec["vdd"] if vdd is None else vdd
    lines += [f".include {CELLS / 'bandgap.spice'}", f"Vdd vdd 0 {vdd:g}",
              "Xdut vdd 0 vref t0 t1 t2 t3 t4 bandgap", "Cl vref 0 2p"]
    lines += [f"Vt{bit} t{bit} 0 {vdd * level:g}" for bit, level in enumerate(TRIM_MID)]
    return lines


@pytest.fixture(scope="module")
def x_tt(kit):
    point = spice.Point("x", ("op",), ("v(xdut.x)",))
    return float(run(kit, block_lines(kit, "tt", 3.3), [point])["x"]["v(xdut.x)"][0])


def amplifier_lines(kit, target, x_level, mismatch=False):
    """The op-amp with its bias and start-up, loaded by the divider and the core, with a DC servo on INN."""
    lines, _ = header(kit, "tt", mismatch)
    lines += [
        f".include {CELLS / 'bandgap.spice'}",
        "Vdd vdd 0 3.3",
        "Xbias vdd pb nb 0 bandgap_bias",
        "Xamp inp inn out comp pb vdd 0 bandgap_opamp",
        "Xstart vdd out pb nb xs comp 0 bandgap_startup",
        f"Vxs xs 0 {x_level:.6g}",
        "Xdiv out t 0 bandgap_divider",
        f"Xres t xc {TAPS} en 0 bandgap_res_array",
        "Xpnp xc en 0 bandgap_pnp_array",
        "Cl out 0 2p",
        f"Vcm cm 0 {x_level:.6g}",
        "Vin inp cm dc 0 ac 1",
        f"Bservo sv 0 V=v(cm)+(v(out)-{target:.6g})",
    ]
    if mismatch:
        lines.append("Rservo sv inn 1")
    else:
        lines += ["Lservo sv inn 1e9", "Cservo inn 0 1"]
    lines.append(f".nodeset v(out)={target:.6g}")
    return lines


def test_supply_current_at_tt_and_fast_hot(kit, sized):
    for corner, key in (("tt", "supply_tt_ua"), ("fast_hot", "supply_fast_hot_ua")):
        point = spice.Point(corner, ("op",), ("i(vdd)",))
        current = -float(run(kit, block_lines(kit, corner), [point])[corner]["i(vdd)"][0]) * 1e6
        predicted = sized["figures"][key]
        assert abs(predicted / current - 1) <= TOLERANCE["supply"], (corner, predicted, current)


SATURATED = {"MTAIL": [("xamp.xmtail", "pmos")], "MP1, MP2": [("xamp.xmp1", "pmos"), ("xamp.xmp2", "pmos")],
             "MN1, MN2": [("xamp.xmn1", "nmos"), ("xamp.xmn2", "nmos")], "MN3": [("xamp.xmn3", "nmos")],
             "MPU": [("xamp.xmpu", "pmos")], "MB1": [("xbias.xmb1", "nmos")], "MB2": [("xbias.xmb2", "nmos")],
             "MB3": [("xbias.xmb3", "pmos")], "MB4": [("xbias.xmb4", "pmos")]}


def test_saturation_margins_at_ss_cold_low_supply(kit, sized):
    probes = {(instance, parameter): mos.probe(kit, kind, f"dut.{instance}", parameter)
              for devices in SATURATED.values() for instance, kind in devices for parameter in ("vds", "vdsat")}
    point = spice.Point("cold", ("op",), tuple(probes.values()))
    values = run(kit, block_lines(kit, "slow_cold", 2.7), [point])["cold"]
    predicted = {row["device"]: row["margin_v"] for row in sized["saturation_margins"]}
    for device, devices in SATURATED.items():
        for instance, _ in devices:
            vds, vdsat = (abs(float(values[probes[(instance, parameter)]][0])) for parameter in ("vds", "vdsat"))
            margin = vds - vdsat
            assert margin >= kit.data["block"]["headroom_min_v"], (instance, margin)
            assert abs(margin - predicted[device]) <= TOLERANCE["margin_v"], (instance, margin, predicted[device])


def open_loop(kit, target, x_level):
    point = spice.Point("open", ("ac dec 40 1 100meg",), ("frequency", "v(out)", "v(inp)", "v(cm)"))
    values = run(kit, amplifier_lines(kit, target, x_level), [point])["open"]
    return np.real(values["frequency"]), values["v(out)"] / (values["v(inp)"] - values["v(cm)"])


def test_dc_gain(kit, sized, target, x_tt):
    _, gain = open_loop(kit, target, x_tt)
    dc_db = 20 * math.log10(abs(gain[0]))
    assert abs(dc_db - sized["figures"]["dc_gain_db"]) <= TOLERANCE["dc_gain_db"], (dc_db, sized["figures"])


def test_unity_gain_frequency(kit, sized, target, x_tt):
    frequency, gain = open_loop(kit, target, x_tt)
    found = block.crossing(frequency, gain)
    assert found is not None
    predicted = sized["figures"]["unity_gain_hz"]
    assert abs(predicted / found[0] - 1) <= TOLERANCE["unity_gain"], (predicted, found[0])


def test_offset_sigma_from_forty_samples(kit, sized, target, x_tt):
    points = [spice.Point(f"sample_{seed}", ("op",), ("v(inp)", "v(inn)"), seed=seed) for seed in range(1, SAMPLES + 1)]
    values = run(kit, amplifier_lines(kit, target, x_tt, mismatch=True), points)
    offsets = np.array([float(values[point.name]["v(inp)"][0] - values[point.name]["v(inn)"][0]) for point in points])
    assert len(set(np.round(offsets, 12))) == SAMPLES
    sigma = float(np.std(offsets, ddof=1)) * 1e3
    predicted = sized["figures"]["sigma_vos_mv"]
    assert abs(predicted / sigma - 1) <= TOLERANCE["sigma_vos"], (predicted, sigma)


def test_phase_margin_and_loop_gain_in_the_loop_at_tt(kit, sized, tmp_path, monkeypatch):
    # the bench reads its ngspice settings from signoff's .spiceinit, which names the kit's OSDI models
    (tmp_path / ".spiceinit").write_text("\n".join(mos.init_lines(kit)) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines, spec = header(kit, "tt")
    path = tmp_path / "tt.spice"
    path.write_text("\n".join(lines + [".param vdd=3.3"]) + "\n")
    inputs = benches.Inputs(path, CELLS / "bandgap.spice", tmp_path, 3.3, spec["temp_c"])
    _, _, frequency, loop = benches.measure_loop(inputs)
    figures = benches.loop_figures(frequency, loop)
    assert figures.pm_deg >= kit.data["block"]["pm_min_deg"]
    predicted = sized["corners"]["tt"]
    assert abs(figures.pm_deg - predicted["phase_margin_deg"]) <= TOLERANCE["phase_margin_deg"], (
        figures.pm_deg, predicted["phase_margin_deg"])
    assert abs(figures.gain_1k_db - predicted["loop_gain_1khz_db"]) <= TOLERANCE["dc_gain_db"], (
        figures.gain_1k_db, predicted["loop_gain_1khz_db"])
