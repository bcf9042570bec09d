"""The bench engine: spec figure -> xschem netlist -> ngspice runs over corners and mismatch -> value.

For each figure the engine netlists design/<block>/benches/<bench>.sch once, builds one deck per
(corner, sweep point) and per (seed, sweep point) for Monte Carlo, runs them all in parallel
(cached by deck hash), and hands each corner's runs to the figure's measure function.
A figure whose bench is missing or whose run failed is reported failed with the reason.
"""

from __future__ import annotations

import itertools
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from kerf import corners as C
from kerf import env
from kerf.deck import build_deck
from kerf.errors import KerfError
from kerf.netlist import DESIGN, netlist_sch
from kerf.run import RunResult, run_many
from kerf.spec import Figure

MC_SEED0 = 1  # seeds are MC_SEED0 .. MC_SEED0+runs-1, fixed


@dataclass
class Point:
    """One bench run: its sweep parameters and result."""
    params: dict
    run: RunResult
    corner: C.Corner | None = None


@dataclass
class Value:
    value: float | None
    reason: str = ""  # why it failed, when value is None

    @property
    def ok(self) -> bool:
        return self.value is not None and self.value == self.value


@dataclass
class FigureResult:
    figure: Figure
    corners: dict = field(default_factory=dict)   # corner name -> Value
    mc: list = field(default_factory=list)        # Value per seed
    mc_seeds: list = field(default_factory=list)  # the seed of each mc entry
    seconds: float = 0.0
    error: str = ""                               # the figure could not be set up at all
    points: dict = field(default_factory=dict)    # label (corner or mc<seed>) -> its Points, for callers that fit from runs

    @property
    def mc_stat(self) -> Value | None:
        if not self.figure.mc_runs and not self.mc:
            return None
        if not self.mc:
            return Value(None, self.error or "no Monte Carlo runs")
        bad = [v for v in self.mc if not v.ok]
        if bad:
            return Value(None, f"{len(bad)}/{len(self.mc)} Monte Carlo runs failed: {bad[0].reason}")
        vals = np.array([v.value for v in self.mc])
        stat = self.figure.mc_stat
        lim = self.figure.limit
        if stat == "worst":
            return Value(lim.worst(list(vals)))
        if stat == "p95":
            return Value(float(np.percentile(vals, 95)))
        if stat == "p5":
            return Value(float(np.percentile(vals, 5)))
        return Value(float(np.mean(vals)))

    def all_values(self) -> list[Value]:
        out = list(self.corners.values())
        st = self.mc_stat
        if st is not None:
            out.append(st)
        return out

    @property
    def worst(self) -> float | None:
        vals = self.all_values()
        if not vals or any(not v.ok for v in vals):
            return None
        return self.figure.limit.worst([v.value for v in vals])

    @property
    def passed(self) -> bool:
        vals = self.all_values()
        return bool(vals) and not self.error and all(v.ok for v in vals) and self.figure.limit.passes(self.worst)

    @property
    def margin(self) -> float | None:
        return self.figure.limit.margin(self.worst)

    @property
    def reason(self) -> str:
        if self.error:
            return self.error
        for name, v in list(self.corners.items()) + [("mc", self.mc_stat)]:
            if v is not None and not v.ok:
                return f"{name}: {v.reason}"
        return ""


def bench_params(cond: dict) -> dict:
    """SPICE parameters for a bench from a figure's conditions: numbers pass through;
    atten_state k also gives the attenuator's control bits b0..b2 in volts (bit i = (k>>i)&1)."""
    p = {k: float(v) for k, v in cond.items() if isinstance(v, (int, float)) and not isinstance(v, bool)}
    if "atten_state" in cond:
        k = int(cond["atten_state"])
        if not 0 <= k <= 7:
            raise KerfError("conditions.atten_state", f"{k} is not a 3-bit state 0..7")
        for i in range(3):
            p[f"bit{i}"] = float((k >> i) & 1)
    return p


