import xml.dom.minidom

import numpy as np
import pytest

from kunrefsizer import plot


def test_svg_has_a_path_per_trace_inside_the_box():
    temps = np.linspace(-40, 125, 12)
    text = plot.vref_svg("test", [("a", temps, 1.2 + 1e-5 * temps, False), ("b", temps, 1.2 - 1e-5 * temps, True)])
    document = xml.dom.minidom.parseString(text)
    paths = document.getElementsByTagName("path")
    assert len(paths) == 2
    assert paths[1].getAttribute("stroke-dasharray") and not paths[0].getAttribute("stroke-dasharray")
    for path in paths:
        numbers = [float(word) for word in path.getAttribute("d").replace("M", " ").replace("L", " ").split()]
        xs, ys = numbers[0::2], numbers[1::2]
        assert len(xs) == 12
        assert min(xs) == pytest.approx(plot.MARGIN["left"]) and max(xs) == pytest.approx(plot.WIDTH - plot.MARGIN["right"])
        assert plot.MARGIN["top"] <= min(ys) and max(ys) <= plot.HEIGHT - plot.MARGIN["bottom"]
    # the rising trace goes up the page, which is down in SVG coordinates
    first = [float(word) for word in paths[0].getAttribute("d").replace("M", " ").replace("L", " ").split()]
    assert first[1] > first[-1]


def test_svg_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        plot.vref_svg("test", [])
    with pytest.raises(ValueError):
        plot.vref_svg("test", [("a", [0, 1], [1.2, float("nan")], False)])


def test_ticks_cover_the_range():
    assert plot.ticks(-40, 125) == [-25.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0]
    assert all(1.19 <= value <= 1.21 for value in plot.ticks(1.19, 1.21))


def path_points(path):
    numbers = [float(word) for word in path.getAttribute("d").replace("M", " ").replace("L", " ").split()]
    return numbers[0::2], numbers[1::2]


def test_bode_plot_of_one_pole():
    frequency = np.logspace(0, 6, 61)
    response = 100 / (1 + 1j * frequency / 1e3)
    text = plot.bode_svg("one pole", frequency, response, notes=["pole at 1 kHz"], marks_deg=(-45.0,))
    document = xml.dom.minidom.parseString(text)
    magnitude, phase = document.getElementsByTagName("path")
    for path in (magnitude, phase):
        xs, ys = path_points(path)
        assert len(xs) == 61
        assert xs[0] == pytest.approx(plot.MARGIN["left"]) and xs[-1] == pytest.approx(plot.WIDTH - plot.MARGIN["right"])
        # 1 kHz lies at half of the six decades
        assert xs[30] == pytest.approx((xs[0] + xs[-1]) / 2)
        # both fall with frequency, which is down the page
        assert ys[-1] > ys[0]
    assert max(path_points(magnitude)[1]) < min(path_points(phase)[1])
    labels = [node.firstChild.data for node in document.getElementsByTagName("text")]
    assert {"1", "1k", "1M", "pole at 1 kHz"} <= set(labels)
    dashed = [line for line in document.getElementsByTagName("line") if line.getAttribute("stroke-dasharray")]
    assert len(dashed) == 2


@pytest.mark.parametrize("frequency, response, message", [
    ([1.0, 10.0], [1.0], "matching"),
    ([10.0, 1.0], [1.0, 2.0], "must rise"),
    ([0.0, 1.0], [1.0, 2.0], "positive frequencies"),
    ([1.0, 10.0], [1.0, float("nan")], "finite"),
    ([1.0, 10.0], [1.0, 0.0], "zero"),
])
def test_bode_plot_refuses(frequency, response, message):
    with pytest.raises(ValueError, match=message):
        plot.bode_svg("bad", frequency, response)
