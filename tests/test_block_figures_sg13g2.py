"""The SG13G2 sizer's predicted op-amp figures held against ngspice runs of the committed netlists."""

import json
from pathlib import Path

import pytest

from kunrefsizer import benches, mos, spice
from kunrefsizer.kit import load_kit

import block_checks as checks

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "sg13g2"
SIZING = ROOT / "build" / "sg13g2" / "size" / "sizing.json"
TRIM_MID = (0, 0, 0, 0, 1)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sg13g2")


@pytest.fixture(scope="module")
def sized():
    return checks.sized_block(SIZING)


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
    lines.append(f".include {CELLS / 'bandgap.spice'}")
    return lines + checks.servo_amplifier(target, x_level, x_level, mismatch, divider=True)


def test_supply_current_at_tt_and_fast_hot(kit, sized):
    checks.check_supply(kit, sized, run, block_lines)


def test_saturation_margins_at_ss_cold_low_supply(kit, sized):
    checks.check_margins(kit, sized, run, block_lines)


def test_dc_gain(kit, sized, target, x_tt):
    _, gain = checks.open_loop(kit, run, amplifier_lines(kit, target, x_tt))
    checks.check_dc_gain(sized, gain)


def test_unity_gain_frequency(kit, sized, target, x_tt):
    checks.check_unity_gain(sized, *checks.open_loop(kit, run, amplifier_lines(kit, target, x_tt)))


def test_offset_sigma_from_forty_samples(kit, sized, target, x_tt):
    checks.check_offset_sigma(kit, sized, run, amplifier_lines(kit, target, x_tt, mismatch=True))


def test_phase_margin_and_loop_gain_in_the_loop_at_tt(kit, sized, tmp_path, monkeypatch):
    # the bench reads its ngspice settings from signoff's .spiceinit, which names the kit's OSDI models
    (tmp_path / ".spiceinit").write_text("\n".join(mos.init_lines(kit)) + "\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    lines, spec = header(kit, "tt")
    path = tmp_path / "tt.spice"
    path.write_text("\n".join(lines + [".param vdd=3.3"]) + "\n")
    checks.check_loop_at_tt(kit, sized, benches.Inputs(path, CELLS / "bandgap.spice", tmp_path, 3.3, spec["temp_c"]))
