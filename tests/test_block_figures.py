"""The sizer's predicted op-amp figures held against ngspice runs of the committed netlists."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from kunrefsizer import block, mos, spice
from kunrefsizer.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "sky130"
SIZING = ROOT / "build" / "sky130" / "size" / "sizing.json"
TOLERANCE = block.TOLERANCES
TRIM_MID = (0, 0, 0, 0, 1)
SAMPLES = 40


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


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


def includes(*cells):
    return [f".include {CELLS / (cell + '.spice')}" for cell in cells]


def header(kit, corner, mismatch=False):
    spec = kit.data["mos"]["corners"][corner]
    section = spec["process"] + ("_mm" if mismatch else "")
    return [f"* bandgap figures at {corner}", *kit.section_lines(section, "typ" if mismatch else spec["res"]),
            f".temp {spec['temp_c']:g}"], spec


def run(kit, lines, points):
    return spice.run_points("\n".join(lines + [".end"]) + "\n", points, workers=1, init_lines=mos.init_lines(kit))


def block_lines(kit, corner, vdd=None):
    lines, spec = header(kit, corner)
    vdd = spec["vdd"] if vdd is None else vdd
    lines += includes("bandgap_pnp_array", "bandgap_res_array", "bandgap_bias", "bandgap_opamp",
                      "bandgap_startup", "bandgap_trim", "bandgap")
    lines += [f"Vdd vdd 0 {vdd:g}", "Xdut vdd 0 vref t0 t1 t2 t3 t4 bandgap", "Cl vref 0 2p"]
    lines += [f"Vt{bit} t{bit} 0 {vdd * level:g}" for bit, level in enumerate(TRIM_MID)]
    return lines


def amplifier_lines(kit, target, mismatch=False):
    """The op-amp with its bias and start-up, loaded by the core, with a DC servo on INN."""
    lines, _ = header(kit, "tt", mismatch)
    lines += includes("bandgap_pnp_array", "bandgap_res_array", "bandgap_bias", "bandgap_opamp", "bandgap_startup")
    taps = " ".join(f"tap{index}" for index in range(32))
    lines += [
        "Vdd vdd 0 3.3",
        "Xbias vdd pb nb 0 bandgap_bias",
        "Xamp inp inn out comp pb vdd 0 bandgap_opamp",
        "Xstart vdd out pb nb xs comp 0 bandgap_startup",
        "Vxs xs 0 0.68",
        f"Xres out xc {taps} en 0 bandgap_res_array",
        "Xpnp xc en 0 bandgap_pnp_array",
        "Cl out 0 2p",
        "Vcm cm 0 0.677",
        "Vin inp cm dc 0 ac 1",
        f"Bservo sv 0 V=v(cm)+(v(out)-{target:.6g})",
    ]
    if mismatch:
        lines.append("Rservo sv inn 1")
    else:
        lines += ["Lservo sv inn 1e9", "Cservo inn 0 1"]
    lines.append(f".nodeset v(out)={target:.6g} v(pb)=2.1 v(nb)=0.8")
    return lines


def loop_lines(kit, corner):
    """The block's sub-cells with the loop broken between the op-amp output and the resistor array."""
    lines, spec = header(kit, corner)
    vdd = spec["vdd"]
    lines += includes("bandgap_pnp_array", "bandgap_res_array", "bandgap_bias", "bandgap_opamp",
                      "bandgap_startup", "bandgap_trim")
    taps = " ".join(f"tap{index}" for index in range(32))
    lines += [
        ".param vac=1 iac=0",
        f"Vdd vdd 0 {vdd:g}",
        "Xbias vdd pb nb 0 bandgap_bias",
        "Xamp x y oa comp pb vdd 0 bandgap_opamp",
        "Xstart vdd oa pb nb x comp 0 bandgap_startup",
        f"Xtrim {taps} y t0 t1 t2 t3 t4 vdd 0 bandgap_trim",
        f"Xres vref x {taps} en 0 bandgap_res_array",
        "Xpnp x en 0 bandgap_pnp_array",
        "Cl oa 0 2p",
        "Vinj vref oa dc 0 ac {vac}",
        "Iinj 0 vref dc 0 ac {iac}",
    ]
    lines += [f"Vt{bit} t{bit} 0 {vdd * level:g}" for bit, level in enumerate(TRIM_MID)]
    return lines


# operating points of the block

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


# the op-amp alone

def test_dc_gain_and_unity_gain_frequency(kit, sized, target):
    point = spice.Point("open", ("ac dec 40 1 100meg",), ("frequency", "v(out)", "v(inp)", "v(cm)"))
    values = run(kit, amplifier_lines(kit, target), [point])["open"]
    frequency = np.real(values["frequency"])
    gain = values["v(out)"] / (values["v(inp)"] - values["v(cm)"])
    dc_db = 20 * math.log10(abs(gain[0]))
    assert abs(dc_db - sized["figures"]["dc_gain_db"]) <= TOLERANCE["dc_gain_db"], (dc_db, sized["figures"])
    found = block.crossing(frequency, gain)
    assert found is not None
    predicted = sized["figures"]["unity_gain_hz"]
    assert abs(predicted / found[0] - 1) <= TOLERANCE["unity_gain"], (predicted, found[0])


def test_offset_sigma_from_forty_samples(kit, sized, target):
    points = [spice.Point(f"sample_{seed}", ("op",), ("v(inp)", "v(inn)"), seed=seed) for seed in range(1, SAMPLES + 1)]
    values = run(kit, amplifier_lines(kit, target, mismatch=True), points)
    offsets = np.array([float(values[point.name]["v(inp)"][0] - values[point.name]["v(inn)"][0]) for point in points])
    assert len(set(np.round(offsets, 12))) == SAMPLES
    sigma = float(np.std(offsets, ddof=1)) * 1e3
    predicted = sized["figures"]["sigma_vos_mv"]
    assert abs(predicted / sigma - 1) <= TOLERANCE["sigma_vos"], (predicted, sigma)


# the loop

def middlebrook(kit, corner):
    points = [spice.Point("voltage", ("ac dec 40 1 100meg",), ("frequency", "v(oa)", "v(vref)")),
              spice.Point("current", ("ac dec 40 1 100meg",), ("frequency", "i(vinj)"),
                          alter=(("vac", 0.0), ("iac", 1.0)))]
    values = run(kit, loop_lines(kit, corner), points)
    voltage, current = values["voltage"], values["current"]
    tv = -voltage["v(oa)"] / voltage["v(vref)"]
    ti = current["i(vinj)"] / (1 - current["i(vinj)"])
    return np.real(voltage["frequency"]), (tv * ti - 1) / (tv + ti + 2)


def test_phase_margin_in_the_loop_at_tt(kit, sized):
    frequency, loop = middlebrook(kit, "tt")
    assert np.real(loop[0]) > 0
    found = block.crossing(frequency, loop)
    assert found is not None
    margin = 180 + found[1]
    assert margin >= kit.data["block"]["pm_min_deg"]
    assert abs(margin - sized["figures"]["phase_margin_deg"]) <= TOLERANCE["phase_margin_deg"], (
        margin, sized["figures"]["phase_margin_deg"])
