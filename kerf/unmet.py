"""The one list of what is not met: `make unmet` prints it, and CI prints it at its very end.

Two parts, nothing else:
  1. every figure of the specification table (design/chain/spec.yaml) at each of its corners (the supply
     sweep expanded) and its Monte Carlo statistic, on the schematic and on the extracted view, that is
     not met: its value is beyond the limit, its measurement failed, or no valid result holds it (not run);
  2. every entry of the brief's inventory (design/brief.yaml) that is not found built.
The list is empty only when every figure is met everywhere and every entry is built.

Where a value comes from: the results files `python -m kerf check` writes (kerf.results), in build/ (this
machine's runs) and their committed copies in docs/results/ (`python -m kerf.unmet --keep`, which make main
calls after the whole table). A results file is valid only while its `inputs` hash (kerf.results.INPUTS:
the design, the corners, decks and measures) is today's, and a figure's entry only while its bench,
measure, conditions and sweep are the table's: otherwise it is stale and its figures count as not run. An
entry run with the table's own sweep and Monte Carlo is the figure itself; one run with the `short:` form
(the CI short form) is shown beside a not-run figure, never counted as met. On the extracted view each
corner counts only from a file that ran it on the RC extraction kerf.corners pairs it with today (the file's
`rc_extraction`: tt on ngspice(), ss on ngspice(hrhc), ff on ngspice(lrlc), the supply sweep and the Monte
Carlo on tt's); the list's view column names that extraction.

    python -m kerf.unmet [--build build] [--kept docs/results] [--json FILE]   print the list; exit 0
    python -m kerf.unmet --keep build/results_chain.json ...                   commit-size copies in docs/results
"""

from __future__ import annotations

import ast
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from kerf import corners as C
from kerf import env
from kerf import results as R
from kerf import spec as S
from kerf.errors import KerfError

BRIEF = env.REPO / "design" / "brief.yaml"
BUILD = env.REPO / "build"
KEPT = env.REPO / "docs" / "results"
VIEWS = {"schematic": "schematic", "extracted": "pex"}   # the list's name -> the results files' view


# ---------------------------------------------------------------- the brief's inventory
@dataclass
class Item:
    item: str
    kind: str
    release: str
    found: dict
    what: str = ""


@dataclass
class Brief:
    path: Path
    views: tuple
    notes: dict
    items: list


_FOUND_KEYS = {"files", "tests", "figures", "corners", "benches"}


def load_brief(path: Path | str = BRIEF) -> Brief:
    path = Path(path)
    doc = S.read_yaml(path, "the brief's inventory is missing")
    if not isinstance(doc, dict) or not isinstance(doc.get("items"), list) or not doc["items"]:
        raise KerfError(f"{path}: items", "missing or empty list of items")
    figs = doc.get("figures") or {}
    views = tuple(figs.get("views") or ())
    bad = [v for v in views if v not in VIEWS]
    if not views or bad:
        raise KerfError(f"{path}: figures.views", f"must list views among {sorted(VIEWS)}" + (f"; unknown {bad}" if bad else ""))
    items = []
    for i, d in enumerate(doc["items"]):
        where = f"{path}: items[{i}]"
        if not isinstance(d, dict) or not d.get("item"):
            raise KerfError(f"{where}.item", "missing")
        where = f"{path}: item '{d['item']}'"
        if d.get("kind") not in ("block", "bench", "view", "fault"):
            raise KerfError(f"{where}.kind", f"'{d.get('kind')}' is not one of block, bench, view, fault")
        found = d.get("found")
        if not isinstance(found, dict) or not found or set(found) - _FOUND_KEYS:
            raise KerfError(f"{where}.found", f"must be a mapping of {sorted(_FOUND_KEYS)}")
        for k, v in found.items():
            if not isinstance(v, list) or not v or not all(isinstance(x, str) for x in v):
                raise KerfError(f"{where}.found.{k}", "must be a non-empty list of names")
        items.append(Item(str(d["item"]), d["kind"], str(d.get("release", "this")), found, str(d.get("what", ""))))
    return Brief(path, views, dict(figs.get("notes") or {}), items)


