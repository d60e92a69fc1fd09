"""VREF over temperature as a small SVG, for the sizing report."""

import jinja2
import numpy as np

WIDTH, HEIGHT = 640, 400
MARGIN = {"left": 70, "right": 20, "top": 30, "bottom": 50}
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad"]

TEMPLATE = jinja2.Template("""<?xml version="1.0" encoding="UTF-8"?>
<svg xmlns="http://www.w3.org/2000/svg" width="{{ width }}" height="{{ height }}" font-family="DejaVu Sans, sans-serif" font-size="12">
<rect width="100%" height="100%" fill="white"/>
<text x="{{ width / 2 }}" y="18" text-anchor="middle">{{ title }}</text>
{% for tick in xticks %}<line x1="{{ tick.at }}" y1="{{ top }}" x2="{{ tick.at }}" y2="{{ bottom }}" stroke="#dddddd"/>
<text x="{{ tick.at }}" y="{{ bottom + 16 }}" text-anchor="middle">{{ tick.label }}</text>
{% endfor %}{% for tick in yticks %}<line x1="{{ left }}" y1="{{ tick.at }}" x2="{{ right }}" y2="{{ tick.at }}" stroke="#dddddd"/>
<text x="{{ left - 6 }}" y="{{ tick.at + 4 }}" text-anchor="end">{{ tick.label }}</text>
{% endfor %}<rect x="{{ left }}" y="{{ top }}" width="{{ right - left }}" height="{{ bottom - top }}" fill="none" stroke="black"/>
<text x="{{ width / 2 }}" y="{{ height - 8 }}" text-anchor="middle">temperature (°C)</text>
<text x="16" y="{{ (top + bottom) / 2 }}" text-anchor="middle" transform="rotate(-90 16 {{ (top + bottom) / 2 }})">VREF (V)</text>
{% for trace in traces %}<path fill="none" stroke="{{ trace.colour }}" stroke-width="1.5"{% if trace.dashed %} stroke-dasharray="5 3"{% endif %} d="{{ trace.points }}"/>
<line x1="{{ left + 10 }}" y1="{{ top + 16 * loop.index }}" x2="{{ left + 34 }}" y2="{{ top + 16 * loop.index }}" stroke="{{ trace.colour }}" stroke-width="1.5"{% if trace.dashed %} stroke-dasharray="5 3"{% endif %}/>
<text x="{{ left + 40 }}" y="{{ top + 4 + 16 * loop.index }}">{{ trace.name }}</text>
{% endfor %}</svg>
""")


def ticks(low, high, count=8):
    step = (high - low) / count
    magnitude = 10 ** np.floor(np.log10(step))
    step = min((factor * magnitude for factor in (1, 2, 2.5, 5, 10) if factor * magnitude >= step))
    first = np.ceil(low / step) * step
    return [float(value) + 0.0 for value in np.arange(first, high + step / 2, step) if low - 1e-12 <= value <= high + 1e-12]


def vref_svg(title, traces):
    """traces: (name, temps, values, dashed) tuples, drawn in order."""
    if not traces:
        raise ValueError("a plot needs at least one trace")
    temps = np.concatenate([np.asarray(trace[1], float) for trace in traces])
    values = np.concatenate([np.asarray(trace[2], float) for trace in traces])
    if not np.all(np.isfinite(temps)) or not np.all(np.isfinite(values)):
        raise ValueError("a trace holds a value that is not a number")
    low_t, high_t = temps.min(), temps.max()
    pad = max(values.max() - values.min(), 1e-4) * 0.1
    low_v, high_v = values.min() - pad, values.max() + pad

    left, right = MARGIN["left"], WIDTH - MARGIN["right"]
    top, bottom = MARGIN["top"], HEIGHT - MARGIN["bottom"]

    def x(temp):
        return left + (temp - low_t) / (high_t - low_t) * (right - left)

    def y(value):
        return bottom - (value - low_v) / (high_v - low_v) * (bottom - top)

    drawn = []
    for index, (name, trace_temps, trace_values, dashed) in enumerate(traces):
        points = "M " + " L ".join(f"{x(t):.1f} {y(v):.1f}" for t, v in zip(trace_temps, trace_values))
        drawn.append({"name": name, "points": points, "dashed": dashed, "colour": COLOURS[index % len(COLOURS)]})
    return TEMPLATE.render(
        title=title, width=WIDTH, height=HEIGHT, left=left, right=right, top=top, bottom=bottom, traces=drawn,
        xticks=[{"at": round(x(value), 1), "label": f"{value:g}"} for value in ticks(low_t, high_t)],
        yticks=[{"at": round(y(value), 1), "label": f"{value:.4f}"} for value in ticks(low_v, high_v)],
    )
