"""The specification table: one YAML file states each limit, its bench, conditions and unit.

Layout (design/chain/spec.yaml):

    rows:                       # one per line of the brief's table, none ever dropped
      - row: atten_step
        title: attenuator step error / phase change
        figures:
          - name: step_error_db         # designer's name, unit in the name
            block: attenuator           # design/<block>/
            bench: ac_transfer          # design/<block>/benches/<bench>.sch
            measure: atten_step_error_db  # kerf.figures registry
            unit: dB
            max: 0.5                    # the limit in force (min: and/or max:)
            brief: {max: 0.5}           # the brief's figure, printed beside a revised limit
            reason: ...                 # required when the limit differs from the brief
            conditions: {f_hz: 100e6}   # fixed bench parameters and measure arguments
            sweep: {state: [0, 1, ..]}  # bench runs per corner, reduced by the measure
            corners: [tt, ss, ff]
            mc: {runs: 40, stat: worst} # fixed-seed mismatch runs
    corners:                    # the corner definitions as the table states them (optional; kerf/corners.py
      ss: {mos: mos_ss, res: res_wcs, cap: cap_wcs, temp_c: 125, vdd_v: 1.08, rc_extraction: ngspice(hrhc)}
                                # is what the engine runs: tests/test_corners.py compares the two)

A malformed table is a KerfError naming the file and the field.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

from kerf import corners as _corners
from kerf.errors import KerfError

SPEC = Path(__file__).resolve().parent.parent / "design" / "chain" / "spec.yaml"
MC_STATS = ("worst", "p95", "p5", "mean")
# the statistic must judge the side the limit is on: the 95th percentile of a figure that must stay under
# a maximum, the 5th of one that must stay over a minimum; the worst seed judges either side; a mean says
# nothing of the yield and judges none
STAT_FITS = {"worst": ("min", "max", "both"), "p95": ("max",), "p5": ("min",), "mean": ()}


def limit_side(lim: "Limit") -> str:
    return "both" if lim.min is not None and lim.max is not None else "min" if lim.min is not None else "max"


@dataclass(frozen=True)
class Limit:
    min: float | None = None
    max: float | None = None

    def passes(self, value: float | None) -> bool:
        if value is None or value != value:  # missing or NaN: a failed figure
            return False
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def margin(self, value: float | None) -> float | None:
        """Distance to the limit, positive when inside it (the tighter side if both)."""
        if value is None or value != value:
            return None
        m = []
        if self.min is not None:
            m.append(value - self.min)
        if self.max is not None:
            m.append(self.max - value)
        return min(m)

    def worst(self, values: list[float]) -> float | None:
        vals = [v for v in values if v is not None and v == v]
        if not vals:
            return None
        if self.min is not None and self.max is not None:
            return min(vals, key=lambda v: self.margin(v))
        return min(vals) if self.min is not None else max(vals)

    def text(self, unit: str) -> str:
        if self.min is not None and self.max is not None:
            return f"{self.min:g} .. {self.max:g} {unit}"
        if self.min is not None:
            return f">= {self.min:g} {unit}"
        return f"<= {self.max:g} {unit}"


@dataclass(frozen=True)
class Figure:
    name: str
    row: str
    block: str
    bench: str
    measure: str
    unit: str
    limit: Limit
    brief: Limit
    reason: str = ""
    conditions: dict = field(default_factory=dict)
    sweep: dict = field(default_factory=dict)
    corners: tuple = ("tt", "ss", "ff")
    mc_runs: int = 0
    mc_stat: str = "worst"
    mc_sensitivity: bool = False
    uses: tuple = ()            # figures whose per-corner values this figure's measure needs
    short: dict = field(default_factory=dict)

    @property
    def revised(self) -> bool:
        return self.limit != self.brief

    def frozen(self) -> dict:
        """What the freeze covers (tests/cases/frozen_spec.yaml): limits, unit, bench, conditions, sweep,
        corners, Monte Carlo runs and statistic."""
        return {"unit": self.unit, "min": self.limit.min, "max": self.limit.max,
                "brief_min": self.brief.min, "brief_max": self.brief.max,
                "block": self.block, "bench": self.bench, "measure": self.measure,
                "conditions": dict(self.conditions), "sweep": dict(self.sweep), "corners": list(self.corners),
                "mc_runs": self.mc_runs, "mc_stat": self.mc_stat if self.mc_runs else None}


@dataclass(frozen=True)
class Row:
    row: str
    title: str
    figures: tuple


CORNER_KEYS = ("mos", "res", "cap", "temp_c", "vdd_v", "rc_extraction")
CORNER_NAMES = ("tt", "ss", "ff", "supply", "mc")


@dataclass(frozen=True)
class Spec:
    path: Path
    rows: tuple
    corners: dict = field(default_factory=dict)   # the table's corner definitions: name -> CORNER_KEYS

    @property
    def figures(self) -> list[Figure]:
        return [f for r in self.rows for f in r.figures]

    def figure(self, name: str) -> Figure:
        for f in self.figures:
            if f.name == name:
                return f
        raise KerfError(str(self.path), f"no figure named '{name}'")


def _num(v):
    """PyYAML reads 100e6 (no dot) as a string: take any numeric-looking string as a float."""
    if isinstance(v, str):
        try:
            return float(v)
        except ValueError:
            return v
    if isinstance(v, list):
        return [_num(x) for x in v]
    return v


def _limit(d, where: str, required: bool = True) -> Limit:
    if not isinstance(d, dict):
        raise KerfError(where, "must be a mapping with min: and/or max:")
    extra = set(d) - {"min", "max"}
    if extra:
        raise KerfError(where, f"unknown key(s) {sorted(extra)}; only min and max")
    lo, hi = d.get("min"), d.get("max")
    for k, v in (("min", lo), ("max", hi)):
        if v is not None and (isinstance(v, bool) or not isinstance(v, (int, float))):
            raise KerfError(f"{where}.{k}", f"'{v}' is not a number")
    if required and lo is None and hi is None:
        raise KerfError(where, "states no limit (min or max)")
    return Limit(None if lo is None else float(lo), None if hi is None else float(hi))


_FIG_KEYS = {"name", "block", "bench", "measure", "unit", "min", "max", "brief", "reason",
             "conditions", "sweep", "corners", "mc", "short", "note", "uses"}


def read_yaml(path: Path, missing: str):
    """A YAML file's content; a missing file or bad YAML is a one-line KerfError naming the file (and line)."""
    if not path.is_file():
        raise KerfError(str(path), missing)
    try:
        return yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        mark = getattr(exc, "problem_mark", None)
        at = f" line {mark.line + 1}" if mark else ""
        raise KerfError(f"{path}{at}", f"not valid YAML: {getattr(exc, 'problem', exc)}") from None


