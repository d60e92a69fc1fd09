"""The sizer's predicted block figures against ngspice, shared by the tests of both kits."""

import json
import math

import numpy as np
import pytest

from kunrefsizer import benches, block, mos, spice

TOLERANCE = block.TOLERANCES
SAMPLES = 40

SATURATED = {"MTAIL": [("xamp.xmtail", "pmos")], "MP1, MP2": [("xamp.xmp1", "pmos"), ("xamp.xmp2", "pmos")],
             "MN1, MN2": [("xamp.xmn1", "nmos"), ("xamp.xmn2", "nmos")], "MN3": [("xamp.xmn3", "nmos")],
             "MPU": [("xamp.xmpu", "pmos")], "MB1": [("xbias.xmb1", "nmos")], "MB2": [("xbias.xmb2", "nmos")],
             "MB3": [("xbias.xmb3", "pmos")], "MB4": [("xbias.xmb4", "pmos")]}


def servo_amplifier(target, xs_v, cm_v, mismatch, divider=False, nodesets=""):
    """The op-amp with its bias and start-up at 3.3 V, loaded by the core (and divider), with a DC servo on INN."""
    top = "t" if divider else "out"
    taps = " ".join(f"tap{index}" for index in range(32))
    lines = [
        "Vdd vdd 0 3.3",
        "Xbias vdd pb nb 0 bandgap_bias",
        "Xamp inp inn out comp pb vdd 0 bandgap_opamp",
        "Xstart vdd out pb nb xs comp 0 bandgap_startup",
        f"Vxs xs 0 {xs_v:.6g}",
        *(["Xdiv out t 0 bandgap_divider"] if divider else []),
        f"Xres {top} xc {taps} en 0 bandgap_res_array",
        "Xpnp xc en 0 bandgap_pnp_array",
        "Cl out 0 2p",
        f"Vcm cm 0 {cm_v:.6g}",
        "Vin inp cm dc 0 ac 1",
        f"Bservo sv 0 V=v(cm)+(v(out)-{target:.6g})",
    ]
    if mismatch:
        lines.append("Rservo sv inn 1")
    else:
        lines += ["Lservo sv inn 1e9", "Cservo inn 0 1"]
    lines.append(f".nodeset v(out)={target:.6g}{nodesets}")
    return lines


def sized_block(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; make builds it")
    report = json.loads(path.read_text())
    if not report.get("block"):
        pytest.fail(f"{path} has no block section")
    return report["block"]


def check_supply(kit, sized, run, block_lines):
    for corner, key in (("tt", "supply_tt_ua"), ("fast_hot", "supply_fast_hot_ua")):
        point = spice.Point(corner, ("op",), ("i(vdd)",))
        current = -float(run(kit, block_lines(kit, corner), [point])[corner]["i(vdd)"][0]) * 1e6
        predicted = sized["figures"][key]
        assert abs(predicted / current - 1) <= TOLERANCE["supply"], (corner, predicted, current)


def check_margins(kit, sized, run, block_lines):
    """VDS past VDSAT of every amplifying transistor at ss, -40 C and 2.7 V."""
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


def open_loop(kit, run, lines):
    """Frequency and OUT over INP - INN of an amplifier deck with its servo on INN."""
    point = spice.Point("open", ("ac dec 40 1 100meg",), ("frequency", "v(out)", "v(inp)", "v(cm)"))
    values = run(kit, lines, [point])["open"]
    return np.real(values["frequency"]), values["v(out)"] / (values["v(inp)"] - values["v(cm)"])


def check_dc_gain(sized, gain):
    dc_db = 20 * math.log10(abs(gain[0]))
    assert abs(dc_db - sized["figures"]["dc_gain_db"]) <= TOLERANCE["dc_gain_db"], (dc_db, sized["figures"])


def check_unity_gain(sized, frequency, gain):
    found = block.crossing(frequency, gain)
    assert found is not None
    predicted = sized["figures"]["unity_gain_hz"]
    assert abs(predicted / found[0] - 1) <= TOLERANCE["unity_gain"], (predicted, found[0])


def check_offset_sigma(kit, sized, run, lines):
    points = [spice.Point(f"sample_{seed}", ("op",), ("v(inp)", "v(inn)"), seed=seed) for seed in range(1, SAMPLES + 1)]
    values = run(kit, lines, points)
    offsets = np.array([float(values[point.name]["v(inp)"][0] - values[point.name]["v(inn)"][0]) for point in points])
    assert len(set(np.round(offsets, 12))) == SAMPLES
    sigma = float(np.std(offsets, ddof=1)) * 1e3
    predicted = sized["figures"]["sigma_vos_mv"]
    assert abs(predicted / sigma - 1) <= TOLERANCE["sigma_vos"], (predicted, sigma)


def check_loop_at_tt(kit, sized, inputs):
    """The loop bench's margin and 1 kHz loop gain against the sizer's at tt."""
    _, _, frequency, loop = benches.measure_loop(inputs)
    figures = benches.loop_figures(frequency, loop)
    assert figures.pm_deg >= kit.data["block"]["pm_min_deg"]
    predicted = sized["corners"]["tt"]
    assert abs(figures.pm_deg - predicted["phase_margin_deg"]) <= TOLERANCE["phase_margin_deg"], (
        figures.pm_deg, predicted["phase_margin_deg"])
    assert abs(figures.gain_1k_db - predicted["loop_gain_1khz_db"]) <= TOLERANCE["dc_gain_db"], (
        figures.gain_1k_db, predicted["loop_gain_1khz_db"])
