"""Hand estimate of the noise at VREF from the sizer's report, at tt and 27 C."""

import math
from dataclasses import dataclass

import numpy as np

from . import core
from .equations import BOLTZMANN_OVER_Q, KELVIN

CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12
TEMP_C = 27.0
BAND_HZ = (10.0, 100e3)
POINTS_PER_DECADE = 200

# Flicker facts of the 5 V MOS cards, the same in every bin of models_fet.spice (fnoimod=1).
# Below threshold BSIM4 gives NOIA kT q^2 / (1e10 Cox^2 Weff Leff f^EF) at the gate.
MOS_FLICKER = {
    "pmos": {"noia": 3e40, "ef": 0.88, "tox": 11.75e-9, "wint": 1.2277e-8, "lint": 4.5375e-8},
    "nmos": {"noia": 2.6e41, "ef": 0.89, "tox": 11.6e-9, "wint": 2.1346e-8, "lint": 7.6507e-8},
}

# pnp_05v5 base-current flicker kf Ib^af / f. The current gains are the kit model's at the
# core bias (Q1 near 0.85 uA, one Qn unit near 35 nA), read from the block's operating point.
PNP_KF = 4.9435066e-11
PNP_AF = 1.3018
PNP_BETA = {"q1": 14.2, "qn": 12.0}


# the card facts above are those of these kits' devices
KITS = ("sky130",)


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Contributor:
    """One source at VREF below the loop crossover: white V^2/Hz plus flicker V^2/Hz at 1 Hz."""

    name: str
    white: float
    flicker: float = 0.0
    exponent: float = 1.0

    def density(self, frequency):
        return self.white + self.flicker / np.asarray(frequency, float) ** self.exponent


def _pick(data, *path):
    value = data
    for index, key in enumerate(path):
        if not isinstance(value, dict) or key not in value:
            raise NoiseError(f"{'.'.join(path[:index + 1])} is missing from the sizer's files")
        value = value[key]
    return value


def gate_flicker(kind, width_um, length_um, fingers, kelvin):
    """Weak-inversion flicker of one device at its gate, V^2/Hz at 1 Hz, and its exponent."""
    card = MOS_FLICKER[kind]
    cox = EPSILON_OX / card["tox"]
    weff = width_um * 1e-6 - 2 * fingers * card["wint"]
    leff = length_um * 1e-6 - 2 * card["lint"]
    kt = BOLTZMANN_OVER_Q * CHARGE * kelvin
    return card["noia"] * kt * CHARGE ** 2 / (1e10 * cox ** 2 * weff * leff), card["ef"]