def _test_names(path: Path) -> set[str]:
    try:
        tree = ast.parse(path.read_text())
    except (OSError, SyntaxError):
        return set()
    return {n.name for n in tree.body if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)) and n.name.startswith("test_")}


def missing_parts(it: Item, spec: S.Spec, root: Path = env.REPO) -> list[str]:
    """What of an inventory entry is not there (empty: found built)."""
    out = []
    names = {f.name for f in spec.figures}
    for p in it.found.get("files", []):
        if not (root / p).is_file():
            out.append(f"file {p}")
    for t in it.found.get("tests", []):
        file, _, fn = t.partition("::")
        if not fn or fn not in _test_names(root / file):
            out.append(f"test {t}")
    for n in it.found.get("figures", []):
        if n not in names:
            out.append(f"figure {n} (not in {spec.path.name})")
    run_corners = {c for f in spec.figures for c in f.corners}
    for c in it.found.get("corners", []):
        if c not in run_corners:
            out.append(f"corner {c} (no figure runs it)")
    for b in it.found.get("benches", []):
        block, _, bench = b.partition("/")
        sch = root / "design" / block / "benches" / f"{bench}.sch"
        if not sch.is_file():
            out.append(f"bench {sch.relative_to(root)}")
        elif not any(f.block == block and f.bench == bench for f in spec.figures) and not _named_by_a_test(block, bench, root):
            out.append(f"bench {b} is drawn but no figure of the table and no test runs it")
    return out


def _named_by_a_test(block: str, bench: str, root: Path) -> bool:
    """A test that runs a bench names it as figure(s) with bench="<bench>" on block "<block>"."""
    for p in sorted((root / "tests").glob("test_*.py")):
        t = p.read_text()
        if f'bench="{bench}"' in t and f'"{block}"' in t:
            return True
    return False


# ---------------------------------------------------------------- results: which are valid
def _same(a, b) -> bool:
    """Equal as the table means it: numbers compared as floats, lists and mappings element by element."""
    if isinstance(a, dict) and isinstance(b, dict):
        return set(a) == set(b) and all(_same(a[k], b[k]) for k in a)
    if isinstance(a, (list, tuple)) and isinstance(b, (list, tuple)):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool) and not isinstance(b, bool):
        return math.isclose(float(a), float(b), rel_tol=1e-12, abs_tol=0.0)
    return a == b


def _conditions(f: S.Figure) -> dict:
    return {k: v for k, v in f.conditions.items() if isinstance(v, (int, float, str))}  # as kerf.results stores them


@dataclass
class Source:
    path: Path
    doc: dict
    kept: bool                      # a committed copy (docs/results) rather than this machine's build/
    stale: str = ""                 # why the whole file no longer counts

    @property
    def label(self) -> str:
        where = _rel(self.path)
        by = (self.doc.get("selection") or {}).get("by")
        form = ("CI short form" if self.doc.get("short") else f"run by {by}" if by else
                "whole table" if _whole(self.doc) else "partial run")
        return f"{form}, {where} ({str(self.doc.get('created', '?'))[:10]})"


def _whole(doc: dict) -> bool:
    sel = doc.get("selection") or {}
    return not sel.get("figure") and not sel.get("corners")


def _rel(p: Path) -> str:
    p = Path(p)
    return str(p.relative_to(env.REPO)) if p.is_absolute() and p.is_relative_to(env.REPO) else str(p)


def load_sources(dirs: list[tuple[Path, bool]]) -> tuple[list[Source], list[str]]:
    """Every results file in the folders (path, kept), with its staleness; unreadable files are errors."""
    out, errors = [], []
    hashes = {}
    for d, kept in dirs:
        for p in sorted(Path(d).glob("results_*.json")) if Path(d).is_dir() else []:
            try:
                doc = R.load(p)
            except KerfError as exc:
                errors.append(str(exc))
                continue
            view = R.norm_view(doc.get("view"))
            if view not in hashes:
                hashes[view] = R.inputs_hash(view)
            s = Source(p, doc, kept)
            if doc.get("inputs") != hashes[view]:
                s.stale = ("it holds no inputs hash" if not doc.get("inputs") else
                           "the design, corners, decks or measures changed since it was run")
            out.append(s)
    return out, errors


