"""Sizing benches of the bandgap core: the characterisation cell and the ideal-amplifier core.

These benches belong to the tool and are never signed off. The op-amp is an ideal
controlled source, and the refinement adds an ideal trim resistor to R1 and R2.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

SEGMENTS = 31
MID_CODE = 16
AMPLIFIER_GAIN = 1e6
SWEEP_STEP_C = 5.0

# Both benches also hold the zero-current state. This source pushes X out of it
# and is off above 0.3 V, far below any VBE at these currents. It is clamped to 1 uA
# because an unbounded one drives the first Newton steps far negative.
START_UP = "BSTART 0 x I=1e-6*min(1, max(0, 0.3 - v(x))/0.3)"

# A nodeset on both ends of a zero-volt source makes the first step singular, so only
# one node of each such pair is set.
NODESETS = ".nodeset v(x)=0.68 v(en)=0.6 v(y)=0.68 v(t)=1.18"


@dataclass(frozen=True)
class CoreSizing:
    """Counts and sizes of the core; resistor counts are coarse units, trim in segments."""

    kit: str
    n: int
    unit_w: float
    unit_l: float
    r1: int
    r2: int
    r3: int
    trim_w: float
    trim_l: float
    segments: int = SEGMENTS
    divider_top: int = 0
    divider_bottom: int = 0
    dummies: int = 2
    # the collector-ratio option: R1 is the R2 side over this, so Q1 takes this many times I2
    collector: int = 1

    def with_r3(self, units):
        return replace(self, r3=units)

    @property
    def has_divider(self):
        return self.divider_top > 0 and self.divider_bottom > 0


@dataclass(frozen=True)
class Values:
    """Nominal resistances of one sizing, from the kit's model equations, in ohms."""

    unit: float
    segment: float
    sizing: CoreSizing = field(repr=False)

    @classmethod
    def of(cls, kit, sizing):
        return cls(unit=kit.resistor_ohm(sizing.unit_w, sizing.unit_l),
                   segment=kit.resistor_ohm(sizing.trim_w, sizing.trim_l), sizing=sizing)

    @classmethod
    def at(cls, kit, sizing, temps_c, card=False):
        """Resistances over temperature, as arrays, with the heads' and bodies' own TCs."""
        return cls(unit=kit.resistor_ohm(sizing.unit_w, sizing.unit_l, temps_c, card),
                   segment=kit.resistor_ohm(sizing.trim_w, sizing.trim_l, temps_c, card), sizing=sizing)

    def r2_side(self, code=MID_CODE, extra=0.0):
        return self.sizing.r2 * self.unit + (self.sizing.segments - code) * self.segment + extra

    def r3_side(self, code=MID_CODE):
        return self.sizing.r3 * self.unit + code * self.segment

    def r1(self, extra=0.0):
        return self.sizing.r1 * self.unit + extra / self.sizing.collector

    def gain(self, code=MID_CODE, extra=0.0):
        """1 + R2/R3 as the sense tap sees it."""
        return 1 + self.r2_side(code, extra) / self.r3_side(code)

    def collector_ratio(self, code=MID_CODE, extra=0.0):
        """I1/I2, the Q1 branch current over the Qn branch current."""
        return self.r2_side(code, extra) / self.r1(extra)

    def divider_ratio(self):
        if not self.sizing.has_divider:
            return 1.0
        return self.sizing.divider_bottom / (self.sizing.divider_top + self.sizing.divider_bottom)

    def divider_top(self):
        return self.sizing.divider_top * self.unit

    def ptat_gain(self, code=MID_CODE, extra=0.0):
        """Gain of dVBE into VREF: the core gain over k plus the core current in the divider top."""
        ratio = self.collector_ratio(code, extra)
        return (self.gain(code, extra) / self.divider_ratio()
                + self.divider_top() * (1 + ratio) / self.r3_side(code))


class Resistors:
    """Writes resistor bodies either as kit devices or as plain resistors with the model card's TCs.

    The card form splits each body into its two heads and the body, with the TCs that the
    kit's card gives each part, and drops the voltage coefficients.
    """

    def __init__(self, kit, mode):
        if mode not in ("kit", "card"):
            raise ValueError(f"resistor mode must be kit or card, got {mode!r}")
        self.kit = kit
        self.mode = mode
        self.count = 0

    def models(self):
        if self.mode == "kit":
            return []
        res = self.kit.resistor
        return [f".model card_head r tc1={res['head_tc1_card']:.6g} tc2={res['head_tc2_card']:.6g} "
                f"tnom={res['tnom_c']:.6g}",
                f".model card_body r tc1={res['tc1_card']:.6g} tc2={res['tc2_card']:.6g} tnom={res['tnom_c']:.6g}"]

    def body(self, a, b, w, l):
        self.count += 1
        name = f"R{self.count}"
        if self.mode == "kit":
            return self.kit.resistor_line(name, a, b, w, l)
        head, body = self.kit.resistor_parts(w, l)
        return (f"R{name}a {a} {name}_head_a card_head r={head:.9g}\n"
                f"R{name}b {name}_head_a {name}_head_b card_body r={body:.9g}\n"
                f"R{name}c {name}_head_b {b} card_head r={head:.9g}")

    def chain(self, prefix, count, start, end, w, l):
        nodes = [start] + [f"{prefix}_{index}" for index in range(1, count)] + [end]
        return [self.body(nodes[index], nodes[index + 1], w, l) for index in range(count)]