def contributors(kit, report, params, tree_ohm=None, code=core.MID_CODE):
    """Every source the hand estimate counts, referred to VREF through the closed loop."""
    if kit.name not in KITS:
        raise NoiseError(f"the noise estimate knows the device cards of {', '.join(KITS)}, not {kit.name}")
    kelvin = TEMP_C + KELVIN
    vt = BOLTZMANN_OVER_Q * kelvin
    kt = vt * CHARGE
    figures = _pick(report, "block", "figures")
    tt = _pick(report, "block", "corners", "tt")

    # core resistances and branch currents
    sizing = core.CoreSizing(**_pick(report, "refined"))
    values = core.Values.at(kit, sizing, np.array([TEMP_C]))
    r1 = float(values.r1()[0])
    r2 = float(values.r2_side(code)[0])
    r3 = float(values.r3_side(code)[0])
    total = _pick(figures, "core_current_ua") * 1e-6
    ratio = r2 / r1
    i1 = total * ratio / (1 + ratio)
    i2 = total / (1 + ratio)
    re1, ren = vt / i1, vt / i2

    # feedback factors dX/dVREF and dY/dVREF
    beta_x = re1 / (r1 + re1)
    beta_y = (r3 + ren) / (r2 + r3 + ren)
    beta = beta_y - beta_x
    into_input = 1 / beta

    # input pair and load, each device at 2qI as in weak inversion
    half = _pick(params, "opamp", "tail_units") * _pick(figures, "bias_unit_ua") * 1e-6 / 2
    gm_pair = _pick(figures, "pair_gm_id") * half
    gm_load = _pick(figures, "load_gm_id") * half
    shot = 2 * 2 * CHARGE * half / gm_pair ** 2
    pair = _pick(params, "opamp", "pair")
    load = _pick(params, "opamp", "load")
    pair_flicker, pair_ef = gate_flicker("pmos", pair["w"], pair["l"], pair["nf"], kelvin)
    load_flicker, load_ef = gate_flicker("nmos", load["w"], load["l"], load["nf"], kelvin)
    tree = tree_ohm if tree_ohm is not None else _pick(tt, "tree_ohm")

    # bipolar shot noise 2kT re and base-current flicker across re
    units = _pick(params, "pnp", "n")
    base_q1 = i1 / (PNP_BETA["q1"] + 1)
    base_qn = i2 / units / (PNP_BETA["qn"] + 1)

    gain = {"x": (1 - beta_x) * into_input, "y": (1 - beta_y) * into_input}
    return [
        Contributor("R1", 4 * kt * r1 * (beta_x * into_input) ** 2),
        Contributor("R2 and the segments above the tap", 4 * kt * r2 * (beta_y * into_input) ** 2),
        Contributor("R3 and the segments below the tap", 4 * kt * r3 * gain["y"] ** 2),
        Contributor("Q1", 2 * kt * re1 * gain["x"] ** 2, PNP_KF * base_q1 ** PNP_AF * (re1 * gain["x"]) ** 2),
        Contributor("Qn array", 2 * kt * ren * gain["y"] ** 2,
                    units * PNP_KF * base_qn ** PNP_AF * (ren * gain["y"]) ** 2),
        Contributor("input pair", shot * into_input ** 2, 2 * pair_flicker * into_input ** 2, pair_ef),
        Contributor("load mirror", shot * into_input ** 2,
                    2 * load_flicker * (gm_load / gm_pair) ** 2 * into_input ** 2, load_ef),
        Contributor("trim tree", 4 * kt * tree * into_input ** 2),
    ], beta


def closed_loop(report, beta, frequency):
    """|T / (1 + T)|^2 of a one-pole loop with the sizer's DC gain and crossover at tt."""
    tt = _pick(report, "block", "corners", "tt")
    loop_dc = 10 ** (_pick(tt, "dc_gain_db") / 20) * beta
    pole = _pick(tt, "loop_crossover_hz") / loop_dc
    inverse = (1 + 1j * np.asarray(frequency, float) / pole) / loop_dc
    return 1 / np.abs(1 + inverse) ** 2


def estimate(kit, report, params, tree_ohm=None, band=BAND_HZ):
    """Densities at VREF and the rms noise over the band, by contributor and in total."""
    sources, beta = contributors(kit, report, params, tree_ohm)
    low, high = band
    frequency = np.logspace(math.log10(low), math.log10(high),
                            round(POINTS_PER_DECADE * math.log10(high / low)) + 1)
    shape = closed_loop(report, beta, frequency)
    shares = {}
    for source in sources:
        shares[source.name] = float(np.trapezoid(source.density(frequency) * shape, frequency))
    total = sum(shares.values())

    def density(at_hz, name=None):
        picked = [source for source in sources if name in (None, source.name)]
        return math.sqrt(sum(float(source.density(at_hz)) for source in picked)
                         * float(closed_loop(report, beta, at_hz)))

    return {"beta": beta, "sources": sources, "power": shares, "rms_v": math.sqrt(total),
            "density": density, "band_hz": band}


def report_lines(result):
    low, high = result["band_hz"]
    lines = [f"output noise at VREF, {low:g} Hz to {high / 1e3:g} kHz (hand estimate at tt, 27 C)",
             f"  noise gain 1/beta                 {1 / result['beta']:.2f}"]
    for source in result["sources"]:
        density = result["density"](1e3, source.name)
        share = result["power"][source.name] / result["rms_v"] ** 2
        lines.append(f"  {source.name:<34} {density * 1e9:7.0f} nV/rtHz at 1 kHz, {share * 100:4.1f} %")
    lines.append(f"  total                              {result['density'](1e3) * 1e9:7.0f} nV/rtHz at 1 kHz, "
                 f"{result['rms_v'] * 1e6:.1f} uV rms")
    return lines
