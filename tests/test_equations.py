import math

import numpy as np
import pytest
import sympy as sp

from kunrefsizer import equations as eq


# worked case of the lecture notes

def test_worked_case_gain_and_vref():
    case = eq.worked_case()
    assert case["gain_ln_n_needed"] == pytest.approx(17.24, abs=0.01)
    assert case["gain_ln_n_chosen"] == pytest.approx(17.2, abs=0.05)
    # the notes round VBE + 17.2 VT to 1.25 V; with VBE = 0.75 V it is 1.196 V
    assert case["vref_300k"] == pytest.approx(1.196, abs=0.002)
    assert 1.19 < case["vref_300k"] < 1.26


def test_vbe_slope_forms():
    values = {eq.VBE: 0.75, eq.m: -1.5, eq.kq: eq.BOLTZMANN_OVER_Q, eq.T: 300.0, eq.VG0: 1.17}
    constant = float(eq.vbe_slope("constant").subs(values))
    ptat = float(eq.vbe_slope("ptat").subs(values))
    # (0.75 - 2.5 VT - 1.17) / 300 and one VT/T less steep with a PTAT current
    assert constant == pytest.approx((0.75 - 2.5 * 0.025852 - 1.17) / 300, rel=1e-3)
    assert ptat - constant == pytest.approx(0.025852 / 300, rel=1e-3)


def test_zero_tc_gain_and_offset_gain():
    gain = eq.zero_tc_gain().subs({eq.slope: -1.5e-3, eq.kq: 0.087e-3, eq.n: 31, eq.ratio: 1})
    assert float(gain) * math.log(31) == pytest.approx(17.24, abs=0.01)
    assert sp.simplify(eq.offset_gain() - eq.gain) == 0


def test_stacked_core_doubles_the_ptat_term():
    stacked = eq.stacked_core_voltage().subs({eq.VOS: 0})
    single = eq.core_voltage()
    assert sp.simplify(stacked - 2 * single) == 0


# curvature model on a made-up VBE(T)

GRID = np.concatenate([np.linspace(-40, 27, 15), np.linspace(27, 125, 21)[1:]])


def synthetic(vg0=1.16, eta=3.5, vbe0=0.6, temps=GRID):
    kelvin = temps + eq.KELVIN
    reference = 27 + eq.KELVIN
    vbe = vg0 * (1 - kelvin / reference) + vbe0 * kelvin / reference - eta * eq.BOLTZMANN_OVER_Q * kelvin * np.log(
        kelvin / reference)
    dvbe = eq.BOLTZMANN_OVER_Q * kelvin * math.log(24)
    return temps, vbe, dvbe


def test_model_recovers_vg0_eta_and_kq():
    temps, vbe, dvbe = synthetic()
    model = eq.CoreModel(temps, vbe, dvbe, math.log(24))
    assert model.vg0 == pytest.approx(1.16, abs=1e-6)
    assert model.eta == pytest.approx(3.5, abs=1e-4)
    assert model.kq == pytest.approx(eq.BOLTZMANN_OVER_Q, rel=1e-6)


def test_best_gain_balances_the_ends():
    temps, vbe, dvbe = synthetic()
    model = eq.CoreModel(temps, vbe, dvbe, math.log(24))
    best = model.best_gain(-40, 125)
    ends = model.core([-40, 125], best)
    assert ends[0] == pytest.approx(ends[1], abs=2e-5)
    assert model.box_tc(best, -40, 125) < model.box_tc(best * 1.01, -40, 125)
    assert model.box_tc(best, -40, 125) < model.box_tc(best * 0.99, -40, 125)


@pytest.mark.parametrize("broken", ["short", "nan", "falling", "reference"])
def test_model_refuses_bad_characterisation(broken):
    temps, vbe, dvbe = synthetic()
    if broken == "short":
        temps, vbe, dvbe = temps[:3], vbe[:3], dvbe[:3]
    elif broken == "nan":
        vbe = vbe.copy()
        vbe[5] = np.nan
    elif broken == "falling":
        temps = temps[::-1]
    elif broken == "reference":
        temps = temps + 200
    with pytest.raises(ValueError):
        eq.CoreModel(temps, vbe, dvbe, math.log(24))


# box TC

@pytest.mark.parametrize("values", [[1.2, 1.201, 1.199], [1.199, 1.201, 1.2]])
def test_box_tc_either_order(values):
    assert eq.box_tc_ppm(values, 1.2, 165) == pytest.approx(0.002 / (1.2 * 165) * 1e6)


@pytest.mark.parametrize("values, nominal, span", [([1.2], 1.2, 165), ([1.2, float("nan")], 1.2, 165),
                                                   ([1.2, 1.21], 0.0, 165), ([1.2, 1.21], 1.2, 0)])
def test_box_tc_refuses_garbled_input(values, nominal, span):
    with pytest.raises(ValueError):
        eq.box_tc_ppm(values, nominal, span)


def test_offset_tilt():
    # 1 mV offset on 82 mV dVBE with -2.1 mV/K on 1.23 V
    assert eq.offset_tilt_ppm(-2.1e-3, 1e-3, 0.082, 1.23) == pytest.approx(20.8, abs=0.1)
