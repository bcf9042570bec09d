"""A behavioural (Verilog-A) view of the chain, fitted to the transistor-level chain's own runs.

    python -m kerf.behav        fit from the tt runs, compile, run the chain's benches on the model,
                                print (and write build/behav/chain_beh.md) the agreement table

(a) fit: the transistor-level figures at tt (no Monte Carlo, the spec's short form, i.e. the same runs
    the chain's own checks make, cached in runs/ by deck hash) are evaluated through kerf.engine:
    conv_gain_db, op1db_dbm, oip3_dbm, lo_leak_dbc, idd_total_ma, s22_db, s11_if_db, and the
    attenuator's ac_transfer (its 8 states' loss, for the model's per-state gain). The port impedances
    come from the very S-parameter runs behind s11_if_db (state 0 at f_hz) and s22_db (the whole band).
    The RF tone at every point of the op1db sweep (the AM-AM curve, same runs, same tone measure) is
    read too. Parameters: port impedances in closed form (IF R||C from state 0's Sdd11, RFOUT a parallel
    R-C-L least-squares fit to Y22 over the S22 band), attenuator losses per state, idd; the signal path
    (k_mix, nl_c, nl_b, nl_e) by least squares on the benches emulated in Python on the model's equations
    (the AM-AM curve, and weighted W_FIG the gain, OP1dB and OIP3 through kerf.figures'
    compression_point / intercept_dbm); the LO term k_lo for lo_leak_dbc. A first simulated run then
    corrects gain, LO term and idd in closed form (calibrate(); the bench's IREF current flows through
    VDD). Model conventions, not chain numbers: the LO ports are 50 ohm per side (the spec's 100 ohm
    differential LO; no LO S-parameter bench exists), IREF is 5 kohm to VSS, gm_rf is 20 mS.
    Nothing of the transistor-level chain is written down anywhere else: the parameters live in
    build/behav/ (git-ignored) and are refitted whenever the runs change.
(b) compile: design/chain/model/chain_beh.va with `openvaf --target_cpu generic` into
    build/behav/chain_beh-<hash>.osdi (hash of the source and the OpenVAF version).
(c) run: Engine(view=BehavView(params)) netlists the same benches (tran_one_tone, tran_two_tone,
    sp_if, sp_rf) and replaces xschem's `.subckt chain ... .ends` with a wrapper around the OSDI module
    (loaded with `pre_osdi` in a .control block of its own); the figures are measured by the same
    kerf.figures measures. Each model run takes seconds.
"""

from __future__ import annotations

import hashlib
import json
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from kerf import env
from kerf.errors import KerfError

VA = env.REPO / "design" / "chain" / "model" / "chain_beh.va"
BUILD = env.REPO / "build" / "behav"
MODULE = "chain_beh"
PINS = ("VDD", "VSS", "IFP", "IFN", "LOP", "LON", "RFOUT", "B0", "B1", "B2", "IREF")

# the chain's figures the model is fitted to and compared on (all at tt, no Monte Carlo)
TRAN_FIGS = ("conv_gain_db", "op1db_dbm", "oip3_dbm", "lo_leak_dbc", "idd_total_ma")
SP_FIGS = ("s11_if_db", "s22_db")
ATTEN_FIG = "step_error_db"          # the attenuator's ac_transfer runs: per-state loss

# agreement the model must reach (tests/test_behav.py); value = allowed |model - transistor level|
TOLERANCE = {"conv_gain_db": 0.5, "op1db_dbm": 1.0, "oip3_dbm": 1.5, "lo_leak_dbc": 3.0,
             "idd_total_ma": ("rel", 0.05), "s22_db": 1.0}

R_SRC = 50.0          # the benches' source resistance per side (IF: 2 x 50 ohm differential, LO: 50 ohm per side)
R_LOAD = 50.0         # RFOUT load
GM_RF = 0.02          # the model's output transconductance (S); k_mix carries the gain
R_LO_SIDE = 50.0      # LO termination per side: the spec's 100 ohm differential LO port (no LO S-parameter bench)


# ---------------------------------------------------------------- compile and the engine view

