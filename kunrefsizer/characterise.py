"""VBE(T) and dVBE(T) of the core's own bipolar pair, simulated at the core's own bias."""

import math
from dataclasses import dataclass

import numpy as np

from . import core, spice
from .equations import BOLTZMANN_OVER_Q, KELVIN, CoreModel

REFERENCE_C = 27.0


@dataclass
class Characterisation:
    temps_c: np.ndarray
    vbe_1: np.ndarray
    vbe_n: np.ndarray
    dvbe: np.ndarray
    ratio: float
    model: CoreModel
    sizing: core.CoreSizing
    code: int

    @property
    def ln_ratio(self):
        return self.model.ln_ratio

    @property
    def kq(self):
        """k/q from the slope of dVBE against T."""
        return self.model.kq

    def slope(self, temp_c=REFERENCE_C):
        """dVBE/dT of Qn at its own PTAT current, in V/K."""
        return self.model.vbe_slope(temp_c)

    def summary(self):
        return {
            "ratio_i1_i2": self.ratio,
            "ln_n_ratio": self.ln_ratio,
            "kq_v_per_k": self.kq,
            "kq_error": self.kq / BOLTZMANN_OVER_Q - 1,
            "vbe_n_27_v": self.model.vbe0,
            "slope_27_v_per_k": self.slope(),
            "vg0_v": self.model.vg0,
            "eta": self.model.eta,
            "vbe_fit_residual_v": self.model.vbe_residual,
            "dvbe_fit_residual_v": self.model.dvbe_residual,
        }


def sweep_points(prefix, low_c, high_c, vectors, reference_c=REFERENCE_C, alter=()):
    """The two half sweeps as runner points, with their temperatures."""
    halves = core.sweeps_from(reference_c, low_c, high_c)
    points = [spice.Point(name=f"{prefix}_{side}", analysis=(command,), vectors=tuple(vectors), alter=tuple(alter))
              for side, (command, _) in zip(("down", "up"), halves)]
    return points, [temps for _, temps in halves]


def joined(results, prefix, names, halves):
    """The temperatures and each named vector of the two half sweeps, joined into one rising curve."""
    temps = core.join_halves(*halves)
    vectors = {}
    for name in names:
        vectors[name] = core.join_halves(results[f"{prefix}_down"][name], results[f"{prefix}_up"][name])
        if vectors[name].shape != temps.shape:
            raise spice.SpiceError(f"{prefix}: {name} has {vectors[name].size} points where the sweep has "
                                   f"{temps.size}")
    return temps, vectors


def characterise(kit, sizing, low_c, high_c, runner, code=core.MID_CODE, resistors="kit"):
    """Simulate Q1 and Qn at the core bias over temperature and fit the curvature model."""
    values = core.Values.of(kit, sizing)
    netlist = core.characterisation_netlist(kit, sizing, code=code, resistors=resistors)
    points, halves = sweep_points("char", low_c, high_c, ("v(x)", "v(en)"))
    results = runner(netlist, points)

    temps, vectors = joined(results, "char", ("v(x)", "v(en)"), halves)
    vbe_1, vbe_n = vectors["v(x)"], vectors["v(en)"]

    ratio = values.collector_ratio(code)
    dvbe = vbe_1 - vbe_n
    model = CoreModel(temps, vbe_n, dvbe, math.log(sizing.n * ratio), reference_c=REFERENCE_C)
    return Characterisation(temps_c=temps, vbe_1=vbe_1, vbe_n=vbe_n, dvbe=dvbe, ratio=ratio, model=model,
                            sizing=sizing, code=code)


def predict_vref(char, kit, sizing, temps_c, code=core.MID_CODE, extra=0.0, card=False):
    """VREF(T) of a sizing, from a characterisation that may have been made at another one.

    The resistors take their heads' and bodies' TCs, as ngspice applies them or, with card,
    as the model card gives them. A collector ratio or an R3 current other than the
    characterised ones shifts dVBE and VBE by VT ln of their ratios.
    """
    temps = np.asarray(temps_c, float)
    kelvin = temps + KELVIN
    values = core.Values.at(kit, sizing, temps, card)
    base = core.Values.at(kit, char.sizing, temps)

    dvbe_base = char.model.dvbe(temps)
    dvbe = dvbe_base + char.kq * kelvin * np.log(values.collector_ratio(code, extra) / char.ratio)

    current = (dvbe / values.r3_side(code)) / (dvbe_base / base.r3_side(char.code))
    vbe_n = char.model.vbe(temps) + char.kq * kelvin * np.log(current)
    return vbe_n / values.divider_ratio() + values.ptat_gain(code, extra) * dvbe