def entry_form(e: dict, f: S.Figure, doc: dict, spec: S.Spec) -> str:
    """'full' when a results entry ran the figure as the table states it, 'short' for its `short:` form,
    else the reason it is another figure (stale)."""
    for k, want in (("bench", f.bench), ("measure", f.measure), ("block", f.block)):
        if e.get(k) != want:
            return f"its {k} was {e.get(k)!r}, the table's is {want!r}"
    if not _same(e.get("conditions") or {}, _conditions(f)):
        return "its conditions differ from the table's"
    sweep = e.get("sweep") or {}
    if _same(sweep, f.sweep):
        form = "full"
    elif f.short.get("sweep") is not None and _same(sweep, f.short["sweep"]):
        form = "short"
    else:
        return "its sweep differs from the table's"
    # a figure that uses others (the dynamic range uses OP1dB) took their short form in a short run
    if doc.get("short") and any(spec.figure(u).short.get("sweep") for u in f.uses if u in {x.name for x in spec.figures}):
        form = "short"
    return form


def mc_form(e: dict, f: S.Figure) -> str | None:
    """'full' / 'short' when the entry's Monte Carlo is the table's or its short form, else None."""
    m = e.get("mc") or {}
    if not m:
        return None
    runs, stat = m.get("runs"), m.get("stat_name")
    if len(m.get("values") or []) != runs:          # fewer seeds than the run asked for are not its statistic
        return None
    if runs == f.mc_runs and stat == f.mc_stat:
        return "full"
    sm = f.short.get("mc") or {}
    if sm and runs == sm.get("runs", f.mc_runs) and stat == sm.get("stat", f.mc_stat):
        return "short"
    return None


# ---------------------------------------------------------------- the list
@dataclass
class Line:
    status: str                  # FAIL, FAILED (no value), NOT RUN, NOT BUILT
    block: str
    row: str
    what: str                    # figure name or inventory item
    where: str                   # corner, Monte Carlo statistic, or kind of item
    view: str
    value: str
    limit: str
    source: str
    note: str = ""
    rc: str = ""                 # on the extracted view: the RC extraction the corner is read from

    def cells(self) -> list[str]:
        return [self.status, self.block, self.row, self.what, self.where, self.view + (f" {self.rc}" if self.rc else ""),
                self.value, self.limit, self.source + (f"; see {self.note}" if self.note else "")]


def _fmt(v) -> str:
    return "-" if v is None else f"{v:.4g}"


@dataclass
class _Hit:
    form: str                    # full / short
    value: float | None
    reason: str
    src: Source
    extra: str = ""              # yield, for a Monte Carlo statistic


def paired_rc(label: str) -> str:
    """The extraction style today's pairing (kerf.corners) runs a corner label on; 'mc': the Monte Carlo's."""
    return (C.mismatch(1) if label == "mc" else C.corner(label)).rc


def rc_mismatch(doc: dict, label: str) -> str:
    """Why an extracted-view file's corner (or 'mc') does not count: it ran on another extraction than the
    pairing's, or does not say ('' when it is the paired one)."""
    ran = (doc.get("rc_extraction") or {}).get(label)
    want = paired_rc(label)
    if ran == want:
        return ""
    what = "its Monte Carlo" if label == "mc" else f"its {label}"
    if not ran:
        return f"{what} does not state its RC extraction (paired: {want})"
    return f"{what} ran on extraction {ran}, the pairing's is {want}"


