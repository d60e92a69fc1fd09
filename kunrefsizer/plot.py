"""Small SVG plots for the reports: VREF over temperature, and Bode plots of the benches."""

import math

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


# Bode plots

BODE_HEIGHT = 520
PANEL_GAP = 40

BODE_TEMPLATE = jinja2.Template("""<?xml version="1.0" encoding="UTF-8"?>
<svg xmlns="http://www.w3.org/2000/svg" width="{{ width }}" height="{{ height }}" font-family="DejaVu Sans, sans-serif" font-size="12">
<rect width="100%" height="100%" fill="white"/>
<text x="{{ width / 2 }}" y="18" text-anchor="middle">{{ title }}</text>
{% for panel in panels %}{% for tick in xticks %}<line x1="{{ tick.at }}" y1="{{ panel.top }}" x2="{{ tick.at }}" y2="{{ panel.bottom }}" stroke="#dddddd"/>
{% endfor %}{% for tick in panel.yticks %}<line x1="{{ left }}" y1="{{ tick.at }}" x2="{{ right }}" y2="{{ tick.at }}" stroke="#dddddd"/>
<text x="{{ left - 6 }}" y="{{ tick.at + 4 }}" text-anchor="end">{{ tick.label }}</text>
{% endfor %}{% for mark in panel.marks %}<line x1="{{ left }}" y1="{{ mark }}" x2="{{ right }}" y2="{{ mark }}" stroke="#888888" stroke-dasharray="4 3"/>
{% endfor %}<rect x="{{ left }}" y="{{ panel.top }}" width="{{ right - left }}" height="{{ panel.bottom - panel.top }}" fill="none" stroke="black"/>
<text x="16" y="{{ (panel.top + panel.bottom) / 2 }}" text-anchor="middle" transform="rotate(-90 16 {{ (panel.top + panel.bottom) / 2 }})">{{ panel.label }}</text>
<path fill="none" stroke="{{ colour }}" stroke-width="1.5" d="{{ panel.points }}"/>
{% endfor %}{% for tick in xticks %}<text x="{{ tick.at }}" y="{{ bottom + 16 }}" text-anchor="middle">{{ tick.label }}</text>
{% endfor %}<text x="{{ width / 2 }}" y="{{ height - 8 }}" text-anchor="middle">frequency (Hz)</text>
{% for note in notes %}<text x="{{ right - 8 }}" y="{{ panels[0].top + 16 * loop.index }}" text-anchor="end">{{ note }}</text>
{% endfor %}</svg>
""")


def frequency_label(hz):
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k")):
        if hz >= scale:
            return f"{hz / scale:g}{prefix}"
    return f"{hz:g}"


def bode_svg(title, frequency, response, notes=(), marks_db=(0.0,), marks_deg=()):
    """Magnitude in dB over phase in degrees of a complex response, on a log frequency axis."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.size < 2 or frequency.shape != response.shape:
        raise ValueError(f"a Bode plot needs matching frequencies and values, not {frequency.size} and {response.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(frequency <= 0):
        raise ValueError("a Bode plot needs positive frequencies and finite values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies of a Bode plot must rise")
    if np.any(response == 0):
        raise ValueError("a response of zero has no magnitude in dB")
    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))

    left, right = MARGIN["left"], WIDTH - MARGIN["right"]
    top, bottom = MARGIN["top"], BODE_HEIGHT - MARGIN["bottom"]
    split = (top + bottom - PANEL_GAP) / 2
    low_f, high_f = math.log10(frequency[0]), math.log10(frequency[-1])

    def x(hz):
        return left + (math.log10(hz) - low_f) / (high_f - low_f) * (right - left)

    panels = []
    for label, values, marks, panel_top, panel_bottom in (
            ("magnitude (dB)", magnitude, marks_db, top, split),
            ("phase (deg)", phase, marks_deg, split + PANEL_GAP, bottom)):
        low, high = float(values.min()), float(values.max())
        pad = max(high - low, 1.0) * 0.05
        low, high = low - pad, high + pad

        def y(value, low=low, high=high, panel_top=panel_top, panel_bottom=panel_bottom):
            return panel_bottom - (value - low) / (high - low) * (panel_bottom - panel_top)

        panels.append({
            "label": label, "top": panel_top, "bottom": panel_bottom,
            "points": "M " + " L ".join(f"{x(hz):.1f} {y(value):.1f}" for hz, value in zip(frequency, values)),
            "yticks": [{"at": round(y(value), 1), "label": f"{value:g}"} for value in ticks(low, high, 6)],
            "marks": [round(y(mark), 1) for mark in marks if low <= mark <= high],
        })
    decades = range(math.ceil(low_f - 1e-9), math.floor(high_f + 1e-9) + 1)
    return BODE_TEMPLATE.render(
        title=title, width=WIDTH, height=BODE_HEIGHT, left=left, right=right, bottom=bottom, panels=panels,
        colour=COLOURS[0], notes=list(notes),
        xticks=[{"at": round(x(10.0 ** decade), 1), "label": frequency_label(10.0 ** decade)} for decade in decades],
    )