def _bit_voltages(p: dict, vdd: float) -> dict:
    out = dict(p)
    for i in range(3):
        if f"bit{i}" in out:
            out[f"b{i}"] = out.pop(f"bit{i}") * vdd
    return out


@dataclass
class LayoutRun:
    """A `layout` bench's run: the block's layout built by kerf.layout (no simulation)."""
    layout: object                                # kerf.layout.LayoutBuild
    ok: bool = True
    reason: str = ""

    @property
    def dir(self) -> Path:
        return self.layout.gds.parent


class Engine:
    def __init__(self, design_root: Path = DESIGN, short: bool = False, jobs: int | None = None,
                 netlist_dir: Path | None = None, progress: bool = True, timeout_s: float = 1800.0,
                 view: str = "sch", rc: str | None = None, view_block: str | None = None):
        self.design_root = Path(design_root)
        # "sch": the block's schematic; "pex": its RC-extracted layout (kerf.pex); or an object with
        # use_view(netlist, block, design_root, where) -> netlist and deck_extra() -> str (e.g. kerf.behav.BehavView)
        self.view = view
        # the extracted view runs each corner on the extraction style kerf.corners pairs it with (Corner.rc);
        # rc names one style for every corner instead (the comparison with the nominal extraction, kerf.pexreport)
        self.rc = rc
        # the block whose subcircuit the view replaces: the figure's own (None), or one block inside its bench
        # (the mixer's extraction in the chain's bench, the others' schematics: kerf.pexreport.rc_corner_report)
        self.view_block = view_block
        self.short = short
        self.jobs = jobs
        self.progress = progress
        self.timeout_s = timeout_s
        self.netlist_dir = netlist_dir or (env.RUNS / "netlists" / f"{abs(hash(str(self.design_root.resolve()))):x}")
        self._netlists: dict[tuple, str] = {}       # (block, bench, extraction style) -> netlist in this view
        self._sch_netlists: dict[tuple, str] = {}   # (block, bench) -> xschem's netlist

    def models_include(self) -> str:
        """`.include` of our spiral subcircuits, generated from <design_root>/spirals.yaml (cached by content)."""
        if not hasattr(self, "_models_inc"):
            self._models_inc = ""
            yml = self.design_root / "spirals.yaml"
            if yml.is_file():
                import hashlib

                from hand.spiral import write_subckts

                key = hashlib.sha256(yml.read_bytes()).hexdigest()[:12]
                lib = env.RUNS / "models" / f"spirals-{key}.lib"
                if not lib.exists():
                    # written whole, then renamed: a parallel worker never includes a half-written library
                    import os

                    lib.parent.mkdir(parents=True, exist_ok=True)
                    tmp = lib.with_name(f"{lib.name}.{os.getpid()}.tmp")
                    write_subckts(yml, tmp)
                    tmp.replace(lib)
                self._models_inc = f".include {lib}"
            if not isinstance(self.view, str):
                self._models_inc = "\n".join(x for x in (self._models_inc, self.view.deck_extra()) if x)
        return self._models_inc

    def deck_extra(self, netlist: str) -> str:
        """What every deck of this bench gets besides the netlist: models_include(), and on an extracted
        view the KLU solver (kerf.pex.SOLVER) unless the bench runs a `.noise` (ngspice 45: "Noise
        simulation is not (yet) supported with 'option KLU'")."""
        extra = self.models_include()
        if isinstance(self.view, str) and self.view != "sch" and not re.search(r"^\s*\.noise\b", netlist, re.M | re.I):
            from kerf.pex import SOLVER
            extra = "\n".join(x for x in (extra, SOLVER) if x)
        return extra

    def extracted(self) -> bool:
        return isinstance(self.view, str) and self.view != "sch"

    def rc_style(self, corner: C.Corner | None) -> str | None:
        """The extraction style a corner's decks use on the extracted view (None on any other view)."""
        if not self.extracted():
            return None
        return self.rc or (corner or C.CORNERS["tt"]).rc

    def run_name(self, fig, label: str) -> str:
        """The run folder's name (before its deck hash): block, bench, view if not the schematic (and the
        extraction style when one is forced on every corner), label."""
        tag = f"-{self.view}" if self.extracted() else ""
        if self.extracted() and self.view_block:
            tag += f"-{self.view_block}"
        if self.extracted() and self.rc:
            from kerf.pex import style_tag
            tag += f"-rc{style_tag(self.rc)}"
        return f"{fig.block}-{fig.bench}{tag}-{label}"

    def bench_sch(self, block: str, bench: str) -> Path:
        return self.design_root / block / "benches" / f"{bench}.sch"

    def netlist(self, block: str, bench: str, corner: C.Corner | None = None) -> str:
        """The bench's netlist with the block's subcircuit in this engine's view; on the extracted view the
        one extracted in the style of `corner` (tt's if None)."""
        style = self.rc_style(corner)
        key = (block, bench, style)
        if key not in self._netlists:
            sch = self.bench_sch(block, bench)
            if (block, bench) not in self._sch_netlists:       # xschem once per bench, whatever the style
                if not sch.is_file():
                    raise KerfError(str(sch), f"bench '{bench}' of block '{block}' does not exist (not built yet)")
                self._sch_netlists[(block, bench)] = netlist_sch(sch, self.netlist_dir / block / bench, self.design_root)
            text = self._sch_netlists[(block, bench)]
            if not isinstance(self.view, str):
                text = self.view.use_view(text, block, self.design_root, where=str(sch))
            elif self.view != "sch":
                from kerf.pex import use_view
                text = use_view(text, self.view_block or block, self.view, self.design_root, where=str(sch),
                                style=style)
            self._netlists[key] = text
        return self._netlists[key]

    def effective(self, fig: Figure) -> Figure:
        """The figure as this engine runs it: the short form takes the figure's `short:` overrides."""
        if not self.short or not fig.short:
            return fig
        mc = fig.short.get("mc", {})
        return replace(fig, mc_runs=int(mc.get("runs", fig.mc_runs)), mc_stat=mc.get("stat", fig.mc_stat),
                       sweep=fig.short.get("sweep", fig.sweep), corners=tuple(fig.short.get("corners", fig.corners)))

    def decks(self, fig: Figure) -> list[tuple[str, dict, C.Corner, str]]:
        """(label, sweep params, corner, deck) for every simulated run of the (effective) figure, as evaluate
        hands them to run_many."""
        out = []
        for label, sp, c in self.plan(fig):
            netlist = self.netlist(fig.block, fig.bench, c)
            params = _bit_voltages(bench_params({**fig.conditions, **sp}), c.vdd_v)
            out.append((label, sp, c, build_deck(netlist, c, params, where=str(self.bench_sch(fig.block, fig.bench)),
                                                 extra=self.deck_extra(netlist))))
        return out

    def plan(self, fig: Figure) -> list[tuple[str, dict, C.Corner]]:
        """(label, sweep params, corner) for every run the figure needs; label is corner name or mc<seed>."""
        keys = list(fig.sweep)
        combos = [dict(zip(keys, vals)) for vals in itertools.product(*(fig.sweep[k] for k in keys))] or [{}]
        out = []
        for c in C.expand(list(fig.corners), f"{fig.name}.corners"):
            out += [(c.name, sp, c) for sp in combos]
        for s in range(MC_SEED0, MC_SEED0 + fig.mc_runs):
            c = C.mismatch(s)
            out += [(c.name, sp, c) for sp in combos]
        return out

    def evaluate(self, figs: list[Figure], spec=None) -> list[FigureResult]:
        """Evaluate figures; all their runs go to the pool together so every core stays busy.

        A figure that `uses` others gets their per-corner values (evaluated too if not asked for,
        from `spec` or the project's table) in its conditions as `uses`.
        """
        from kerf.figures import measure_fn

        names = {f.name for f in figs}
        extra = []
        for f in figs:
            for u in f.uses:
                if u not in names:
                    from kerf import spec as S

                    dep = (spec or S.load()).figure(u)
                    dep = replace(dep, mc_runs=0, corners=tuple(c for c in dep.corners if c in f.corners) or f.corners)
                    extra.append(dep)
                    names.add(u)
        asked = len(figs)
        figs = list(figs) + extra

        results: list[FigureResult] = []
        direct: list[tuple[int, str, Point]] = []
        jobs: list[tuple[str, str]] = []
        owners: list[tuple[int, str, dict]] = []
        for fig in figs:
            fig = self.effective(fig)
            fr = FigureResult(fig)
            results.append(fr)
            try:
                measure_fn(fig.measure, fig.name)  # unknown measure -> error now
                if fig.bench == "layout":           # measured from the block's layout, not simulated
                    run = self.layout_run(fig.block, fig.name)
                    for label, sp, c in self.plan(fig):
                        direct.append((len(results) - 1, label, Point(sp, run, c)))
                    continue
                for label, sp, c, deck in self.decks(fig):
                    jobs.append((self.run_name(fig, label), deck))
                    owners.append((len(results) - 1, label, sp, c))
            except KerfError as exc:
                fr.error = str(exc)
        t0 = time.time()
        done = run_many(jobs, self.jobs, progress="runs" if self.progress else None,
                                timeout=self.timeout_s) if jobs else []
        dt = time.time() - t0
        grouped: dict[tuple[int, str], list[Point]] = {}
        for (i, label, sp, c), rr in zip(owners, done):
            grouped.setdefault((i, label), []).append(Point(sp, rr, c))
        for i, label, pt in direct:
            grouped.setdefault((i, label), []).append(pt)
        later = [(k, v) for k, v in grouped.items() if results[k[0]].figure.uses]
        first = [(k, v) for k, v in grouped.items() if not results[k[0]].figure.uses]
        for (i, label), pts in first + later:
            fr = results[i]
            fig = fr.figure
            uses = {}
            for u in fig.uses:
                dep = next(r for r in results if r.figure.name == u)
                uses[u] = dep.corners.get(label) or Value(None, f"{u} was not run at {label}")
            fr.points[label] = pts
            v = self._measure(fig, pts, uses)
            if label.startswith("mc") and label[2:].isdigit():
                fr.mc.append(v)
                fr.mc_seeds.append(int(label[2:]))
            else:
                fr.corners[label] = v
        for fr in results:
            fr.seconds = dt
        return results[:asked]

    def layout_run(self, block: str, where: str) -> LayoutRun:
        """The block's layout, built (or reused) by kerf.layout from design/<block>/layout/<block>.tcl."""
        from kerf import layout

        import hashlib

        root = self.design_root
        out = None if root.resolve() == layout.DESIGN.resolve() else \
            env.RUNS / "layout" / hashlib.sha256(str(root.resolve()).encode()).hexdigest()[:12] / block
        try:
            return LayoutRun(layout.build(block, out_dir=out, design_root=root))
        except KerfError as exc:
            raise KerfError(where, f"the layout of block '{block}' cannot be built: {exc}")

    def _measure(self, fig: Figure, pts: list[Point], uses: dict | None = None) -> Value:
        from kerf.figures import measure_fn

        failed = [p for p in pts if not p.run.ok]
        if failed:
            r = failed[0].run
            return Value(None, f"run {r.dir.name} failed: {r.reason}")
        for u, v in (uses or {}).items():
            if not v.ok:
                return Value(None, f"needs {u}, which failed: {v.reason}")
        cond = dict(fig.conditions)
        if uses:
            cond["uses"] = {u: v.value for u, v in uses.items()}
        try:
            return Value(float(measure_fn(fig.measure, fig.name)(pts, cond)))
        except KerfError as exc:
            return Value(None, str(exc))
        except Exception as exc:  # a measurement bug must not pass silently
            return Value(None, f"measure {fig.measure} raised {type(exc).__name__}: {' '.join(str(exc).split())[:160]}")