def openvaf_version() -> str:
    try:
        p = subprocess.run([env.require_tool("openvaf"), "--version"], capture_output=True, text=True, timeout=30)
        return (p.stdout or p.stderr).strip()
    except Exception:  # pragma: no cover
        return "?"


def compile_model(va: Path = VA, out_dir: Path = BUILD) -> Path:
    """The OSDI library of the model, built once per source text (compiled for a generic CPU: --target_cpu generic, never for the host)."""
    va = Path(va)
    src = va.read_bytes()
    key = hashlib.sha256(src + openvaf_version().encode()).hexdigest()[:12]
    out = Path(out_dir) / f"{va.stem}-{key}.osdi"
    if out.is_file():
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".va")
    tmp.write_bytes(src)  # compile a copy beside the output so OpenVAF writes there
    p = subprocess.run([env.require_tool("openvaf"), "--target_cpu", "generic", "-o", str(out), str(tmp)],
                       capture_output=True, text=True, timeout=300)
    if p.returncode != 0 or not out.is_file():
        msg = " ".join((p.stderr + p.stdout).split())[:300]
        raise KerfError(str(va), f"openvaf failed (exit {p.returncode}): {msg}")
    return out


def model_card(params: dict, name: str = "chain_beh_m") -> str:
    body = " ".join(f"{k}={float(v):.10g}" for k, v in sorted(params.items()))
    return f".model {name} {MODULE} {body}"