def load(path: Path | str = SPEC) -> Spec:
    path = Path(path)
    doc = read_yaml(path, "specification table not found")
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise KerfError(f"{path}: rows", "missing or empty list of rows")
    rows, names = [], set()
    for i, r in enumerate(doc["rows"]):
        rw = f"{path}: rows[{i}]"
        if not isinstance(r, dict):
            raise KerfError(rw, "must be a mapping")
        if "row" in r:
            rw = f"{path}: row {r['row']}"
        for k in ("row", "title", "figures"):
            if k not in r:
                raise KerfError(f"{rw}.{k}", "missing")
        if not isinstance(r["figures"], list) or not r["figures"]:
            raise KerfError(f"{rw}.figures", "missing or empty")
        figs = []
        for j, f in enumerate(r["figures"]):
            fw = f"{rw}.figures[{j}]"
            if not isinstance(f, dict):
                raise KerfError(fw, "must be a mapping")
            if "name" in f:
                fw = f"{rw}.{f['name']}"
            unknown = set(f) - _FIG_KEYS
            if unknown:
                raise KerfError(fw, f"unknown field(s) {sorted(unknown)}")
            for k in ("name", "block", "bench", "measure", "unit", "brief"):
                if f.get(k) in (None, ""):
                    raise KerfError(f"{fw}.{k}", "missing")
            if f["name"] in names:
                raise KerfError(f"{fw}.name", "duplicate figure name")
            names.add(f["name"])
            limit = _limit({k: f[k] for k in ("min", "max") if k in f}, f"{fw}.min/max")
            brief = _limit(f["brief"], f"{fw}.brief")
            reason = str(f.get("reason", "") or "").strip()
            if limit != brief and not reason:
                raise KerfError(f"{fw}.reason", "the limit differs from the brief's figure but no engineering reason is written")
            crn = f.get("corners", ["tt", "ss", "ff"])
            if not isinstance(crn, list):
                raise KerfError(f"{fw}.corners", "must be a list")
            _corners.expand(crn, f"{fw}.corners")  # unknown corner names fail here
            mc = f.get("mc") or {}
            if not isinstance(mc, dict) or (mc and not isinstance(mc.get("runs"), int)):
                raise KerfError(f"{fw}.mc", "must be a mapping with an integer 'runs'")
            if set(mc) - {"runs", "stat", "sensitivity"}:
                raise KerfError(f"{fw}.mc", f"unknown key(s) {sorted(set(mc) - {'runs', 'stat', 'sensitivity'})}")
            if mc and mc["runs"] < 1:
                raise KerfError(f"{fw}.mc.runs", f"{mc['runs']} is not a positive number of runs")
            stat = mc.get("stat", "worst")
            if stat not in MC_STATS:
                raise KerfError(f"{fw}.mc.stat", f"'{stat}' is not one of {MC_STATS}")
            if mc and limit_side(limit) not in STAT_FITS[stat]:
                raise KerfError(f"{fw}.mc.stat", f"'{stat}' does not judge a limit {limit.text(str(f['unit']))} "
                                                 f"(a max limit takes p95 or worst, a min limit p5 or worst)")
            for k in ("conditions", "sweep", "short"):
                if not isinstance(f.get(k, {}), dict):
                    raise KerfError(f"{fw}.{k}", "must be a mapping")
            smc = (f.get("short") or {}).get("mc") or {}
            if smc and (not isinstance(smc, dict) or smc.get("stat", stat) not in MC_STATS
                        or limit_side(limit) not in STAT_FITS[smc.get("stat", stat)]):
                raise KerfError(f"{fw}.short.mc.stat", f"'{smc.get('stat') if isinstance(smc, dict) else smc}' "
                                                       f"does not judge a limit {limit.text(str(f['unit']))}")
            for k, v in f.get("sweep", {}).items():
                if not isinstance(v, list) or not v:
                    raise KerfError(f"{fw}.sweep.{k}", "must be a non-empty list")
            figs.append(Figure(
                name=f["name"], row=r["row"], block=f["block"], bench=f["bench"], measure=f["measure"],
                unit=str(f["unit"]), limit=limit, brief=brief, reason=reason,
                conditions={k: _num(v) for k, v in f.get("conditions", {}).items()},
                sweep={k: _num(v) for k, v in f.get("sweep", {}).items()},
                corners=tuple(crn), mc_runs=int(mc.get("runs", 0)), mc_stat=stat,
                mc_sensitivity=bool(mc.get("sensitivity", False)),
                uses=tuple(f.get("uses", []) or []),
                short=dict(f.get("short", {}))))
        rows.append(Row(r["row"], str(r["title"]), tuple(figs)))
    for r in rows:
        for f in r.figures:
            for u in f.uses:
                if u not in names:
                    raise KerfError(f"{path}: row {r.row}.{f.name}.uses", f"no figure named '{u}'")
    return Spec(path, tuple(rows), _corner_table(doc.get("corners"), f"{path}: corners"))


