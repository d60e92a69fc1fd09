"""Temperature behaviour of the op-amp-looped bandgap core, in sympy.

The forms follow the Bandgap reference lecture notes (Lecture 36, sections
"Bandgap ref.", "I_c variation" and "Opamp offsets") and the Bandgap
references textbook excerpt, Section 11.3 (Equations 11.13 and 11.16).
"""

import math

import numpy as np
import sympy as sp

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15

T, T0, VBE, VBE0, VG0, m, kq, n, ratio, gain, VOS = sp.symbols(
    "T T0 V_BE V_BE0 V_G0 m k_q n r G V_OS", real=True)
slope, delta_slope = sp.symbols("S_BE S_dVBE", real=True)
VT = kq * T


# VBE slope at constant and at PTAT collector current
def vbe_slope(current="constant"):
    """dVBE/dT: (VBE - (4+m)VT - Eg/q)/T at constant current, (3+m) with a PTAT current."""
    order = {"constant": 4, "ptat": 3}[current]
    return (VBE - (order + m) * VT - VG0) / T


def delta_vbe():
    """VT ln(n I1/I2), with r = I1/I2 the collector ratio."""
    return VT * sp.log(n * ratio)


def core_voltage():
    """V(T) = VBE(Qn) + (1 + R2/R3) VT ln(n I1/I2), with gain = 1 + R2/R3."""
    return VBE + gain * delta_vbe()


def zero_tc_gain():
    """Gain 1 + R2/R3 that cancels a VBE slope S_BE with a PTAT slope of k/q ln(n r)."""
    solution = sp.solve(sp.Eq(slope + gain * sp.diff(delta_vbe(), T), 0), gain)
    return solution[0]


def vbe_curve():
    """VBE(T) with a PTAT current, through (T0, VBE0), the (3+m) curvature term included."""
    return VG0 * (1 - T / T0) + VBE0 * T / T0 - (3 + m) * VT * sp.log(T / T0)


def core_curve():
    return vbe_curve() + gain * delta_vbe()


def offset_gain():
    """Input offset reaches V(T) multiplied by 1 + R2/R3 (lecture notes, Opamp offsets)."""
    return sp.diff(VBE + gain * (delta_vbe() - VOS), VOS) * -1


def stacked_core_voltage():
    """Two stacked junctions: 2 VBE + (1 + R2/R3)(2 VT ln(m n) - VOS), with r = m."""
    return 2 * VBE + gain * (2 * VT * sp.log(n * ratio) - VOS)


def offset_tilt_ppm(vbe_slope_v_per_k, offset_v, delta_vbe_v, core_v):
    """TC left after a 27 C trim that cancels an offset with a PTAT gain change."""
    return abs(vbe_slope_v_per_k) * offset_v / delta_vbe_v / core_v * 1e6


# Worked case of the lecture notes
def worked_case():
    """n = 31, R2/R3 = 4 against -1.5 mV/K and 0.087 mV/K at 300 K with VBE = 0.75 V."""
    needed = float(sp.simplify(zero_tc_gain() * sp.log(n * ratio)).subs(
        {slope: -1.5e-3, kq: 0.087e-3, n: 31, ratio: 1}))
    chosen = float((1 + 4) * math.log(31))
    vref = float(core_voltage().subs({VBE: 0.75, gain: needed / math.log(31), kq: BOLTZMANN_OVER_Q,
                                      T: 300.0, n: 31, ratio: 1}))
    return {"gain_ln_n_needed": needed, "gain_ln_n_chosen": chosen, "vref_300k": vref}