def _header(kit, title, corner, mismatch):
    process, res, hbt = corner
    lines = [f"* {title}"]
    lines += kit.model_lines(process=process, res=res, hbt=hbt, mismatch=mismatch)
    return lines


def characterisation_netlist(kit, sizing, corner=("tt", "typ", "typ"), code=MID_CODE, resistors="kit",
                             mismatch=False):
    """Q1 and Qn at the core's own bias: Y follows X, and Q1 takes I1/I2 times the R3 current."""
    values = Values.of(kit, sizing)
    writer = Resistors(kit, resistors)
    lines = _header(kit, "kunrefsizer characterisation of Qn at the core bias", corner, mismatch)
    lines += writer.models()
    lines += [
        f".param ratio={values.collector_ratio(code):.9g}",
        ".temp 27",
        "EFOLLOW y 0 x 0 1",
        "VSENSE y ytop 0",
        "FQ1 0 x VSENSE {ratio}",
    ]
    lines += kit.diode_lines("Q1", "x", 1)
    lines += kit.diode_lines("QN", "en", sizing.n)
    lines += writer.chain("s", code, "ytop", "tap0", sizing.trim_w, sizing.trim_l) if code else ["VTAP ytop tap0 0"]
    lines += writer.chain("r3", sizing.r3, "tap0", "en", sizing.unit_w, sizing.unit_l)
    lines += [START_UP, ".nodeset v(x)=0.68 v(en)=0.6", ".end"]
    return "\n".join(lines) + "\n"


def core_netlist(kit, sizing, corner=("tt", "typ", "typ"), code=MID_CODE, resistors="kit", mismatch=False):
    """The whole core around an ideal amplifier; VREF is v(vref), T is v(t)."""
    writer = Resistors(kit, resistors)
    lines = _header(kit, "kunrefsizer core with an ideal amplifier", corner, mismatch)
    lines += writer.models()
    lines += [
        ".param extra=0 vos=0",
        ".temp 27",
        f"EAMP vref 0 x ysense {AMPLIFIER_GAIN:g}",
        "VOS ysense y {vos}",
    ]

    # output divider, k below one only
    if sizing.has_divider:
        lines += writer.chain("dt", sizing.divider_top, "vref", "t", sizing.unit_w, sizing.unit_l)
        lines += writer.chain("db", sizing.divider_bottom, "t", "0", sizing.unit_w, sizing.unit_l)
    else:
        lines.append("VSHORT vref t 0")

    # R1 and R2 each take the refinement's extra resistance, R1 over the collector ratio
    lines += writer.chain("r1", sizing.r1, "t", "r1end", sizing.unit_w, sizing.unit_l)
    # The extra resistance is a current-controlled source, so that it may be zero or negative.
    r1_extra = "{extra}" if sizing.collector == 1 else f"{{extra/{sizing.collector}}}"
    lines += ["VEXTRA1 r1end r1sense 0", f"HEXTRA1 r1sense x VEXTRA1 {r1_extra}",
              "VEXTRA2 t r2sense 0", "HEXTRA2 r2sense r2top VEXTRA2 {extra}"]
    lines += writer.chain("r2", sizing.r2, "r2top", f"tap{sizing.segments}", sizing.unit_w, sizing.unit_l)
    for index in range(sizing.segments, 0, -1):
        lines.append(writer.body(f"tap{index}", f"tap{index - 1}", sizing.trim_w, sizing.trim_l))
    lines.append(f"VTAP tap{code} y 0")
    lines += writer.chain("r3", sizing.r3, "tap0", "en", sizing.unit_w, sizing.unit_l)

    lines += kit.diode_lines("Q1", "x", 1)
    lines += kit.diode_lines("QN", "en", sizing.n)
    lines += [START_UP, NODESETS, ".end"]
    return "\n".join(lines) + "\n"


def sweep_temps(start_c, stop_c, step_c=SWEEP_STEP_C):
    """Temperatures of an even sweep from start to stop with steps of at most step_c."""
    if start_c == stop_c:
        raise ValueError(f"temperature sweep from {start_c} to {stop_c} C is empty")
    count = max(2, math.ceil(abs(stop_c - start_c) / step_c - 1e-9))
    step = (stop_c - start_c) / count
    return [start_c + index * step for index in range(count + 1)]


def sweep_command(start_c, stop_c, step_c=SWEEP_STEP_C):
    temps = sweep_temps(start_c, stop_c, step_c)
    return f"dc temp {start_c:.12g} {stop_c:.12g} {temps[1] - temps[0]:.12g}"


def sweeps_from(reference_c, low_c, high_c, step_c=SWEEP_STEP_C):
    """The two sweeps that cover low to high, each starting at the reference.

    A sweep that starts at a cold end can settle in a state with both junctions in
    reverse breakdown, so each half starts from the operating point at the reference.
    """
    if not low_c < high_c:
        raise ValueError(f"temperature range {low_c} to {high_c} C must rise")
    if not low_c < reference_c < high_c:
        raise ValueError(f"reference {reference_c} C must lie inside {low_c} to {high_c} C")
    return [(sweep_command(reference_c, end, step_c), sweep_temps(reference_c, end, step_c))
            for end in (low_c, high_c)]


def join_halves(down, up):
    """One rising curve from the two halves of sweeps_from."""
    return np.concatenate([np.asarray(down)[::-1], np.asarray(up)[1:]])
