import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from kunrefsizer import benches
from kunrefsizer.benches import BenchError

CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "bench_header.spice"
FOUR_KT = 4 * 1.380649e-23 * 300.15


def run_bench(bench, netlist, folder, capsys, *extra):
    code = benches.main([bench, "--header", str(HEADER), "--netlist", str(netlist), "--dir", str(folder), *extra])
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, err


# closed form of the stand-in loop of bench_loop.spice

def stand_in_loop(frequency):
    s = 2j * math.pi * frequency
    amplifier = 2000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    vref_side = 1 / (1 / 2e3 + 1 / 1e6 + 1 / 1e9)
    at_output = 1 / (s * 2e-12 + 1 / vref_side)
    return 0.5 * amplifier * at_output / (at_output + 100)


def stand_in_crossover():
    low, high = 1e3, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(stand_in_loop(middle)) > 1 else (low, middle)
    return low


# psrr and noise of a divider in closed form

def test_psrr_of_a_divider(tmp_path, capsys):
    code, values, err = run_bench("psrr", CASES / "bench_divider.spice", tmp_path, capsys)
    assert code == 0, err
    # VREF / VDD = 1 k / 2.7 k; the 2 pF pole lies at 126 MHz
    for name in ("psrr_10hz_db", "psrr_db", "psrr_10khz_db"):
        assert values[name] == pytest.approx(20 * math.log10(2.7), abs=1e-4)
    assert values["vref_dc"] == pytest.approx(3.3 / 2.7, abs=1e-7)


def test_noise_of_a_divider(tmp_path, capsys):
    code, values, err = run_bench("noise", CASES / "bench_divider.spice", tmp_path, capsys)
    assert code == 0, err
    # 1.7 k in parallel with 1 k at 27 C, flat from 10 Hz to 100 kHz
    density = math.sqrt(FOUR_KT * 1.7e3 * 1e3 / 2.7e3)
    assert values["nv_1k"] == pytest.approx(density * 1e9, rel=1e-4)
    assert values["vn_uv"] == pytest.approx(density * math.sqrt(100e3 - 10) * 1e6, rel=1e-3)


def test_block_that_has_not_started_fails(tmp_path, capsys):
    text = (CASES / "bench_divider.spice").read_text().replace("RBOT VREF VSS 1k", "RBOT VREF VSS 10")
    netlist = tmp_path / "dead.spice"
    netlist.write_text(text)
    for bench in ("psrr", "noise"):
        code, values, err = run_bench(bench, netlist, tmp_path / bench, capsys)
        assert code == 1 and values == {}
        assert "outside 1.15 to 1.3 V, so the block has not started" in err


# loop

def test_loop_of_a_two_pole_stand_in(tmp_path, capsys):
    code, values, err = run_bench("loop", CASES / "bench_loop.spice", tmp_path, capsys)
    assert code == 0, err
    crossover = stand_in_crossover()
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(abs(stand_in_loop(1.0))), abs=1e-3)
    assert values["gain_1k_db"] == pytest.approx(20 * math.log10(abs(stand_in_loop(1e3))), abs=1e-3)
    assert values["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert values["pm_deg"] == pytest.approx(180 + math.degrees(cmath.phase(stand_in_loop(crossover))), abs=0.05)


def test_loop_with_positive_feedback_fails(tmp_path, capsys):
    code, values, err = run_bench("loop", CASES / "bench_loop_positive.spice", tmp_path, capsys)
    assert code == 1 and values == {}
    assert "not positive, so the loop's feedback is positive" in err


def test_loop_takes_sub_cells_from_their_own_files(tmp_path, capsys):
    text = (CASES / "bench_loop.spice").read_text()
    cells = tmp_path / "cells"
    cells.mkdir()
    for block in text.split(".subckt ")[1:]:
        name = block.split()[0]
        (cells / f"{name}.spice").write_text(f"* {name}\n.subckt {block}")
    code, together, err = run_bench("loop", CASES / "bench_loop.spice", tmp_path / "together", capsys)
    assert code == 0, err
    code, apart, err = run_bench("loop", CASES / "bench_loop.spice", tmp_path / "apart", capsys, "--cells", str(cells))
    assert code == 0, err
    assert apart == together
    (cells / "bandgap_trim.spice").unlink()
    code, values, err = run_bench("loop", CASES / "bench_loop.spice", tmp_path / "missing", capsys, "--cells", str(cells))
    assert code == 1 and "bandgap_trim.spice does not exist" in err


def test_flat_netlist_cannot_serve_the_loop(tmp_path, capsys):
    code, values, err = run_bench("loop", CASES / "bench_divider.spice", tmp_path, capsys)
    assert code == 1 and values == {}
    assert "has no .subckt bandgap_bias; the loop bench rebuilds the block from its sub-cells" in err


def test_sub_cell_with_other_ports_fails(tmp_path, capsys):
    text = (CASES / "bench_loop.spice").read_text().replace(".subckt bandgap_opamp INP INN OUT",
                                                          ".subckt bandgap_opamp INN INP OUT")
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(text)
    code, values, err = run_bench("loop", netlist, tmp_path / "run", capsys)
    assert code == 1 and "bandgap_opamp has the ports INN INP OUT" in err


def test_cells_option_belongs_to_the_loop_alone(tmp_path, capsys):
    code, values, err = run_bench("psrr", CASES / "bench_divider.spice", tmp_path, capsys, "--cells", str(tmp_path))
    assert code == 1 and "--cells serves the loop bench alone" in err


FREQUENCY = np.logspace(0, 6, 61)


def one_pole(gain, pole_hz, sign=1):
    return sign * gain / (1 + 1j * FREQUENCY / pole_hz)


def test_loop_figures_of_one_pole_by_hand():
    figures = benches.loop_figures(FREQUENCY, one_pole(100, 100))
    assert figures.crossover_hz == pytest.approx(100 * math.sqrt(100 ** 2 - 1), rel=1e-3)
    assert figures.pm_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.1)
    assert figures.gain_1k_db == pytest.approx(20 * math.log10(100 / math.sqrt(101)), abs=1e-6)