def _hits(f: S.Figure, view: str, sources: list[Source], spec: S.Spec) -> tuple[dict, dict, list[str]]:
    """Per corner label and for the Monte Carlo: the valid hits (full before short, newest first), and the
    reasons results were set aside as stale (key '*': the whole entry; a corner label or 'mc': that corner's
    value only). On the extracted view a corner counts only where it ran on its paired extraction (rc_mismatch)."""
    corner_hits: dict[str, list[_Hit]] = {}
    mc_hits: list[_Hit] = []
    stale: dict[str, list[str]] = {}
    for s in sources:
        if R.norm_view(s.doc.get("view")) != VIEWS[view]:
            continue
        for e in s.doc["figures"]:
            if e.get("name") != f.name:
                continue
            if s.stale:
                stale.setdefault("*", []).append(f"{_rel(s.path)}: {s.stale}")
                continue
            form = entry_form(e, f, s.doc, spec)
            if form not in ("full", "short"):
                stale.setdefault("*", []).append(f"{_rel(s.path)}: {form}")
                continue
            for c, v in (e.get("corners") or {}).items():
                why = rc_mismatch(s.doc, c) if view == "extracted" else ""
                if why:
                    stale.setdefault(c, []).append(f"{_rel(s.path)}: {why}")
                    continue
                corner_hits.setdefault(c, []).append(_Hit(form, v.get("value"), v.get("reason") or "", s))
            mf = mc_form(e, f)
            if mf is not None and view == "extracted" and rc_mismatch(s.doc, "mc"):
                stale.setdefault("mc", []).append(f"{_rel(s.path)}: {rc_mismatch(s.doc, 'mc')}")
                mf = None
            if mf is not None:
                m = e["mc"]
                y = m.get("yield") or {}
                extra = (f"yield {y['passed']}/{y['n']} [{100 * y['lo']:.0f}-{100 * y['hi']:.0f} %]" if y else "")
                mc_hits.append(_Hit("full" if form == "full" and mf == "full" else "short", m.get("stat"),
                                    m.get("stat_reason") or "", s, extra))
    order = lambda h: (h.form == "full", not h.src.kept, str(h.src.doc.get("created", "")))
    for lst in list(corner_hits.values()) + [mc_hits]:
        lst.sort(key=order, reverse=True)
    return corner_hits, mc_hits, stale


def figure_lines(spec: S.Spec, sources: list[Source], views=("schematic", "extracted"), notes: dict | None = None) -> list[Line]:
    notes = notes or {}
    titles = {r.row: r.title for r in spec.rows}
    out = []
    for view in views:
        for f in spec.figures:
            lim = f.limit.text(f.unit)
            corner_hits, mc_hits, stale = _hits(f, view, sources, spec)
            note = notes.get("extracted") if view == "extracted" else ""
            note = notes.get(f.name, "") if not note else note
            slots = [(c.name, c.name, corner_hits.get(c.name, [])) for c in C.expand(list(f.corners), f.name)]
            if f.mc_runs:
                slots.append((f"Monte Carlo {f.mc_stat} of {f.mc_runs}", "mc", mc_hits))
            for where, label, hits in slots:
                full = [h for h in hits if h.form == "full"]
                line = Line("", f.block, titles.get(f.row, f.row), f.name, where, view, "-", lim, "", note,
                            paired_rc(label) if view == "extracted" else "")
                if full:
                    h = full[0]
                    if h.value is not None and f.limit.passes(h.value):
                        continue                                   # met
                    line.status = "FAIL" if h.value is not None else "FAILED"
                    line.value = f"{_fmt(h.value)} {f.unit}" if h.value is not None else f"no value: {' '.join(h.reason.split())[:100]}"
                    line.source = h.src.label + (f", {h.extra}" if h.extra else "")
                else:
                    line.status = "NOT RUN"
                    short = [h for h in hits if h.form == "short"]
                    if short:
                        h = short[0]
                        verdict = "pass" if h.value is not None and f.limit.passes(h.value) else "FAIL"
                        line.value = f"short form only: {_fmt(h.value)} {f.unit} ({verdict})"
                        line.source = h.src.label + (f", {h.extra}" if h.extra else "")
                    elif stale.get(label) or stale.get("*"):
                        line.source = "stale: " + (stale.get(label) or stale["*"])[0]
                    else:
                        line.source = "no results file holds it"
                out.append(line)
    return out


def item_lines(brief: Brief, spec: S.Spec, root: Path = env.REPO) -> list[Line]:
    out = []
    for it in brief.items:
        miss = missing_parts(it, spec, root)
        if miss:
            rel = "next release" if it.release == "next" else "this release"
            out.append(Line("NOT BUILT", "-", rel, it.item, it.kind, "-", "-", "-",
                            "missing: " + "; ".join(miss[:4]) + (f" (+{len(miss) - 4} more)" if len(miss) > 4 else "")))
    return out