def _corner_table(d, where: str) -> dict:
    """The table's corner definitions (none: an empty mapping), each with every key of CORNER_KEYS."""
    if d is None:
        return {}
    if not isinstance(d, dict) or not d:
        raise KerfError(where, "must be a non-empty mapping of corner names")
    out = {}
    for name, c in d.items():
        w = f"{where}.{name}"
        if name not in CORNER_NAMES:
            raise KerfError(w, f"'{name}' is not a corner (one of {', '.join(CORNER_NAMES)})")
        if not isinstance(c, dict):
            raise KerfError(w, "must be a mapping")
        for k in CORNER_KEYS:
            if k not in c or c[k] in (None, ""):
                raise KerfError(f"{w}.{k}", "missing")
        if set(c) - set(CORNER_KEYS):
            raise KerfError(w, f"unknown field(s) {sorted(set(c) - set(CORNER_KEYS))}")
        num = lambda x: float(x) if isinstance(_num(x), (int, float)) and not isinstance(x, bool) else None
        v = c["vdd_v"]
        vdd = [num(x) for x in v] if isinstance(v, list) else num(v)
        if None in (vdd if isinstance(vdd, list) else [vdd]) or vdd == []:
            raise KerfError(f"{w}.vdd_v", f"{v!r} is not a voltage (or a list of them)")
        t = num(c["temp_c"])
        if t is None:
            raise KerfError(f"{w}.temp_c", f"{c['temp_c']!r} is not a temperature")
        out[name] = {"mos": str(c["mos"]), "res": str(c["res"]), "cap": str(c["cap"]), "temp_c": t, "vdd_v": vdd,
                     "rc_extraction": str(c["rc_extraction"])}
    return out
