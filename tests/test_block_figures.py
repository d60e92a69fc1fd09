"""The sizer's predicted op-amp figures held against ngspice runs of the committed netlists."""

import cmath
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kunrefsizer import benches, mos, noise, spice
from kunrefsizer.kit import load_kit

import block_checks as checks

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "sky130"
SIZING = ROOT / "build" / "sky130" / "size" / "sizing.json"
TRIM_MID = (0, 0, 0, 0, 1)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def sized():
    return checks.sized_block(SIZING)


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
    return lines + checks.servo_amplifier(target, 0.68, 0.677, mismatch, nodesets=" v(pb)=2.1 v(nb)=0.8")


# operating points of the block

def test_supply_current_at_tt_and_fast_hot(kit, sized):
    checks.check_supply(kit, sized, run, block_lines)


def test_saturation_margins_at_ss_cold_low_supply(kit, sized):
    checks.check_margins(kit, sized, run, block_lines)


# the op-amp alone

def test_dc_gain_and_unity_gain_frequency(kit, sized, target):
    frequency, gain = checks.open_loop(kit, run, amplifier_lines(kit, target))
    checks.check_dc_gain(sized, gain)
    checks.check_unity_gain(sized, frequency, gain)


def test_offset_sigma_from_forty_samples(kit, sized, target):
    checks.check_offset_sigma(kit, sized, run, amplifier_lines(kit, target, mismatch=True))


# the loop, and the psrr and loop benches against second simulations

def bench_inputs(kit, corner, folder, vdd=None):
    lines, spec = header(kit, corner)
    vdd = spec["vdd"] if vdd is None else vdd
    path = Path(folder) / f"{corner}.spice"
    path.write_text("\n".join(lines + [f".param vdd={vdd:g}"]) + "\n")
    return benches.Inputs(path, CELLS / "bandgap.spice", Path(folder), vdd, spec["temp_c"])


def test_phase_margin_and_loop_gain_in_the_loop_at_tt(kit, sized, tmp_path):
    checks.check_loop_at_tt(kit, sized, bench_inputs(kit, "tt", tmp_path))


def test_loop_figures_do_not_depend_on_the_side_of_the_load(kit, tmp_path):
    inputs = bench_inputs(kit, "tt", tmp_path)
    deck = benches.loop_deck(inputs)
    moved = deck.replace(f"CLOAD oa 0 {benches.LOAD_CAP}", f"CLOAD vref 0 {benches.LOAD_CAP}")
    assert moved != deck
    figures = []
    for name, text in (("oa", deck), ("vref", moved)):
        with benches.Simulator(text, tmp_path / name) as simulator:
            frequency, voltage = benches.ac_run(simulator, "voltage", ("v(oa)", "v(vref)"))
            current = simulator.pool.run([spice.Point("current", (benches.AC_SWEEP,), ("i(vinj)",),
                                                      alter=(("vac", 0.0), ("iac", 1.0)))])["current"]
        loop = benches.middlebrook(voltage["v(oa)"], voltage["v(vref)"], current["i(vinj)"])
        figures.append(benches.loop_figures(frequency, loop))
    assert figures[0].pm_deg == pytest.approx(figures[1].pm_deg, abs=0.1)
    assert figures[0].gain_1k_db == pytest.approx(figures[1].gain_1k_db, abs=0.01)


STEP_S = 1e-6


def step_response(times, values, frequency, interval=2e-9):
    """Transfer function from a step at STEP_S: the DFT of the sampled derivative."""
    uniform = np.arange(STEP_S - interval, times[-1], interval)
    impulse = np.diff(np.interp(uniform, times, values))
    after = uniform[1:] - STEP_S
    return np.array([np.sum(impulse * np.exp(-2j * math.pi * hz * after)) for hz in frequency])


