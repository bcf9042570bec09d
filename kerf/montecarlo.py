"""Monte Carlo yield and sensitivity: the statistic against the limit, the yield with its confidence
interval, and the devices whose mismatch moves the figure most.

Sensitivity: for every seed of a figure's Monte Carlo, an operating-point deck of the same bench
netlist with the same seed draws the same mismatch (setseed N; reset re-evaluates the instance
parameters in netlist order - the analysis line does not change the order). It saves each MOS
instance's `delvto` (the kit's per-instance threshold mismatch, sg13g2_moslv_mod_mismatch.lib);
the figure is then correlated, seed by seed, with every device's delvto.
"""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from kerf import corners as C
from kerf.deck import build_deck
from kerf.engine import Engine, FigureResult
from kerf.errors import KerfError
from kerf.run import run_many

_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
_ANALYSES = re.compile(r"^\s*\.(tran|ac|sp|noise|op|dc|options|save|ic|nodeset)\b.*$", re.I | re.M)


def clopper_pearson(k: int, n: int, conf: float = 0.95) -> tuple[float, float]:
    from scipy.stats import beta

    a = 1 - conf
    lo = 0.0 if k == 0 else float(beta.ppf(a / 2, k, n - k + 1))
    hi = 1.0 if k == n else float(beta.ppf(1 - a / 2, k + 1, n - k))
    return lo, hi


@dataclass
class Yield:
    n: int
    passed: int
    stat_name: str
    stat: float
    lo: float
    hi: float

    @property
    def fraction(self) -> float:
        return self.passed / self.n


def yield_of(fr: FigureResult) -> Yield:
    vals = [v.value for v in fr.mc if v.ok]
    if not fr.mc or len(vals) != len(fr.mc):
        raise KerfError(f"figure {fr.figure.name}", "Monte Carlo incomplete: " + (fr.reason or "no runs"))
    k = sum(fr.figure.limit.passes(v) for v in vals)
    lo, hi = clopper_pearson(k, len(vals))
    st = fr.mc_stat
    return Yield(len(vals), k, fr.figure.mc_stat, st.value, lo, hi)


def mos_paths(netlist: str) -> list[tuple[str, str]]:
    """(ngspice instance path, model) of every kit MOS in the flattened hierarchy of a netlist."""
    subckts: dict[str, list[str]] = {}
    top: list[str] = []
    cur = None
    for line in netlist.splitlines():
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            cur = s.split()[1].lower()
            subckts[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif s and s[0] in "xX":
            (subckts[cur] if cur else top).append(s)

    def inst(line):
        toks = line.split()
        names = [t for t in toks[1:] if "=" not in t]
        return toks[0].lower(), names[-1].lower() if names else ""

    out: list[tuple[str, str]] = []

    def walk(lines, prefix, depth=0):
        if depth > 20:
            raise KerfError("netlist", "subcircuit recursion deeper than 20")
        for ln in lines:
            name, model = inst(ln)
            if model in _MOS:
                out.append((f"{prefix}{name}", model))
            elif model in subckts:
                walk(subckts[model], f"{prefix}{name}.", depth + 1)

    walk(top, "")
    return out


def sensitivity(engine: Engine, fr: FigureResult, top: int = 6) -> list[tuple[str, float, float]]:
    """(device, correlation, slope per mV of delvto) for the devices that move the figure most."""
    fig = fr.figure
    seeds = fr.mc_seeds
    vals = np.array([v.value for v in fr.mc], float)
    if len(seeds) < 5 or not np.all(np.isfinite(vals)):
        raise KerfError(f"figure {fig.name}", "sensitivity needs at least 5 finished Monte Carlo runs")
    netlist = engine.netlist(fig.block, fig.bench, C.mismatch(seeds[0]))
    devs = mos_paths(netlist)
    if not devs:
        raise KerfError(f"bench {fig.bench}", "no kit MOS device in the netlist")
    body = _ANALYSES.sub("", netlist)
    saves = " ".join(f"@n.{p}.n{m}[delvto]" for p, m in devs)
    body = body.replace("\n.end", f"\n.op\n.save {saves}\n.end") if "\n.end" in body else body + f"\n.op\n.save {saves}\n"
    from kerf.engine import _bit_voltages, bench_params

    sweep0 = {k: v[0] for k, v in fig.sweep.items()}
    decks = []
    for s in seeds:
        c = C.mismatch(s)
        params = _bit_voltages(bench_params({**fig.conditions, **sweep0}), c.vdd_v)
        decks.append((f"{fig.block}-{fig.bench}-mcop{s}", build_deck(body, c, params, extra=engine.deck_extra(body))))
    runs = run_many(decks, engine.jobs, progress="sensitivity" if engine.progress else None)
    dv = np.zeros((len(seeds), len(devs)))
    for i, r in enumerate(runs):
        raw = r.read()
        names = {n.lower(): n for n in raw.get_trace_names()}
        for j, (p, m) in enumerate(devs):
            key = f"v(@n.{p}.n{m}[delvto])"
            dv[i, j] = float(np.real(raw.get_trace(names[key]).get_wave())[0])
    out = []
    for j, (p, m) in enumerate(devs):
        x = dv[:, j]
        if np.std(x) == 0:
            continue
        rho = float(np.corrcoef(x, vals)[0, 1])
        slope = float(np.polyfit(x * 1e3, vals, 1)[0])
        out.append((p, rho, slope))
    out.sort(key=lambda t: -abs(t[1]))
    return out[:top]


def yield_report_md(fr: FigureResult, sens: list | None = None) -> str:
    y = yield_of(fr)
    f = fr.figure
    lines = [f"### Monte Carlo yield: `{f.name}` ({y.n} fixed seeds {min(fr.mc_seeds)}..{max(fr.mc_seeds)}, mismatch at tt)",
             "",
             f"- {y.stat_name} = {y.stat:.3g} {f.unit} against the limit {f.limit.text(f.unit)}: "
             f"{'pass' if f.limit.passes(y.stat) else 'FAIL'}",
             f"- yield {y.passed}/{y.n} = {100 * y.fraction:.0f} %, 95 % confidence interval "
             f"{100 * y.lo:.0f}-{100 * y.hi:.0f} % (Clopper-Pearson)",
             f"- spread: min {min(v.value for v in fr.mc):.3g}, median {np.median([v.value for v in fr.mc]):.3g}, "
             f"max {max(v.value for v in fr.mc):.3g} {f.unit}"]
    if sens:
        lines += ["", "| device | correlation with the figure | slope per mV of its delvto |", "|---|---|---|"]
        lines += [f"| `{p}` | {rho:+.2f} | {slope:+.3g} {f.unit}/mV |" for p, rho, slope in sens]
    return "\n".join(lines)
