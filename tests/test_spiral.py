"""Checks of hand/spiral.py: the inductance expression, R(f), Q, SRF, the YAML loader, and the
generated subcircuit in ngspice.

Source for the inductance checks: S. S. Mohan, M. del Mar Hershenson, S. P. Boyd, T. H. Lee,
"Simple accurate expressions for planar spiral inductances", IEEE JSSC 34(10), 1419-1424, 1999.
The paper gives three independent fits to the same data set: modified Wheeler (eq. 1, Table I),
current sheet (eq. 3, Table II) and a monomial (eq. 4, Table III); it states typical errors of
2-3 % for each. The paper's own tables of measured inductors were not available to us, so the
checks are (a) the coefficients are the published ones, (b) our current-sheet implementation agrees
with the paper's other two published expressions within their stated accuracy over the paper's
range (any error in d_avg, fill ratio, units or shape would break that), and (c) an independent
physical check: a partial-inductance sum (Greenhouse 1974 method; bar self-inductance and filament
mutual inductances from F. W. Grover, "Inductance Calculations", 1946) on the rings the Magic
generator draws.
"""

from __future__ import annotations

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hand import spiral as sp
from hand.spiral import SpiralGeometry
from kerf.errors import KerfError

REPO = Path(__file__).resolve().parents[1]
YAML = REPO / "design" / "spirals.yaml"

# Mohan et al. 1999, Table III (monomial fit, nH with lengths in um):
# L = beta * d_out^a1 * w^a2 * d_avg^a3 * n^a4 * s^a5
MONOMIAL = {"square": (1.62e-3, -1.21, -0.147, 2.40, 1.78, -0.030),
            "octagonal": (1.33e-3, -1.21, -0.163, 2.43, 1.75, -0.049)}


def monomial_nh(g: SpiralGeometry) -> float:
    beta, a1, a2, a3, a4, a5 = MONOMIAL[g.shape]
    d_avg = (g.d_out_um + g.d_in_um) / 2
    return beta * g.d_out_um**a1 * g.width_um**a2 * d_avg**a3 * g.turns**a4 * g.space_um**a5


def test_published_coefficients():
    """Tables I and II of Mohan et al. 1999."""
    assert sp.WHEELER["square"] == (2.34, 2.75)
    assert sp.WHEELER["hexagonal"] == (2.33, 3.82)
    assert sp.WHEELER["octagonal"] == (2.25, 3.55)
    assert sp.CURRENT_SHEET["square"] == (1.27, 2.07, 0.18, 0.13)
    assert sp.CURRENT_SHEET["hexagonal"] == (1.09, 2.23, 0.00, 0.17)
    assert sp.CURRENT_SHEET["octagonal"] == (1.07, 2.29, 0.00, 0.19)
    assert sp.CURRENT_SHEET["circle"] == (1.00, 2.46, 0.00, 0.20)


@pytest.mark.parametrize("shape", ["square", "octagonal"])
def test_current_sheet_agrees_with_the_papers_other_expressions(shape):
    """Over s <= 3w, 2..8 turns and 0.2 <= d_in/d_out <= 0.8 the published fits agree: Wheeler within
    5 % (each stated ~2-3 %), the cruder monomial within 10 % and 3 % in the median."""
    wheeler, mono = [], []
    for n in (2, 3, 5, 8):
        for w in (3.0, 5.0, 10.0):
            for s in (w / 3, w, 2.9 * w):
                for d_out in (100.0, 200.0, 400.0):
                    g = SpiralGeometry("t", shape, d_out, w, s, n)
                    if not 0.2 <= g.d_in_um / d_out <= 0.8:
                        continue
                    cs = sp.l_current_sheet_nh(g)
                    wheeler.append(abs(cs / sp.l_wheeler_nh(g) - 1))
                    mono.append(abs(cs / monomial_nh(g) - 1))
    assert len(wheeler) > 30
    assert max(wheeler) < 0.05 and max(mono) < 0.10 and float(np.median(mono)) < 0.03


# ---- independent check: partial-inductance sum over straight segments (Greenhouse / Grover)