@dataclass
class Unmet:
    lines: list
    errors: list = field(default_factory=list)
    sources: list = field(default_factory=list)

    @property
    def empty(self) -> bool:
        return not self.lines and not self.errors

    def text(self) -> str:
        out = ["== What is not met (make unmet) =="]
        used = sorted({_rel(s.path) + ("" if not s.stale else " (stale)") for s in self.sources})
        out.append("results read: " + (", ".join(used) if used else "none"))
        out += [f"error: {e}" for e in self.errors]
        if not self.lines:
            out.append("nothing: every figure is met at every corner and statistic, on both views, and every item is built")
            return "\n".join(out) + "\n"
        figs = [ln for ln in self.lines if ln.status != "NOT BUILT"]
        items = [ln for ln in self.lines if ln.status == "NOT BUILT"]
        if figs:
            out += ["", "Figures of the table (design/chain/spec.yaml):"]
            out += _table(["status", "block", "row", "figure", "corner / statistic", "view", "best value", "limit", "source"],
                          [ln.cells() for ln in figs])
        if items:
            out += ["", "Items of the brief not built (design/brief.yaml):"]
            out += _table(["status", "release", "kind", "item", "what is missing"],
                          [[ln.status, ln.row, ln.where, ln.what, ln.source] for ln in items])
        counts: dict[str, int] = {}
        for ln in self.lines:
            counts[ln.status] = counts.get(ln.status, 0) + 1
        out += ["", f"{len(self.lines)} not met: " + ", ".join(f"{n} {k}" for k, n in sorted(counts.items()))]
        return "\n".join(out) + "\n"


def _table(head: list[str], rows: list[list[str]]) -> list[str]:
    """Fixed-width columns; the last column is left free."""
    w = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(head[:-1])]
    fmt = lambda r: "  ".join(c.ljust(w[i]) for i, c in enumerate(r[:-1])) + "  " + r[-1]
    return [fmt(head), fmt(["-" * x for x in w] + ["-" * len(head[-1])])] + [fmt(r) for r in rows]


def unmet(spec: S.Spec | None = None, brief: Brief | None = None, build: Path = BUILD, kept: Path = KEPT,
          root: Path = env.REPO) -> Unmet:
    spec = spec or S.load()
    brief = brief or load_brief()
    sources, errors = load_sources([(build, False), (kept, True)])
    lines = figure_lines(spec, sources, brief.views, brief.notes) + item_lines(brief, spec, root)
    return Unmet(lines, errors, sources)


# ---------------------------------------------------------------- committed copies of whole-table results
def keep(paths: list[Path], kept: Path = KEPT) -> list[Path]:
    """Commit-size copies of results files of the whole table (their plot detail left out) in docs/results/:
    the table's own run, one limited to some corners (make main runs the extracted view at tt, ss and ff), or
    its CI short form (`kerf check --short`, listed as such). Each value still counts only where it is the
    table's figure at that corner (kerf.unmet reads every entry against the table)."""
    out = []
    kept.mkdir(parents=True, exist_ok=True)
    for p in paths:
        d = R.load(p)
        if (d.get("selection") or {}).get("figure"):
            raise KerfError(str(p), "only a run of the whole table (no --figure) is kept")
        for f in d["figures"]:
            f.pop("detail", None)
        dst = kept / Path(p).name
        dst.write_text(json.dumps(d, indent=1, allow_nan=False) + "\n")
        out.append(dst)
    return out


def main(argv: list[str] | None = None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m kerf.unmet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--kept", type=Path, default=KEPT)
    ap.add_argument("--json", type=Path, help="also write the list as JSON")
    ap.add_argument("--keep", nargs="+", type=Path, metavar="RESULTS_JSON",
                    help="copy whole-table results files (without plot detail) into --kept, then print the list")
    a = ap.parse_args(argv)
    try:
        if a.keep:
            for p in keep(a.keep, a.kept):
                print(f"kept {_rel(p)}")
        u = unmet(build=a.build, kept=a.kept)
    except KerfError as exc:
        print(f"kerf.unmet: error: {exc}")
        return 2
    print(u.text(), end="")
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps([ln.__dict__ for ln in u.lines], indent=1) + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
