"""Predicted spread of VREF at the mid code, untrimmed, and the trimmed TC of the worst of 40 samples."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import core, matching, mos, spice
from .core import CoreSizing
from .equations import KELVIN
from .kit import KitError, load_kit

REFERENCE_C = 27.0
SAMPLES = 40


class SpreadError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """Mismatch coefficients of single devices, from the kit's card or from the tool's own extraction.

    vbe_sigma_mv is sigma(VBE) of one bipolar instance at a fixed emitter current. xti_sigma is
    the sigma of the temperature exponent XTI that the kit draws with IS for one instance, as it
    acts on VBE (zero where the kit draws none).
    """

    pmos_avt_mv_um: float
    nmos_avt_mv_um: float
    unit_sigma: float
    segment_sigma: float
    vbe_sigma_mv: float
    xti_sigma: float = 0.0
    origin: str = "card"

    def __post_init__(self):
        for name in ("pmos_avt_mv_um", "nmos_avt_mv_um", "unit_sigma", "segment_sigma", "vbe_sigma_mv", "xti_sigma"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise SpreadError(f"mismatch coefficient {name} = {value!r} must be a finite number of zero or more")


# the core at 27 C

@dataclass(frozen=True)
class Core:
    """The core at 27 C with the sense tap at one code: resistances in ohms as the tap sees them.

    vt is dVBE/d(ln I) of the bipolar pair, dvbe is VBE(Q1) - VBE(Qn) and slope is d(dvbe)/dT,
    dvbe over 300.15 K where it is not given. Without a divider, top and bottom are zero.
    """

    vt: float
    dvbe: float
    vbe_n: float
    r1: float
    r2: float
    r3: float
    top: float = 0.0
    bottom: float = 0.0
    slope: float | None = None

    @property
    def dvbe_slope(self):
        return self.dvbe / (REFERENCE_C + KELVIN) if self.slope is None else self.slope

    @property
    def off_proportion(self):
        """1/T0 - slope/dvbe, per K, zero where dVBE is proportional to T."""
        return 0.0 if self.slope is None else 1 / (REFERENCE_C + KELVIN) - self.slope / self.dvbe

    @property
    def gain(self):
        return 1 + self.r2 / self.r3

    @property
    def ratio(self):
        """I1/I2."""
        return self.r2 / self.r1

    @property
    def k(self):
        return 1.0 if self.top == 0 else self.bottom / (self.top + self.bottom)

    @property
    def i2(self):
        return self.dvbe / self.r3

    @property
    def core_v(self):
        return self.vbe_n + self.gain * self.dvbe

    @property
    def vref(self):
        return self.core_v / self.k + self.top * self.i2 * (1 + self.ratio)

    def response(self, vos=0.0, r1=0.0, r2=0.0, r3=0.0, top=0.0, bottom=0.0, q1=0.0, qn=0.0):
        """Change of VREF, to first order, for small changes of the core.

        vos is the amplifier's input offset in the sense of the ideal-amplifier deck (X = Y + vos),
        r1 to bottom are relative changes of each resistance, and q1 and qn shift VBE of Q1 and
        of the Qn array at a fixed current, all in volts.
        """
        vt, dvbe = self.vt, self.dvbe
        v12 = self.i2 * self.r2

        # the loop: X = Y + vos, I1 R1 = I2 R2 - vos and I2 R3 = VBE1 - vos - VBEn
        error = vt * (r2 - r1) + q1 - qn - vos * (1 + vt / v12)
        log_i2 = error / dvbe - r3
        log_i1 = log_i2 + r2 - r1 - vos / v12
        core_change = vt * log_i2 + qn + dvbe * (log_i2 + r3) + v12 * (log_i2 + r2)
        if self.top == 0:
            return core_change

        # divider: VREF = V(T) (1 + RDT/RDB) + RDT (I1 + I2)
        i1 = self.ratio * self.i2
        return (core_change / self.k + self.core_v * self.top / self.bottom * (top - bottom)
                + self.top * ((i1 + self.i2) * top + i1 * log_i1 + self.i2 * log_i2))

    def constant_part(self, top=0.0, bottom=0.0):
        """Part of the divider's response that does not follow dVBE over temperature, so the trim leaves it."""
        if self.top == 0:
            return 0.0
        return self.core_v * self.top / self.bottom * (top - bottom)

    def offset_gain(self):
        """dVREF/dVOS in magnitude.

        The offset also moves I1/I2 and I2, so on a plain core this is (1 + VT/V12)(G + VT/dVBE)
        with V12 = I2 R2 and G = 1 + R2/R3, 9 % above G on SKY130. On SG13G2 the core current
        in the divider top adds its own part, and the gain is 43 % above G/k.
        """
        return abs(self.response(vos=1.0))