@dataclass
class BehavView:
    """An engine view: the chain's subcircuit replaced by a wrapper around the Verilog-A model."""
    params: dict
    osdi: Path | None = None
    block: str = "chain"

    def __post_init__(self):
        if self.osdi is None:
            self.osdi = compile_model()

    def use_view(self, netlist: str, block: str, design_root=None, where: str = "netlist") -> str:
        if block != self.block:
            return netlist
        rx = re.compile(r"^\.subckt\s+" + re.escape(block) + r"\b(.*?)$.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
        m = rx.search(netlist)
        if not m:
            raise KerfError(where, f"the bench has no '.subckt {block}' to replace with the behavioural model")
        pins = m.group(1).split()
        upper = [p.upper() for p in pins]
        if sorted(upper) != sorted(PINS):
            raise KerfError(where, f".subckt {block} pins {pins} are not the model's {list(PINS)}")
        order = " ".join(pins[upper.index(p)] for p in PINS)
        sub = "\n".join([
            f"* ---- {block}: behavioural view ({VA.relative_to(env.REPO)}, {self.osdi.name})",
            f".subckt {block} {' '.join(pins)}",
            f"Nbeh {order} chain_beh_m",
            model_card(self.params),
            ".ends",
            ""])
        return netlist[:m.start()] + sub + netlist[m.end():]

    def deck_extra(self) -> str:
        return f".control\npre_osdi {self.osdi}\n.endc"


# ---------------------------------------------------------------- transistor-level figures

def _figs(names, short: bool, eng):
    from kerf import spec as S

    sp = S.load()
    out = []
    for n in names:
        f = eng.effective(sp.figure(n)) if short else sp.figure(n)
        out.append(replace(f, corners=("tt",), mc_runs=0, short={}))
    return out


@dataclass
class Reference:
    """The transistor-level chain at tt: figure values and what the fit reads from the runs."""
    values: dict
    z_if_ohm: complex                   # differential input impedance at f_if (state 0)
    f_if_hz: float
    y_out: tuple                        # (f_hz array, Y_22 array) over the S22 band
    att_db: list                        # loss of state k relative to state 0 (attenuator ac_transfer)
    am_am: list = field(default_factory=list)        # RF out (dBm) at each p_if_dbm of the op1db sweep
    lo_tone: list = field(default_factory=list)      # LO tone at RF out (dBm) at the same points
    conditions: dict = field(default_factory=dict)   # figure name -> conditions (with the sweep)
    seconds: float = 0.0


def reference(short: bool = True, jobs: int | None = None, progress: bool = False) -> Reference:
    """Evaluate the chain's figures at tt on the transistor-level view (cached runs cost nothing)."""
    from kerf.engine import Engine
    from kerf.figures import _one_tone, atten_transfer
    from kerf.measure.sparam import network_from_raw

    eng = Engine(short=short, jobs=jobs, progress=progress)
    figs = _figs(TRAN_FIGS + SP_FIGS + (ATTEN_FIG,), short, eng)
    t0 = time.time()
    res = {r.figure.name: r for r in eng.evaluate(figs)}
    dt = time.time() - t0
    vals = {}
    for n, r in res.items():
        v = r.corners.get("tt")
        if v is None or not v.ok:
            raise KerfError(f"behav fit: {n}", f"the transistor-level figure failed: {r.reason}")
        vals[n] = v.value
    # IF port: differential impedance of state 0 at f_hz (the s11_if_db runs)
    s11 = res["s11_if_db"]
    f_if = float(s11.figure.conditions["f_hz"])
    p0 = next(p for p in s11.points["tt"] if int(p.params["atten_state"]) == 0)
    net = network_from_raw(p0.run.read(), 2)
    s = net.s
    sdd = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2
    g = complex(np.interp(f_if, net.f, sdd.real) + 1j * np.interp(f_if, net.f, sdd.imag))
    z_if = 2 * R_SRC * (1 + g) / (1 - g)
    # RF port: Y22 over the S22 band (the s22_db run)
    s22 = res["s22_db"]
    f1, f2 = float(s22.figure.conditions["f1_hz"]), float(s22.figure.conditions["f2_hz"])
    net = network_from_raw(s22.points["tt"][0].run.read(), 2)
    sel = (net.f >= f1 * (1 - 1e-9)) & (net.f <= f2 * (1 + 1e-9))
    s22v = net.s[sel, 1, 1]
    y = (1 - s22v) / (1 + s22v) / R_LOAD
    # attenuator states
    a = res[ATTEN_FIG]
    h = atten_transfer(a.points["tt"], a.figure.conditions)
    att = list(-20 * np.log10(np.abs(h / h[0])))
    cond = {}
    for f in figs:
        cond[f.name] = {**f.conditions, "sweep": dict(f.sweep)}
    # the AM-AM curve of the op1db sweep, from the same runs and the same tone measure
    o = res["op1db_dbm"]
    pts = sorted(o.points["tt"], key=lambda q: float(q.params["p_if_dbm"]))
    order = [float(x) for x in o.figure.sweep["p_if_dbm"]]
    tones = {float(q.params["p_if_dbm"]): _one_tone(q, {**o.figure.conditions, **q.params}) for q in pts}
    am_am = [tones[x]["rf"] for x in order]
    lo_tone = [tones[x]["lo"] for x in order]
    return Reference(vals, z_if, f_if, (net.f[sel], y), att, am_am, lo_tone, cond, dt)


# ---------------------------------------------------------------- the model's equations in Python

def shaper(x, p: dict):
    """The model's memoryless compression u(x) (the same expression as chain_beh.va)."""
    s = x * x
    return x * (1 + p["nl_b"] * s + p["nl_e"] * s * s) / (1 + p["nl_c"] * s) ** 2.5


def _z_out(p: dict, f_hz):
    w = 2 * np.pi * np.asarray(f_hz, float)
    y = 1 / p["r_out"] + 1j * w * p["c_out"] + p["inv_l"] / (1j * w)
    return 1 / y


def _z_load_total(p: dict, f_hz):
    """Impedance the Norton current sees at RFOUT: the model's tank || the 50 ohm load."""
    return 1 / (1 / _z_out(p, f_hz) + 1 / R_LOAD)


def _z_in_diff(p: dict, f_hz):
    w = 2 * np.pi * f_hz
    return 1 / (1 / p["r_if"] + 1j * w * p["c_if"])


def _vif_pins(p: dict, p_if_dbm: float, f_hz: float) -> float:
    """Differential IF amplitude at the pins for an available power (bench: source amplitude sqrt(800 P),
    2 x 50 ohm differential source)."""
    a = np.sqrt(800 * 1e-3 * 10 ** (p_if_dbm / 10))
    z = _z_in_diff(p, f_hz)
    return float(abs(a * z / (z + 2 * R_SRC)))


def lo_pins_diff(p_lo_dbm: float, r_lo: float, c_lo: float, f_lo_hz: float) -> float:
    """Differential LO amplitude at the pins (bench: 2*sqrt(100 P) per side through 50 ohm, anti-phase)."""
    a = 2 * np.sqrt(100 * 1e-3 * 10 ** (p_lo_dbm / 10))
    z = 1 / (1 / r_lo + 1j * 2 * np.pi * f_lo_hz * c_lo)
    return float(2 * abs(a * z / (z + R_SRC)))


def _dbm(v_pk):
    return 10 * np.log10(np.asarray(v_pk) ** 2 / (2 * R_LOAD) / 1e-3)


_N1 = 64
_T1 = np.linspace(0, 2 * np.pi, _N1, endpoint=False)
_N3 = 40
_T3 = np.linspace(0, 2 * np.pi, _N3, endpoint=False)


_A1, _A2 = np.meshgrid(_T1, _T1, indexing="ij")
_B1, _B2, _B3 = np.meshgrid(_T3, _T3, _T3, indexing="ij")


def one_tone_u(xamp: float, lamp: float, p: dict) -> tuple[float, float]:
    """(RF, LO) amplitudes of u at LO+IF and LO for x = (xamp*cos th_if + lamp*|cos th_if|) * cos th_lo."""
    u = shaper((xamp * np.cos(_A1) + lamp * np.abs(np.cos(_A1))) * np.cos(_A2), p)
    F = np.fft.fft2(u) / _N1 ** 2
    return float(2 * abs(F[1, 1])), float(2 * abs(F[0, 1]))


def two_tone_u(xamp: float, p: dict) -> tuple[float, float]:
    """(tone, worse IM3) amplitudes of u for x = xamp*(cos th1 + cos th2)*cos th_lo."""
    u = shaper(xamp * (np.cos(_B1) + np.cos(_B2)) * np.cos(_B3), p)
    F = np.fft.fftn(u) / _N3 ** 3
    tone = 2 * abs(F[1, 0, 1])
    im3 = 2 * max(abs(F[2, -1, 1]), abs(F[-1, 2, 1]))
    return float(tone), float(im3)


def emulate(p: dict, ref_cond: dict) -> dict:
    """The model's figures as the benches would measure them, from its equations (no simulation);
    'am_am' is the RF output (dBm) at each p_if_dbm of the op1db sweep."""
    from kerf.figures import compression_point, intercept_dbm

    a0 = 10 ** (-p["att0"] / 20)

    def rf_lo(pin, f_if, f_lo):
        v = _vif_pins(p, pin, f_if)  # the LO is normalised to amplitude 1 at the nominal drive (vlo_ref)
        u_rf, u_lo = one_tone_u(a0 * p["k_mix"] * v, a0 * p["k_lo"] * v, p)
        return (float(_dbm(GM_RF * abs(_z_load_total(p, f_lo + f_if)) * u_rf)),
                float(_dbm(GM_RF * abs(_z_load_total(p, f_lo)) * u_lo)) if u_lo > 0 else -300.0)

    out = {}
    c1 = ref_cond["op1db_dbm"]
    f_lo, f_if = float(c1["f_lo_hz"]), float(c1["f_if_hz"])
    pins = [float(x) for x in c1["sweep"]["p_if_dbm"]]
    pout = [rf_lo(pin, f_if, f_lo)[0] for pin in pins]
    out["am_am"] = pout
    try:
        out["op1db_dbm"] = compression_point(pins, pout)[1]
    except KerfError:
        out["op1db_dbm"] = float("nan")
    cg = ref_cond["conv_gain_db"]
    out["conv_gain_db"] = rf_lo(float(cg["p_if_dbm"]), f_if, f_lo)[0] - float(cg["p_if_dbm"])
    cl = ref_cond["lo_leak_dbc"]
    rf, lo = rf_lo(float(cl["p_if_dbm"]), f_if, f_lo)
    out["lo_leak_dbc"] = lo - rf
    c3 = ref_cond["oip3_dbm"]
    f1, f2 = float(c3["f_if1_hz"]), float(c3["f_if2_hz"])
    pins3 = [float(x) for x in c3["sweep"]["p_if_dbm"]]
    fund, im3 = [], []
    for pin in pins3:
        t, i3 = two_tone_u(a0 * p["k_mix"] * _vif_pins(p, pin, (f1 + f2) / 2), p)
        fund.append(_dbm(t * GM_RF * abs(_z_load_total(p, f_lo + (f1 + f2) / 2))))
        im3.append(_dbm(max(i3, 1e-30) * GM_RF * abs(_z_load_total(p, f_lo + 2 * f2 - f1))))
    try:
        out["oip3_dbm"] = intercept_dbm(pins3, np.array(fund), np.array(im3))
    except KerfError:
        out["oip3_dbm"] = float("nan")
    return out


# ---------------------------------------------------------------- the fit

NL_KEYS = ("k_mix", "nl_c", "nl_b", "nl_e")
W_FIG = 10.0  # weight of the figures (gain, OP1dB, OIP3) against each point of the AM-AM curve


def fit(ref: Reference, targets: dict | None = None, start: dict | None = None) -> dict:
    """Model parameters from the transistor-level reference.

    Linear parts in closed form (port impedances, attenuator states, supply); the signal path
    (k_mix, nl_c, nl_b, nl_e) by least squares on the emulated benches: the whole AM-AM curve of the
    op1db sweep, and, weighted W_FIG, conv_gain_db, op1db_dbm and oip3_dbm; then the LO term (k_lo)
    for lo_leak_dbc. `targets` may move the figures the fit aims at (calibrate())."""
    from scipy.optimize import least_squares

    t = dict(ref.values)
    if targets:
        t.update(targets)
    cond = ref.conditions
    p: dict = {}
    # IF port: differential R || C at f_if
    y_if = 1 / ref.z_if_ohm
    p["r_if"] = float(1 / y_if.real)
    p["c_if"] = float(max(y_if.imag, 0.0) / (2 * np.pi * ref.f_if_hz))
    # RF port: parallel R, C, L fitted to Y22 over the band (least squares, C and 1/L >= 0)
    f, y = ref.y_out
    w = 2 * np.pi * f
    p["r_out"] = float(1 / np.mean(y.real))
    A = np.stack([w * 1e-13, -1e9 / w], axis=1)  # unknowns in units of 1e-13 F and 1e9 1/H
    sol = least_squares(lambda q: A @ q - y.imag, x0=[1.0, 1.0], bounds=([0, 0], [np.inf, np.inf]))
    p["c_out"], p["inv_l"] = float(sol.x[0] * 1e-13), float(sol.x[1] * 1e9)
    # LO port and its normalisation
    c1 = cond["conv_gain_db"]
    p["r_lo"], p["c_lo"] = R_LO_SIDE, 0.0
    p["vlo_ref"] = lo_pins_diff(float(c1["p_lo_dbm"]), p["r_lo"], p["c_lo"], float(c1["f_lo_hz"]))
    p["gm_rf"] = GM_RF
    for k, a in enumerate(ref.att_db):
        p[f"att{k}"] = float(a)
    p["idd"] = float(t["idd_total_ma"]) * 1e-3
    p["r_iref"] = 5e3
    p["k_lo"] = 0.0
    # small-signal gain: k_mix from the linear model
    p.update(nl_c=0.0, nl_b=0.0, nl_e=0.0, k_mix=1.0)
    p["k_mix"] = 10 ** ((t["conv_gain_db"] - emulate(p, cond)["conv_gain_db"]) / 20)
    k0 = p["k_mix"]
    # the signal path: q = log10 of (k_mix/k0, nl_c, nl_b, nl_e)
    pins = [float(x) for x in cond["op1db_dbm"]["sweep"]["p_if_dbm"]]
    curve = np.asarray(ref.am_am, float)

    def setq(q):
        return {**p, "k_mix": k0 * 10 ** q[0], "nl_c": 10 ** q[1], "nl_b": 10 ** q[2], "nl_e": 10 ** q[3]}

    def resid(q):
        e = emulate(setq(q), cond)
        r = list(np.asarray(e["am_am"]) - curve)
        r += [W_FIG * (e[k] - t[k]) for k in ("conv_gain_db", "op1db_dbm", "oip3_dbm")]
        return np.array([x if np.isfinite(x) else 30.0 for x in r])

    if start:
        q0 = [np.log10(start["k_mix"] / k0)] + [np.log10(max(start[k], 1e-12)) for k in NL_KEYS[1:]]
    else:
        # a coarse start: the curve's scale sets where x reaches compression (nl_c ~ 1/x_1dB^2)
        best = None
        for lc in np.arange(-3.0, 3.01, 1.0):
            for lb in (-6.0, -3.0, -1.0, 0.0):
                for le in (-6.0, -3.0, -1.0, 0.0):
                    q = [0.0, lc, lc + lb, 2 * lc + le]
                    cost = float(np.sum(resid(q) ** 2))
                    if best is None or cost < best[0]:
                        best = (cost, q)
        q0 = best[1]
    sol = least_squares(resid, q0, diff_step=1e-4, bounds=([-1, -8, -14, -20], [1, 8, 14, 20]))
    p.update({k: setq(sol.x)[k] for k in NL_KEYS})
    # LO term: proportional to |IF| (the transistor-level LO tone grows 1:1 with the IF level),
    # scaled so that lo_leak_dbc is met at its own conditions
    p["k_lo"] = 1e-3 * p["k_mix"]
    e = emulate(p, cond)
    p["k_lo"] *= 10 ** ((t["lo_leak_dbc"] - e["lo_leak_dbc"]) / 20)
    return p


# ---------------------------------------------------------------- running the model

def model_figures(params: dict, names=TRAN_FIGS + ("s22_db", "s11_if_db"), short: bool = True,
                  jobs: int | None = None, progress: bool = False, conditions: dict | None = None) -> dict:
    """The model's figures at tt, measured on the same benches by the same measures.
    `conditions` overrides figure conditions (e.g. {'atten_state': 3})."""
    from kerf.engine import Engine

    eng = Engine(short=short, jobs=jobs, progress=progress, view=BehavView(params))
    figs = _figs(names, short, eng)
    if conditions:
        figs = [replace(f, conditions={**f.conditions, **conditions}) for f in figs]
    out = {}
    for r in eng.evaluate(figs):
        v = r.corners.get("tt")
        out[r.figure.name] = v.value if v is not None and v.ok else None
        if v is None or not v.ok:
            out[r.figure.name + ".reason"] = r.reason
    return out


def state_gains_db(params: dict, states=range(8), short: bool = True, jobs: int | None = None,
                   progress: bool = False) -> dict:
    """The model's conv_gain_db (tran_one_tone bench) at each attenuator state, set through B0..B2."""
    from kerf.engine import Engine

    eng = Engine(short=short, jobs=jobs, progress=progress, view=BehavView(params))
    base = _figs(("conv_gain_db",), short, eng)[0]
    figs = [replace(base, conditions={**base.conditions, "atten_state": int(k)}) for k in states]
    out = {}
    for k, r in zip(states, eng.evaluate(figs)):
        v = r.corners.get("tt")
        out[int(k)] = v.value if v is not None and v.ok else None
    return out


def calibrate(ref: Reference, params: dict, model: dict) -> dict:
    """One closed-form correction from a simulated model run: what the Python emulation does not see
    (the bench's IREF current drawn through VDD, ngspice's interpolation of the record) is taken out.
    Scaling k_mix moves the small-signal gain only (OP1dB and OIP3 are output-referred in u); k_lo
    scales with it so that the LO term keeps its dBc, then takes the LO leakage's own residual."""
    p = dict(params)
    t = ref.values
    dg = t["conv_gain_db"] - model["conv_gain_db"]
    dl = t["lo_leak_dbc"] - model["lo_leak_dbc"]
    p["k_mix"] *= 10 ** (dg / 20)
    p["k_lo"] *= 10 ** ((dg + dl) / 20)
    p["idd"] -= (model["idd_total_ma"] - t["idd_total_ma"]) * 1e-3
    return p


def agreement(ref_values: dict, model: dict, tol: dict = TOLERANCE) -> list[tuple]:
    """(figure, transistor level, model, difference, allowed, ok) per toleranced figure."""
    rows = []
    for k, tl in tol.items():
        m = model.get(k)
        r = ref_values[k]
        if isinstance(tl, tuple):
            allowed = abs(r) * tl[1]
        else:
            allowed = tl
        d = None if m is None else m - r
        rows.append((k, r, m, d, allowed, d is not None and abs(d) <= allowed))
    return rows


def params_path() -> Path:
    return BUILD / "chain_beh_params.json"


def build(short: bool = True, jobs: int | None = None, progress: bool = False, calib: bool = True,
          ref: Reference | None = None) -> dict:
    """Fit, compile, run and compare; writes build/behav/chain_beh_params.json, chain_beh.lib and chain_beh.md."""
    t0 = time.time()
    ref = ref or reference(short=short, jobs=jobs, progress=progress)
    t_ref = time.time() - t0
    osdi = compile_model()
    t1 = time.time()
    params = fit(ref)
    emu = emulate(params, ref.conditions)
    t_fit = time.time() - t1
    t2 = time.time()
    model = model_figures(params, short=short, jobs=jobs, progress=progress)
    bad = [k for k in TRAN_FIGS if model.get(k) is None]
    if bad:
        raise KerfError("behav model run", "; ".join(f"{k}: {model.get(k + '.reason')}" for k in bad))
    if calib:
        params = calibrate(ref, params, model)
        model = model_figures(params, short=short, jobs=jobs, progress=progress)
    gains = state_gains_db(params, short=short, jobs=jobs, progress=progress)
    t_model = time.time() - t2
    rows = agreement(ref.values, model)
    steps = [(k, ref.att_db[k], None if gains[k] is None or gains[0] is None else gains[0] - gains[k])
             for k in sorted(gains)]
    BUILD.mkdir(parents=True, exist_ok=True)
    params_path().write_text(json.dumps({"module": MODULE, "va": str(VA.relative_to(env.REPO)), "osdi": osdi.name,
                                         "params": params, "reference": ref.values, "model": model,
                                         "state_gain_db": gains}, indent=2, default=float))
    (BUILD / "chain_beh.lib").write_text(f"* fitted by kerf.behav; load {osdi} with pre_osdi\n{model_card(params)}\n")
    md = ["# Chain: behavioural model against the transistor level (tt)", "",
          "| figure | transistor level | model | difference | allowed | |", "|---|---|---|---|---|---|"]
    for k, r, m, d, a, ok in rows:
        md.append(f"| {k} | {r:.3f} | {'-' if m is None else f'{m:.3f}'} | {'-' if d is None else f'{d:+.3f}'} "
                  f"| +-{a:.3g} | {'ok' if ok else 'FAIL'} |")
    s11m = model.get("s11_if_db")
    md.append(f"| s11_if_db | {ref.values['s11_if_db']:.3f} (worst state) | "
              f"{'-' if s11m is None else f'{s11m:.3f}'} (state 0's impedance) | | reported | |")
    md += ["", "Attenuator states on the model (loss from its bits against the attenuator's ac_transfer, dB):", "",
           "| state | attenuator (transistor level) | model gain(0) - gain(k) |", "|---|---|---|"]
    md += [f"| {k} | {a:.3f} | {'-' if g is None else f'{g:.3f}'} |" for k, a, g in steps]
    md += ["", "Python emulation of the benches on the fitted equations (before the simulated check): " +
           ", ".join(f"{k} {emu[k]:.3f}" for k in ("conv_gain_db", "op1db_dbm", "oip3_dbm", "lo_leak_dbc")),
           "", "Parameters (build/behav/chain_beh.lib):", "", "```", *[f"{k} = {params[k]:.6g}" for k in sorted(params)], "```", "",
           f"Times: reference {t_ref:.1f} s (cached transistor-level runs are free), fit {t_fit:.1f} s, "
           f"model runs {t_model:.1f} s."]
    (BUILD / "chain_beh.md").write_text("\n".join(md) + "\n")
    return {"ref": ref, "params": params, "model": model, "rows": rows, "steps": steps, "md": "\n".join(md),
            "seconds": {"reference": t_ref, "fit": t_fit, "model": t_model}}


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m kerf.behav", description=__doc__.splitlines()[0])
    ap.add_argument("--full", action="store_true", help="the full sweeps instead of the short form")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    try:
        out = build(short=not a.full, jobs=a.jobs, progress=True)
    except KerfError as exc:
        print(f"kerf.behav: error: {exc}", file=sys.stderr)
        return 2
    print(out["md"])
    return 0 if all(r[-1] for r in out["rows"]) else 1


if __name__ == "__main__":
    sys.exit(main())