# Fits to characterised VBE(T) and dVBE(T)
class CoreModel:
    """VBE(T) and dVBE(T) of the characterised core, and the core voltage they predict.

    VBE is fitted to the curvature form with VG0 and (3+m) free. dVBE is fitted to a
    parabola in T, because the small SG13G2 emitter bends it by a few tenths of a millivolt
    over the range; its slope at the reference gives k/q.
    """

    def __init__(self, temps_c, vbe_n, dvbe, ln_ratio, reference_c=27.0):
        temps = np.asarray(temps_c, float) + KELVIN
        vbe_n = np.asarray(vbe_n, float)
        dvbe = np.asarray(dvbe, float)
        if temps.size < 4 or vbe_n.shape != temps.shape or dvbe.shape != temps.shape:
            raise ValueError("characterisation needs at least four temperatures with one VBE and one dVBE each")
        if not np.all(np.isfinite(vbe_n)) or not np.all(np.isfinite(dvbe)):
            raise ValueError("characterisation holds a value that is not a number")
        if np.any(np.diff(temps) <= 0):
            raise ValueError("characterisation temperatures must rise")
        if not temps[0] <= reference_c + KELVIN <= temps[-1]:
            raise ValueError(f"reference {reference_c} C lies outside the characterised range")

        self.temps_c = temps - KELVIN
        self.reference = reference_c + KELVIN
        self.ln_ratio = ln_ratio

        reference = self.reference
        self.vbe0 = float(np.interp(reference, temps, vbe_n))
        # VBE - VBE0 T/T0 = VG0 (1 - T/T0) - c T ln(T/T0), linear in VG0 and c
        design = np.column_stack([1 - temps / reference, -temps * np.log(temps / reference)])
        target = vbe_n - self.vbe0 * temps / reference
        (self.vg0, self.curvature), *_ = np.linalg.lstsq(design, target, rcond=None)
        self.vbe_residual = float(np.max(np.abs(design @ [self.vg0, self.curvature] - target)))
        self.eta = self.curvature / BOLTZMANN_OVER_Q

        self.dvbe_fit = np.polyfit(temps - reference, dvbe, 2)
        self.dvbe_residual = float(np.max(np.abs(np.polyval(self.dvbe_fit, temps - reference) - dvbe)))
        self.dvbe_slope = float(self.dvbe_fit[1])
        self.kq = self.dvbe_slope / ln_ratio

    def vbe(self, temps_c):
        temps = np.asarray(temps_c, float) + KELVIN
        return (self.vg0 * (1 - temps / self.reference) + self.vbe0 * temps / self.reference
                - self.curvature * temps * np.log(temps / self.reference))

    def dvbe(self, temps_c):
        return np.polyval(self.dvbe_fit, np.asarray(temps_c, float) + KELVIN - self.reference)

    def dvbe_slope_at(self, temp_c):
        return float(np.polyval(np.polyder(self.dvbe_fit), temp_c + KELVIN - self.reference))

    def vbe_slope(self, temp_c):
        temp = temp_c + KELVIN
        return (self.vbe0 - self.vg0) / self.reference - self.curvature * (math.log(temp / self.reference) + 1)

    def first_order_gain(self, temp_c=None):
        """Zero-TC gain from the slopes at one temperature, without the curvature."""
        temp_c = self.reference - KELVIN if temp_c is None else temp_c
        return -self.vbe_slope(temp_c) / self.dvbe_slope_at(temp_c)

    def core(self, temps_c, gain_value):
        return self.vbe(temps_c) + gain_value * self.dvbe(temps_c)

    def box_tc(self, gain_value, low_c, high_c, points=331):
        temps = np.linspace(low_c, high_c, points)
        values = self.core(temps, gain_value)
        nominal = float(self.core([self.reference - KELVIN], gain_value)[0])
        return box_tc_ppm(values, nominal, high_c - low_c)

    def best_gain(self, low_c, high_c):
        """Gain with the least box TC over the range; the curve is concave, so the ends balance."""
        from scipy.optimize import minimize_scalar

        start = self.first_order_gain((low_c + high_c) / 2)
        result = minimize_scalar(lambda g: self.box_tc(g, low_c, high_c), bracket=(start * 0.9, start * 1.1),
                                 options={"xtol": 1e-7})
        return float(result.x)


def box_tc_ppm(values, nominal, span_c):
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("box TC needs at least two finite values")
    if span_c <= 0 or nominal <= 0:
        raise ValueError("box TC needs a rising temperature range and a positive nominal value")
    return float((values.max() - values.min()) / (nominal * span_c) * 1e6)
