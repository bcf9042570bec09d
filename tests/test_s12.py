"""hand/s12.py: the solved network of thesis Fig. 3.19 against the thesis' closed forms.

The thesis equations are typed here only, as the reference (equation numbers of "A 24-GHz CMOS
Current-Mode Transmitter Front-End", Sec. 3.2.2); hand/s12.py solves the network.
"""

import math

import numpy as np
import pytest
import sympy as sp

from hand import s12 as h
from hand.s12 import C_B, C_GD, L_RES, Z_DS, Z_GS, Z_O1, Z_O2, Z_X, g_m, w


def _same(a, b):
    return sp.simplify(sp.together(a - b)) == 0


def test_vo1_e2_has_structure_of_eq_3_12():
    eq_3_12 = Z_O1 * Z_GS * Z_DS / (
        Z_O2 * ((g_m * Z_O1 * Z_GS * Z_DS) + (Z_X * Z_O1 + Z_X * Z_GS + Z_O1 * Z_GS) + (Z_O1 * Z_DS + Z_GS * Z_DS))
        + Z_DS * (Z_X * Z_O1 + Z_X * Z_GS + Z_O1 * Z_GS))
    assert _same(h.solve_network()["vo1_e2"], eq_3_12)
    assert _same(h.s12_general(), 2 * sp.sqrt(Z_O2) / sp.sqrt(Z_O1) * eq_3_12)   # eq. 3.11


def test_drain_impedance_is_eq_3_13_alpha_over_beta():
    alpha = Z_DS * (Z_X * Z_O1 + Z_X * Z_GS + Z_O1 * Z_GS)
    beta = (g_m * Z_O1 * Z_GS * Z_DS) + (Z_X * Z_O1 + Z_X * Z_GS + Z_O1 * Z_GS) + (Z_O1 * Z_DS + Z_GS * Z_DS)
    assert _same(h.drain_impedance(), alpha / beta)
    # eq. 3.14: S22 = (alpha - Z_O2 beta)/(alpha + Z_O2 beta)
    assert _same(h.s22_general(), (alpha - Z_O2 * beta) / (alpha + Z_O2 * beta))


def test_matched_reduces_to_eq_3_16_and_3_17():
    eq_3_16 = sp.sqrt(Z_O2) / sp.sqrt(Z_O1) * Z_O1 * Z_GS * Z_DS / (Z_X * (Z_O1 * Z_DS + Z_GS * Z_DS) + Z_O1 * Z_GS * Z_DS)
    assert _same(h.s12_matched(), eq_3_16)
    eq_3_17 = eq_3_16.subs(Z_X, 1 / (sp.I * w * C_GD))
    assert _same(h.s12_cases()["matched_cgd"], eq_3_17)


def test_cgd_to_infinity_gives_eq_3_18():
    assert _same(h.s12_cases()["matched_cgd_inf"], sp.sqrt(Z_O2) / sp.sqrt(Z_O1))
    # and 0 dB for equal port impedances
    assert h.s12_cases()["matched_cgd_inf"].subs({Z_O1: 50, Z_O2: 50}) == 1


def test_zx_with_block_is_eq_3_22_with_eq_3_21():
    l_prime = L_RES - 1 / (w**2 * C_B)                                   # eq. 3.21
    eq_3_22 = sp.I * w * l_prime / (1 - w**2 * l_prime * C_GD)
    assert _same(h.zx_lres(), eq_3_22)


@pytest.mark.parametrize("case", ["general_lres", "matched_lres"])
def test_s12_vanishes_at_resonance_including_cb(case):
    expr = h.s12_cases()[case]
    # eq. 3.23 with L'_RES of eq. 3.21: w^2 L'_RES C_GD = 1  <=>  L_RES = 1/(w^2 C_GD) + 1/(w^2 C_B)
    l_res = 1 / (w**2 * C_GD) + 1 / (w**2 * C_B)
    at_res = sp.simplify(expr.subs(L_RES, l_res))
    assert at_res == 0
    # without the C_B correction (L_RES = 1/(w^2 C_GD)) it does not vanish
    assert sp.simplify(expr.subs(L_RES, 1 / (w**2 * C_GD))) != 0


def test_l_res_for_solves_the_resonance():
    w0 = 2 * math.pi * 24e9
    assert h.l_res_for(80e-15, 2e-12) == pytest.approx(1 / (w0**2 * 80e-15) + 1 / (w0**2 * 2e-12), rel=1e-12)
    assert h.l_res_for(80e-15, None) == pytest.approx(1 / (w0**2 * 80e-15), rel=1e-12)


def test_numeric_matches_symbolic_and_null():
    dev = h.Device(gm=0.11, gds=4e-3, cgs=177e-15, cgd=77e-15, cds=33e-15)
    f = np.array([5e9, 24e9, 50e9])
    num = h.s12_numeric(dev, f)
    expr = h.s12_general().subs({Z_O1: 50, Z_O2: 50, g_m: dev.gm})
    for fi, ni in zip(f, num):
        om = 2 * math.pi * fi
        v = complex(expr.subs({Z_GS: 1 / (1j * om * dev.cgs), Z_DS: 1 / (dev.gds + 1j * om * dev.cds),
                               Z_X: 1 / (1j * om * dev.cgd)}).evalf())
        assert abs(ni - v) < 1e-9
    lr = h.l_res_for(dev.cgd, 2e-12)
    assert abs(h.s12_numeric(dev, [24e9], lr, 2e-12)[0]) < 1e-12
    # a planted fault: L_RES tuned at the wrong frequency leaves S12 far from the null
    lr_bad = h.l_res_for(dev.cgd, 2e-12, f0=2 * math.pi * 24e9)  # omega passed as f
    assert abs(h.s12_numeric(dev, [24e9], lr_bad, 2e-12)[0]) > 1e-2


@pytest.mark.slow
def test_hand_vs_ngspice_at_24ghz():
    r = h.analyse(plot=False)
    a = r.at_f0
    assert abs(a["hand general, C_GD only"] - a["ngspice, C_GD only"]) < 1.0
    assert a["ngspice, L_RES+C_B"] < a["ngspice, C_GD only"] - 20
    assert abs(r.ngspice_null_hz - 24e9) <= 0.5e9
    assert 0.2e-9 < r.l_res_h < 1e-9