def test_loop_against_steps_in_a_transient_at_tt(kit, tmp_path):
    # Middlebrook's two injections as a 1 mV step and a 100 nA step in transient runs; the
    # phase margin of 77 deg gives no overshoot to read, so the responses are transformed
    inputs = bench_inputs(kit, "tt", tmp_path)
    _, _, frequency, loop = benches.measure_loop(inputs)
    expected = benches.loop_figures(frequency, loop)

    deck = benches.loop_deck(inputs)
    voltage_deck = deck.replace("Vinj vref oa dc 0 ac {vac}", "Vinj vref oa dc 0 pwl(0 0 1u 0 1.001u 1m)")
    current_deck = deck.replace("Iinj 0 vref dc 0 ac {iac}", "Iinj 0 vref dc 0 pwl(0 0 1u 0 1.001u 100n)")
    assert voltage_deck != deck and current_deck != deck
    with benches.Simulator(voltage_deck, tmp_path / "voltage") as simulator:
        voltage = simulator.run(spice.Point("voltage", ("tran 10n 21u",), ("time", "v(oa)", "v(vref)")))
    with benches.Simulator(current_deck, tmp_path / "current") as simulator:
        current = simulator.run(spice.Point("current", ("tran 10n 21u",), ("time", "i(vinj)")))
    band = np.logspace(2.5, 6, 200)
    loop = benches.middlebrook(step_response(voltage["time"], voltage["v(oa)"], band),
                               step_response(voltage["time"], voltage["v(vref)"], band),
                               step_response(current["time"], current["i(vinj)"], band) / 100e-9)
    found = benches.loop_figures(band, loop)
    assert found.pm_deg == pytest.approx(expected.pm_deg, abs=2.0)
    assert found.crossover_hz == pytest.approx(expected.crossover_hz, rel=0.05)
    assert found.gain_1k_db == pytest.approx(expected.gain_1k_db, abs=0.5)


def test_psrr_against_a_ripple_in_a_transient_at_tt(kit, tmp_path):
    inputs = bench_inputs(kit, "tt", tmp_path)
    with benches.Simulator(benches.psrr_deck(inputs), tmp_path / "ac") as simulator:
        benches.operating_point(simulator, inputs.vdd, "psrr")
        frequency, values = benches.ac_run(simulator, "psrr", ("v(vref)",))
    expected = benches.at_frequency(frequency, values["v(vref)"], 1e3)

    # 10 mV at 1 kHz on VDD; the sine and cosine parts of VREF fitted over the last two periods
    ripple = benches.deck(inputs, "psrr: 10 mV ripple", "dc {vdd} sin({vdd} 10m 1k)")
    with benches.Simulator(ripple, tmp_path / "tran") as simulator:
        run = simulator.run(spice.Point("ripple", ("tran 2u 5m",), ("time", "v(vref)")))
    times, vref = run["time"], run["v(vref)"]
    kept = times >= 3e-3
    angle = 2 * math.pi * 1e3 * times[kept]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(angle.size), times[kept] - 4e-3])
    (sine, cosine, _, _), *_ = np.linalg.lstsq(basis, vref[kept], rcond=None)
    found = complex(sine, cosine) / 10e-3
    assert benches.rejection_db(found) == pytest.approx(benches.rejection_db(expected), abs=0.5)
    assert math.degrees(cmath.phase(found / expected)) == pytest.approx(0, abs=5)


def test_noise_bench_against_the_hand_estimate_at_tt(kit, tmp_path):
    # ngspice gives the res_xhigh_po bodies no noise and the fully-on trim switches a negative
    # thermal noise, so the bench reads about a fifth under the hand estimate (doc/bandgap_sky130.md)
    lines = benches.run_noise(bench_inputs(kit, "tt", tmp_path, vdd=3.3))
    printed = dict(line.split(" = ") for line in lines)
    report = json.loads(SIZING.read_text())
    params = json.loads((CELLS / "bandgap.params.json").read_text())
    hand = noise.estimate(kit, report, params)
    ratio = float(printed["vn_uv"]) / (hand["rms_v"] * 1e6)
    assert 0.75 <= ratio <= 1.0, (printed["vn_uv"], hand["rms_v"])
    assert float(printed["nv_1k"]) / (hand["density"](1e3) * 1e9) == pytest.approx(ratio, abs=0.15)