def _mutual_h(a0, a1, b0, b1) -> float:
    da, db = a1 - a0, b1 - b0
    la, lb = np.linalg.norm(da), np.linalg.norm(db)
    cos = float(da @ db) / (la * lb)
    if abs(cos) < 1e-12:
        return 0.0
    if np.linalg.norm(a1 - b0) < 1e-12:   # filaments meeting at a point (Grover)
        r = np.linalg.norm(b1 - a0)
        return 1e-7 * 2 * cos * (la * math.atanh(lb / (la + r)) + lb * math.atanh(la / (lb + r)))
    if np.linalg.norm(b1 - a0) < 1e-12:
        return _mutual_h(b0, b1, a0, a1)
    x, wq = np.polynomial.legendre.leggauss(96)   # Neumann integral, segments apart
    t = (x + 1) / 2
    p, q = a0 + np.outer(t, da), b0 + np.outer(t, db)
    r = np.linalg.norm(p[:, None, :] - q[None, :, :], axis=2)
    return 1e-7 * float(da @ db) * float((np.outer(wq, wq) / 4 / r).sum())


def _rings(g: SpiralGeometry):
    """Centre-line octagons as Magic's inductor2 draws them (flat-to-flat diameters)."""
    segs = []
    for i in range(g.turns):
        d = (g.d_in_um + g.width_um + 2 * i * (g.width_um + g.space_um)) * 1e-6
        rad = d / 2 / math.cos(math.pi / 8)
        pts = [np.array([rad * math.cos(math.pi / 8 * (2 * k + 1)), rad * math.sin(math.pi / 8 * (2 * k + 1))])
               for k in range(9)]
        segs += list(zip(pts[:-1], pts[1:]))
    return segs


def _partial_sum_nh(g: SpiralGeometry) -> float:
    segs = _rings(g)
    w, t = g.width_um * 1e-6, sp.T_TM2_UM * 1e-6
    total = 0.0
    for i, (a0, a1) in enumerate(segs):
        for j, (b0, b1) in enumerate(segs):
            total += sp.bar_self_h(np.linalg.norm(a1 - a0), w, t) if i == j else _mutual_h(a0, a1, b0, b1)
    return total * 1e9


def test_partial_sum_reproduces_a_circular_loop():
    """Sanity of the checker: one ring vs the classical loop formula mu0 R (ln(8R/g) - 2), g = GMD of the section."""
    g = SpiralGeometry("t", "octagonal", 105.0, 5.0, 2.1, 1)
    perim = sum(g.ring_perimeters_um()) * 1e-6
    radius = perim / (2 * math.pi)
    a = 0.2235 * (g.width_um + sp.T_TM2_UM) * 1e-6
    loop_nh = sp.MU0 * radius * (math.log(8 * radius / a) - 2.0) * 1e9
    assert _partial_sum_nh(g) == pytest.approx(loop_nh, rel=0.03)


@pytest.mark.parametrize("d_out, w, n", [(96.0, 8.0, 2), (103.0, 5.0, 3), (150.0, 4.0, 4)])
def test_mohan_vs_partial_sum(d_out, w, n):
    """Found: Mohan's expressions sit 6-9 % above the partial-inductance sum for these small spirals
    (7-13 % for one turn, outside the paper's fit). Both are estimates; we keep Mohan (the brief's
    choice) and hold the difference below 10 % so a broken geometry definition is caught."""
    g = SpiralGeometry("t", "octagonal", d_out, w, 2.1, n)
    ref = _partial_sum_nh(g)
    assert 0.0 < sp.l_current_sheet_nh(g) / ref - 1 < 0.10


# ---- R, Q, SRF

def test_resistance_rises_with_frequency():
    g = sp.load_spirals(YAML)["L_RES"]
    r = [sp.resistance_ohm(g, f) for f in (0.0, 1e9, 5e9, 24e9, 60e9)]
    assert all(b > a for a, b in zip(r, r[1:]))
    # DC: sheet resistances only; TopMetal2 rings alone give a lower bound
    assert r[0] > sp.RS_TM2_OHM_SQ * sum(g.ring_perimeters_um()) / g.width_um
    # 24 GHz: skin depth ~0.59 um in 3 um TopMetal2, so several times the DC value
    assert 2.0 < r[3] / r[0] < 6.0


def test_skin_effect_limits():
    assert sp.sheet_ohm_ac(0.011, 3.0, 1e3) == pytest.approx(0.011, rel=1e-3)   # thin vs delta: DC
    rho = 0.011 * 3e-6
    delta = math.sqrt(rho / (math.pi * 24e9 * sp.MU0))
    assert delta == pytest.approx(0.59e-6, rel=0.02)
    assert sp.sheet_ohm_ac(0.011, 3.0, 24e9) == pytest.approx(rho / (delta * (1 - math.exp(-3e-6 / delta))))