# the design as the prediction needs it

RESISTOR_GROUPS = ("R1", "R2 side", "R3 side", "divider top", "divider bottom")


@dataclass(frozen=True)
class Design:
    """The sized core and op-amp, with the figures that the trimmed TC needs.

    counts gives each resistor group as (coarse units, trim segments). q1_units and qn_units
    are bipolar instances in parallel.
    """

    kit: str
    core: Core
    unit_ohm: float
    segment_ohm: float
    counts: dict
    q1_units: int
    qn_units: int
    pair_area_um2: float
    load_area_um2: float
    load_over_pair_gm: float
    floor_tc_ppm: float
    worst_step: float
    low_c: float = -40.0
    high_c: float = 125.0
    code: int = core.MID_CODE
    sizing: CoreSizing | None = None

    def chain_sigma(self, group, coefficients):
        """Relative sigma of a series chain of independent units and segments."""
        units, segments = self.counts[group]
        total = units * self.unit_ohm + segments * self.segment_ohm
        if total <= 0:
            return 0.0
        variance = (units * (self.unit_ohm * coefficients.unit_sigma) ** 2
                    + segments * (self.segment_ohm * coefficients.segment_sigma) ** 2)
        return math.sqrt(variance) / total


def _pick(data, *path, within=()):
    """data[path[0]][path[1]]...; within names the section that data is, for the messages."""
    value = data
    for index, key in enumerate(path):
        if not isinstance(value, dict) or key not in value or value[key] is None:
            raise SpreadError(f"{'.'.join((*within, *path[:index + 1]))} is missing from the sizer's files")
        value = value[key]
    return value


def _number(data, *path, within=(), positive=True):
    value = _pick(data, *path, within=within)
    name = ".".join((*within, *path))
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpreadError(f"{name} = {value!r} is not a number")
    if positive and value <= 0:
        raise SpreadError(f"{name} = {value!r} must be positive")
    return float(value)


def core_of(kit, sizing, characterisation, vref_v):
    """The core of a sizing at 27 C, with dVBE read back from its simulated VREF.

    dVBE is taken from VREF rather than from its characterised slope times T, because on
    SG13G2 dVBE is not proportional to T: the slope times T gives a value 5 % high at 27 C.
    """
    values = core.Values.of(kit, sizing)
    section = ("characterisation",)
    vbe_n = _number(characterisation, "vbe_n_27_v", within=section)
    ln_ratio = _number(characterisation, "ln_n_ratio", within=section)
    slope = _number(characterisation, "kq_v_per_k", within=section) * ln_ratio
    dvbe = (vref_v - vbe_n / values.divider_ratio()) / values.ptat_gain()
    if not dvbe > 0:
        raise SpreadError(f"VREF {vref_v:.4f} V with VBE(Qn) {vbe_n:.4f} V leaves no dVBE for this sizing")
    top = values.divider_top() if sizing.has_divider else 0.0
    bottom = sizing.divider_bottom * values.unit if sizing.has_divider else 0.0
    return Core(vt=dvbe / ln_ratio, dvbe=dvbe, vbe_n=vbe_n, r1=values.r1(), r2=values.r2_side(),
                r3=values.r3_side(), top=top, bottom=bottom, slope=slope)


