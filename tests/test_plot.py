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