@pytest.mark.parametrize("name", list(sp.load_spirals(YAML)))
def test_q_and_srf_of_yaml_spirals(name):
    g = sp.load_spirals(YAML)[name]
    f = sp.figures(g)
    assert math.isfinite(f.q_24g) and f.q_24g > 0
    assert f.srf_ghz > 40
    if f.l_nh < 0.6:
        assert f.srf_ghz > 2.5 * 24
    # the shunt networks lower Q (substrate loss) or raise it (approach to SRF): stay near wL/R
    q_series = 2 * math.pi * 24e9 * f.l_nh * 1e-9 / f.r_24g_ohm
    assert 0.5 * q_series < f.q_24g < 2.0 * q_series


def test_srf_is_where_reactance_changes_sign():
    g = sp.load_spirals(YAML)["L_BIG"]
    f0 = sp.srf_hz(g)
    assert sp.z_one_port(g, 0.98 * f0).imag > 0 > sp.z_one_port(g, 1.02 * f0).imag


def test_magic_diameter_is_inner():
    g = SpiralGeometry("t", "octagonal", 96.0, 8.0, 2.1, 2)
    assert g.d_in_um == pytest.approx(96 - 2 * 2 * 8 - 2 * 1 * 2.1)


# ---- YAML errors

GOOD = """spirals:
  - name: LX
    shape: octagonal
    d_out_um: 96
    width_um: 8
    space_um: 2.1
    turns: 2
    use: test
"""


@pytest.mark.parametrize("old, new, field", [
    ("turns: 2", "turns: 2.5", "turns"),
    ("width_um: 8", "width_um: fat", "width_um"),
    ("width_um: 8", "width_um: 1.5", "width_um"),
    ("space_um: 2.1", "space_um: 1.0", "space_um"),
    ("shape: octagonal", "shape: square", "shape"),
    ("shape: octagonal", "shape: round", "shape"),
    ("d_out_um: 96", "d_out_um: 50", "d_out_um"),
    ("    turns: 2\n", "", "turns"),
    ("name: LX", "name: L-X", "name"),
    ("use: test", "colour: red", "colour"),
])
def test_bad_yaml_names_file_and_field(tmp_path, old, new, field):
    bad = tmp_path / "spirals.yaml"
    assert old in GOOD
    bad.write_text(GOOD.replace(old, new))
    with pytest.raises(KerfError) as err:
        sp.load_spirals(bad)
    msg = str(err.value)
    assert "\n" not in msg
    assert str(bad) in msg and field in msg


def test_unparseable_yaml(tmp_path):
    bad = tmp_path / "spirals.yaml"
    bad.write_text("spirals: [\n")
    with pytest.raises(KerfError) as err:
        sp.load_spirals(bad)
    assert str(bad) in str(err.value) and "\n" not in str(err.value)


def test_good_yaml_loads(tmp_path):
    p = tmp_path / "spirals.yaml"
    p.write_text(GOOD)
    assert sp.load_spirals(p)["LX"].turns == 2


# ---- the subcircuit in ngspice

def test_subckt_impedance_in_ngspice(tmp_path):
    lib = sp.write_subckts(YAML, tmp_path / "spirals.lib")
    spirals = sp.load_spirals(YAML)
    freqs = [12e9, 24e9, 36e9]
    for name, g in spirals.items():
        deck = tmp_path / f"{name}.cir"
        deck.write_text(
            f"* {name} one-port, lb and sub grounded\n.include {lib}\n"
            f"V1 in 0 dc 0 ac 1\nX1 in 0 0 {name}\n"
            ".control\nac lin 3 12e9 36e9\nlet z = v(in)/(-i(v1))\n"
            f"wrdata {name}.txt real(z) imag(z)\nquit\n.endc\n.end\n")
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, run.stderr
        data = np.loadtxt(tmp_path / f"{name}.txt")
        z_spice = data[:, 1] + 1j * data[:, 3]
        m = sp.model(g)
        z_model = sp.z_one_port(g, freqs, r_at_design=m.r_ohm)
        np.testing.assert_allclose(z_spice, z_model, rtol=1e-4)
        # at the design frequency the subcircuit's Q is the model's Q
        z24 = z_spice[1]
        assert z24.imag / z24.real == pytest.approx(sp.q_factor(g), rel=1e-3)