def build_design(kit, sizing, characterisation, figures, opamp, vref_v, floor_tc_ppm, worst_step,
                 low_c=-40.0, high_c=125.0):
    """The design at the mid code from the sizer's own objects.

    characterisation is the sizer's summary (sizing.json "characterisation"), figures the
    block's (block.figures), opamp the parameter file's op-amp section, vref_v the refined
    core's simulated VREF and floor_tc_ppm its predicted box TC at tt.
    """
    values = core.Values.of(kit, sizing)
    code = core.MID_CODE
    counts = {"R1": (sizing.r1, 0), "R2 side": (sizing.r2, sizing.segments - code),
              "R3 side": (sizing.r3, code), "divider top": (sizing.divider_top, 0),
              "divider bottom": (sizing.divider_bottom, 0)}
    figure_name, opamp_name = ("block", "figures"), ("opamp",)
    for name, value in (("VREF", vref_v), ("floor TC", floor_tc_ppm), ("worst step", worst_step)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise SpreadError(f"{name} = {value!r} must be a positive number")
    return Design(
        kit=kit.name,
        core=core_of(kit, sizing, characterisation, vref_v),
        unit_ohm=values.unit, segment_ohm=values.segment, counts=counts,
        # the core's decks and schematics place Q1 as one instance and the array as n
        q1_units=1, qn_units=sizing.n,
        pair_area_um2=(_number(opamp, "pair", "w", within=opamp_name)
                       * _number(opamp, "pair", "l", within=opamp_name)),
        load_area_um2=(_number(opamp, "load", "w", within=opamp_name)
                       * _number(opamp, "load", "l", within=opamp_name)),
        load_over_pair_gm=(_number(figures, "load_gm_id", within=figure_name)
                           / _number(figures, "pair_gm_id", within=figure_name)),
        floor_tc_ppm=float(floor_tc_ppm), worst_step=float(worst_step), low_c=float(low_c), high_c=float(high_c),
        code=code, sizing=sizing,
    )


def design_from(report, params):
    """The design at the mid code from the sizer's report (sizing.json) and the parameter file, as loaded JSON."""
    refined = _pick(report, "refined")
    try:
        sizing = CoreSizing(**refined)
    except TypeError as error:
        raise SpreadError(f"refined: {error}") from None
    kit = load_kit(sizing.kit)
    characterisation = _pick(report, "characterisation")
    figures = _pick(report, "block", "figures")
    rows = [row for row in _pick(report, "comparison") if isinstance(row, dict) and row.get("sizing") == "refined"]
    if len(rows) != 1:
        raise SpreadError(f"comparison holds {len(rows)} rows named refined; one is needed")
    row_name = ("comparison", "refined")
    return build_design(kit, sizing, characterisation, figures, _pick(params, "opamp"),
                        vref_v=_number(rows[0], "simulated_vref_v", within=row_name),
                        floor_tc_ppm=_number(rows[0], "predicted_tc_ppm", within=row_name),
                        worst_step=_number(report, "worst_step_fraction"),
                        low_c=_number(report, "request", "low_c", positive=False),
                        high_c=_number(report, "request", "high_c", positive=False))


def load_design(sizing_path, params_path=None):
    """The design from a sizing.json and its parameter file, bandgap.params.json beside it by default."""
    sizing_path = Path(sizing_path)
    params_path = Path(params_path) if params_path else sizing_path.with_name("bandgap.params.json")
    documents = []
    for path in (sizing_path, params_path):
        try:
            documents.append(json.loads(path.read_text()))
        except FileNotFoundError:
            raise SpreadError(f"{path} not found") from None
        except json.JSONDecodeError as error:
            raise SpreadError(f"{path} is not JSON: {error}") from None
    return design_from(*documents)


# prediction

@dataclass(frozen=True)
class Source:
    name: str
    sigma_v: float
    share: float


@dataclass(frozen=True)
class TrimmedTC:
    """Box TC after the 27 C trim of the worst of a count of samples, in ppm/C."""

    samples: int
    worst_factor: float
    tilts: list
    tilt_sigma_ppm: float
    half_step_ppm: float
    floor_ppm: float
    tc_ppm: float
    linear_sum_ppm: float


@dataclass(frozen=True)
class Spread:
    sigma_v: float
    three_sigma_v: float
    sources: list
    vref_v: float
    offset_gain: float
    sigma_vos_mv: float
    coefficients: Coefficients
    trimmed: TrimmedTC | None = None
    code: int = core.MID_CODE

    @property
    def largest(self):
        return max(self.sources, key=lambda source: source.sigma_v)


def expected_largest(samples):
    """Expected largest |z| of a count of standard normal samples."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise SpreadError(f"sample count {samples!r} must be a whole number of one or more")
    # scipy.stats takes about a second to import, and every ngspice worker that the sizer spawns
    # imports the command line again, so it is imported where it is used
    from scipy import integrate, stats

    value, _ = integrate.quad(lambda z: 1 - (2 * stats.norm.cdf(z) - 1) ** samples, 0, np.inf)
    return float(value)


def offset_parts(design, coefficients):
    """sigma(VOS) of the pair and of the load mirror referred to the input, in volts."""
    pair = math.sqrt(2) * coefficients.pmos_avt_mv_um * 1e-3 / math.sqrt(design.pair_area_um2)
    load = (math.sqrt(2) * coefficients.nmos_avt_mv_um * 1e-3 / math.sqrt(design.load_area_um2)
            * design.load_over_pair_gm)
    return pair, load


def _check_design(design):
    if design.q1_units < 1 or design.qn_units < 1:
        raise SpreadError(f"bipolar instances {design.q1_units} and {design.qn_units} must be one or more")
    for name in RESISTOR_GROUPS:
        if name not in design.counts:
            raise SpreadError(f"the design has no resistor group {name}")


def predict(design, coefficients, samples=SAMPLES):
    """sigma of VREF at the mid code, untrimmed, at 27 C and tt, source by source.

    Every source is independent, so the variances add and each share is a share of the variance.
    """
    _check_design(design)
    if not isinstance(coefficients, Coefficients):
        raise SpreadError("coefficients must be a Coefficients")
    body = design.core
    gain = body.offset_gain()
    pair, load = offset_parts(design, coefficients)

    arguments = {"R1": "r1", "R2 side": "r2", "R3 side": "r3", "divider top": "top", "divider bottom": "bottom"}
    entries = [("input pair", gain * pair), ("load mirror", gain * load)]
    for group in RESISTOR_GROUPS:
        units, segments = design.counts[group]
        if units + segments == 0:
            continue
        sensitivity = body.response(**{arguments[group]: 1.0})
        entries.append((group, abs(sensitivity) * design.chain_sigma(group, coefficients)))
    vbe = coefficients.vbe_sigma_mv * 1e-3
    entries.append(("Q1", abs(body.response(q1=1.0)) * vbe / math.sqrt(design.q1_units)))
    entries.append(("Qn array", abs(body.response(qn=1.0)) * vbe / math.sqrt(design.qn_units)))

    sigma = math.sqrt(sum(value ** 2 for _, value in entries))
    if not sigma > 0:
        raise SpreadError("every mismatch coefficient is zero, so there is no spread to share out")
    sources = [Source(name, value, value ** 2 / sigma ** 2) for name, value in entries]
    return Spread(sigma_v=sigma, three_sigma_v=3 * sigma, sources=sources, vref_v=body.vref, offset_gain=gain,
                  sigma_vos_mv=math.hypot(pair, load) * 1e3, coefficients=coefficients,
                  trimmed=trimmed_tc(design, coefficients, samples), code=design.code)


# trimmed TC

def box_with_tilt(floor, tilt):
    """Box of a balanced bow of box floor with a straight tilt of box tilt added.

    The bow's ends stand level, so a small tilt raises only one end's side: the box grows
    by tilt/2 + tilt^2/(16 floor) until the tilt reaches four times the bow, and is the tilt beyond.
    """
    tilt = abs(tilt)
    if floor <= 0 or tilt >= 4 * floor:
        return max(floor, tilt)
    return floor + tilt / 2 + tilt ** 2 / (16 * floor)


def xti_shape(low_c, high_c, points=331):
    """Box, in kelvin, of T ln(T/T0) over the range: the part of an XTI error that a 27 C trim leaves."""
    temps = np.linspace(low_c, high_c, points) + KELVIN
    shape = temps * np.log(temps / (REFERENCE_C + KELVIN))
    return float(np.ptp(shape))


def trimmed_tc(design, coefficients, samples=SAMPLES):
    """Box TC after the trim of the worst of a count of samples.

    The trim cancels the 27 C error with a change of the gain on dVBE, so an error that follows
    dVBE(T) trims out: the resistor ratios and the core current in the divider top. Every other
    error leaves a tilt. The op-amp offset and the divider ratio give errors that are constant
    over temperature. A bipolar draw of area or IS moves VBE in proportion to T, which differs
    from dVBE(T) where dVBE is not proportional to T (5 % at 27 C on SG13G2), and on SKY130 the
    kit draws XTI with IS, which moves VBE by -VT dXTI ln(T/Tnom).

    The tilts are independent and near straight over the range, so their sigmas add in
    quadrature and the worst sample takes the expected largest |z| of the count. The half step
    is bounded rather than normal and adds in full. The tilt then sits on the curvature floor
    by box_with_tilt, and the plain sum of the parts is given beside it as a bound.
    """
    body = design.core
    vref = body.vref
    span = design.high_c - design.low_c
    if not span > 0:
        raise SpreadError(f"temperature range {design.low_c:g} to {design.high_c:g} C must rise")
    kelvin = REFERENCE_C + KELVIN
    # a constant error e at 27 C, trimmed with the gain on dVBE, leaves e (1 - dVBE(T)/dVBE)
    per_volt = body.dvbe_slope / body.dvbe / vref * 1e6

    pair, load = offset_parts(design, coefficients)
    tilts = [("op-amp offset", per_volt * body.offset_gain() * math.hypot(pair, load))]
    if body.top > 0:
        top = design.chain_sigma("divider top", coefficients) * body.constant_part(top=1.0)
        bottom = design.chain_sigma("divider bottom", coefficients) * body.constant_part(bottom=1.0)
        tilts.append(("divider ratio", per_volt * math.hypot(top, bottom)))

    # an error e T/T0 leaves e (T/T0 - dVBE(T)/dVBE), and XTI leaves its T ln(T/T0) part
    proportional = abs(body.off_proportion) / vref * 1e6
    xti = body.vt / kelvin * coefficients.xti_sigma * xti_shape(design.low_c, design.high_c) / (vref * span) * 1e6
    vbe = coefficients.vbe_sigma_mv * 1e-3
    # On SKY130 the two parts of one unit come from one draw, but the first is a few
    # thousandths of the second there, so they are taken as independent.
    bipolar = math.sqrt(sum(body.response(**{name: 1.0}) ** 2 / units * ((proportional * vbe) ** 2 + xti ** 2)
                            for name, units in (("q1", design.q1_units), ("qn", design.qn_units))))
    if bipolar > 0:
        tilts.append(("bipolar draw", bipolar))

    factor = expected_largest(samples)
    tilt_sigma = math.sqrt(sum(value ** 2 for _, value in tilts))
    half_step = per_volt * design.worst_step / 2 * vref
    tilt = factor * tilt_sigma + half_step
    return TrimmedTC(samples=samples, worst_factor=factor, tilts=tilts, tilt_sigma_ppm=tilt_sigma,
                     half_step_ppm=half_step, floor_ppm=design.floor_tc_ppm,
                     tc_ppm=box_with_tilt(design.floor_tc_ppm, tilt), linear_sum_ppm=design.floor_tc_ppm + tilt)


def extracted_coefficients(measured, card):
    """The tool's own coefficients (a matching.Coefficients) in the prediction's form.

    The block's bipolar unit is the kit's first [[matching.bipolar]] size, read at Q1's current.
    The extraction draws no temperature exponent, so the XTI term stays the card's.
    """
    try:
        unit = measured.bipolar_at(measured.bipolar[0].label, measured.bias.bipolar_ua[0])
        return Coefficients(pmos_avt_mv_um=measured.mos["pmos"].fit.device * 1e3,
                            nmos_avt_mv_um=measured.mos["nmos"].fit.device * 1e3,
                            unit_sigma=measured.resistor["unit"].unit, segment_sigma=measured.resistor["trim"].unit,
                            vbe_sigma_mv=unit.unit * 1e3,
                            xti_sigma=card.xti_sigma, origin="extracted")
    except (AttributeError, KeyError, IndexError, TypeError) as error:
        raise SpreadError(f"the extracted coefficients lack {error}") from None


# card coefficients

def card_coefficients(design, runner=None, base=None):
    """Coefficients from the kit's own mismatch card, at the design's units and bias.

    The card's terms are read by matching.card_coefficients. A draw of the bipolar IS or area is
    turned into sigma(VBE) with the core's own dVBE/d(ln I). On SKY130 the PNP's BF draw moves
    the base current, so its share of the emitter current at Q1's current sets how much of it
    reaches VBE. One ngspice point finds that share unless it is given as base (the matching
    extraction measures it).
    """
    kit = load_kit(design.kit)
    sizing = design.sizing
    if sizing is None:
        raise SpreadError("the card coefficients need the design's core sizing")
    card = matching.card_coefficients(kit)
    # the block's unit is the first bipolar size of the kit's [matching] table
    unit = matching.plan_of(kit)["bipolar"][0]
    terms = card.bipolar[unit["label"]]
    vt = design.core.vt

    xti_sigma = 0.0
    if terms["bf"]:
        if base is None:
            base = base_share(kit, q1_current(design), runner)
        elif not 0 < base < 1:
            raise SpreadError(f"the base share {base!r} must lie between 0 and 1")
        # the SKY130 PNP takes XTI as X*(1+mm_is), so the IS draw moves the temperature exponent too
        bjt = kit.pdk_path(kit.data["matching"]["card"]["bipolars"])
        xti = re.search(r"\bxti\s*=\s*'?\s*([0-9.]+)\s*\*\s*\(\s*1\s*\+\s*mm_is\s*\)",
                        matching.subckt_text(bjt, unit["card"]), re.I)
        if not xti:
            raise SpreadError(f"{bjt}: {unit['card']} has no xti of the form X*(1+mm_is)")
        xti_sigma = float(xti[1]) * terms["is"]
    # IS sets the collector current and the ideal base current, so nearly all of IE; the BF
    # draw moves the whole base current (bf and ise both)
    vbe_sigma = vt * math.hypot(terms["is"], (base or 0.0) * terms["bf"]) * 1e3
    return Coefficients(card.vth["pmos"] * 1e3, card.vth["nmos"] * 1e3,
                        card.resistor_sigma(kit, sizing.unit_w, sizing.unit_l),
                        card.resistor_sigma(kit, sizing.trim_w, sizing.trim_l),
                        vbe_sigma, xti_sigma, origin="card")


def base_share(kit, current_a, runner=None):
    """IB/IE of one diode-connected unit at an emitter current, nominal models at tt and 27 C."""
    if not current_a > 0:
        raise SpreadError(f"the base share needs a positive emitter current, got {current_a!r}")
    lines = ["* kunrefsizer base share of one bipolar unit", *kit.model_lines(), ".temp 27",
             f"IQ 0 e {current_a:.6g}", "VB b 0 0", "VC c 0 0", f"XQ c b e {kit.bipolar['device']}", ".end"]
    point = spice.Point("base", ("op",), ("i(vb)", "i(vc)"))
    netlist = "\n".join(lines) + "\n"
    if runner is None:
        results = spice.run_points(netlist, [point], workers=1, init_lines=kit.spiceinit_lines())
    else:
        results = runner(netlist, [point])
    base, collector = (abs(float(results["base"][name][0])) for name in ("i(vb)", "i(vc)"))
    return base / (base + collector)


def q1_current(design):
    body = design.core
    return body.ratio * body.i2


# reports

def text_lines(spread):
    """The prediction as lines of the sizer's text report."""
    trimmed = spread.trimmed
    coefficients = spread.coefficients
    lines = [f"untrimmed spread of VREF at code {spread.code}, 27 C, tt ({coefficients.origin} coefficients)",
             f"  A_VT pmos {coefficients.pmos_avt_mv_um:.2f}, nmos {coefficients.nmos_avt_mv_um:.2f} mV um; "
             f"unit {coefficients.unit_sigma:.3%}, segment {coefficients.segment_sigma:.3%}; "
             f"sigma(VBE) {coefficients.vbe_sigma_mv * 1e3:.1f} uV an instance",
             f"  sigma(VOS) {spread.sigma_vos_mv:.3f} mV, into VREF times {spread.offset_gain:.2f}",
             "  source                  sigma      share"]
    for source in spread.sources:
        lines.append(f"  {source.name:<20s} {source.sigma_v * 1e3:7.3f} mV  {source.share:6.1%}")
    lines.append(f"  total                {spread.sigma_v * 1e3:7.3f} mV, 3 sigma {spread.three_sigma_v * 1e3:.2f} mV "
                 f"({spread.three_sigma_v / spread.vref_v:.2%} of {spread.vref_v:.4f} V)")
    if trimmed is not None:
        lines += ["",
                  f"trimmed TC of the worst of {trimmed.samples} samples (printed, gates nothing)"]
        for name, value in trimmed.tilts:
            lines.append(f"  {name + ' tilt':<26s} {value:6.2f} ppm/C a sigma")
        lines += [f"  tilt, quadrature          {trimmed.tilt_sigma_ppm:6.2f} ppm/C a sigma, worst "
                  f"{trimmed.worst_factor:.2f} sigma",
                  f"  half trim step            {trimmed.half_step_ppm:6.2f} ppm/C",
                  f"  curvature floor at tt     {trimmed.floor_ppm:6.2f} ppm/C",
                  f"  worst trimmed TC          {trimmed.tc_ppm:6.2f} ppm/C on a balanced bow, "
                  f"at most {trimmed.linear_sum_ppm:.2f} (the parts added)"]
    return lines


def to_json(spread):
    trimmed = spread.trimmed
    document = {
        "sigma_v": spread.sigma_v,
        "three_sigma_v": spread.three_sigma_v,
        "sources": [{"name": source.name, "sigma_v": source.sigma_v, "share": source.share}
                    for source in spread.sources],
        "trimmed_tc": None,
    }
    if trimmed is not None:
        document["trimmed_tc"] = {
            "samples": trimmed.samples,
            "worst_factor": trimmed.worst_factor,
            "tilts": [{"name": name, "sigma_ppm": value} for name, value in trimmed.tilts],
            "tilt_sigma_ppm": trimmed.tilt_sigma_ppm,
            "half_step_ppm": trimmed.half_step_ppm,
            "floor_ppm": trimmed.floor_ppm,
            "tc_ppm": trimmed.tc_ppm,
            "linear_sum_ppm": trimmed.linear_sum_ppm,
        }
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kunrefsizer.spread",
                                     description="predicted spread of VREF from the sizer's report and the kit's card")
    parser.add_argument("sizing", help="sizing.json of the sizer")
    parser.add_argument("--params", help="parameter file; bandgap.params.json beside sizing.json by default")
    parser.add_argument("--json", action="store_true", help="print the JSON form")
    args = parser.parse_args(argv)
    try:
        design = load_design(args.sizing, args.params)
        coefficients = card_coefficients(design)
        spread = predict(design, coefficients)
    except (SpreadError, KitError, mos.MosError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(json.dumps(to_json(spread), indent=2) if args.json else "\n".join(text_lines(spread)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
