import re
import subprocess

import pytest

from kunrefsizer.kit import load_kit

SIZES = [(1.41, 0.51), (2.85, 0.51), (5.73, 0.51), (1.41, 5.38)]


def test_smallest_bodies_against_hand_figures():
    kit = load_kit("sky130")
    # 787 ohm at 1.41 um and 208 ohm at 5.73 um for L = 0.5 um, heads about a sixth at 1.41 um
    assert kit.resistor_ohm(1.41, 0.5) == pytest.approx(787, abs=1)
    assert kit.resistor_ohm(5.73, 0.5) == pytest.approx(208, abs=1)
    head = 188.2 / (1.41 - 0.056 + 1.41)
    assert 2 * head / kit.resistor_ohm(1.41, 0.5) == pytest.approx(1 / 6, abs=0.01)
    # Magic draws no shorter body than 0.51 um: 2000 ohm/sq adds 7.4 ohm at 1.41 um
    assert kit.smallest_body_ohm(1.41) == pytest.approx(787.3 + 2000 * 0.01 / 1.354, abs=0.5)


def test_resistance_against_ngspice(tmp_path):
    """The kit file's resistance equation agrees with the kit model in ngspice at 27 C."""
    kit = load_kit("sky130")
    lines = ["* resistor equation check", *kit.model_lines("tt")]
    for index, (width, length) in enumerate(SIZES):
        lines.append(f"x{index} n{index} 0 0 {kit.resistor_width_name(width)} l={length}")
        lines.append(f"v{index} n{index} 0 0.01")
    lines += [".control", "op"]
    for index in range(len(SIZES)):
        lines += [f"let ohm{index} = 0.01/(-i(v{index}))", f"print ohm{index}"]
    lines += [".endc", ".end"]
    deck = tmp_path / "resistor.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    values = [float(value) for value in re.findall(r"^ohm\d+ = ([-+0-9.e]+)\s*$", result.stdout, re.M)]
    assert len(values) == len(SIZES), result.stdout
    for (width, length), simulated in zip(SIZES, values):
        assert kit.resistor_ohm(width, length) == pytest.approx(simulated, rel=0.01), (width, length)