@pytest.mark.parametrize("loop, message", [
    (one_pole(100, 100, sign=-1), "not positive"),
    (one_pole(0.9, 100), "not above 1"),
    (one_pole(1e9, 100), "does not fall through 1"),
])
def test_loop_figures_refuse(loop, message):
    with pytest.raises(BenchError, match=message):
        benches.loop_figures(FREQUENCY, loop)


def test_middlebrook_of_a_loop_with_known_parts():
    # a break with a source impedance a quarter of the load's: Tv = T (1 + a) + a, Ti = T (1 + 1/a) + 1/a
    gain = np.array([100.0, 10.0 - 5j, 0.5j])
    ratio = 0.25
    tv = gain * (1 + ratio) + ratio
    ti = gain * (1 + 1 / ratio) + 1 / ratio
    voltage_oa, voltage_vref = -tv, np.ones(3)
    current = ti / (1 + ti)
    assert benches.middlebrook(voltage_oa, voltage_vref, current) == pytest.approx(gain, rel=1e-12)


def test_at_frequency_by_hand():
    frequency = np.array([100.0, 1e4])
    response = np.array([10.0, 0.1j])
    # halfway in log frequency: magnitude 1, phase 45 deg
    assert benches.at_frequency(frequency, response, 1e3) == pytest.approx(cmath.rect(1, math.pi / 4))
    with pytest.raises(BenchError, match="outside the sweep"):
        benches.at_frequency(frequency, response, 2e4)


def test_rejection_in_both_senses():
    assert benches.rejection_db(0.001) == pytest.approx(60)
    assert benches.rejection_db(-0.001j) == pytest.approx(60)
    assert benches.rejection_db(10) == pytest.approx(-20)
    with pytest.raises(BenchError, match="no supply ripple"):
        benches.rejection_db(0)


BAND = np.logspace(1, 5, 81)


@pytest.mark.parametrize("change, message", [
    (lambda density: density * np.where(BAND > 1e3, -1, 1), "is -1e-08 V/sqrt.Hz. at 1122"),
    (lambda density: np.where(BAND == BAND[3], np.nan, density), "nan"),
    (lambda density: density[:-1], "81 frequencies and 80 densities"),
])
def test_garbled_spectrum_fails(change, message):
    with pytest.raises(BenchError, match=message):
        benches.check_spectrum(BAND, change(np.full(BAND.size, 1e-8)))


def test_spectrum_over_another_band_fails():
    benches.check_spectrum(BAND, np.full(BAND.size, 1e-8))
    with pytest.raises(BenchError, match="swept 10 to 1e.06 Hz, not 10 to 100000 Hz"):
        benches.check_spectrum(np.logspace(1, 6, 81), np.full(81, 1e-8))


def test_psrr_runs_on_the_worker_that_solved_the_point_again(tmp_path, capsys):
    # trim_newton_fails.spice has no operating point from scratch at code 16, so the psrr bench
    # must solve it again from code 15 and run its AC analysis there. Its VREF moves with the
    # supply only through the code, 0.1 * 16 * 3.3 / VDD, so dVREF/dVDD = 0.04 * 5.28 / 3.3**2.
    code, values, err = run_bench("psrr", CASES / "trim_newton_fails.spice", tmp_path, capsys)
    assert code == 0, err
    assert "solving it again from the solution of code 15" in err
    assert values["vref_dc"] == pytest.approx(1.2305, abs=1e-6)
    assert values["psrr_db"] == pytest.approx(-20 * math.log10(0.04 * 5.28 / 3.3 ** 2), abs=0.01)
