"""Machine-readable results of a specification check: build/results_<block>[_short].json.

`python -m kerf check` writes one beside its markdown table. The datasheet (kerf.datasheet) reads
these files, never the runs themselves. One file per block and view: results_<block>.json (full),
results_<block>_short.json (CI short form); a results file of the extracted view is written under
the same schema with "view": "pex" (results_<block>_pex.json) and fills the datasheet's post-layout
column; it also states the RC extraction style each corner ran on ("rc_extraction": {"tt": "ngspice()",
"ss": "ngspice(hrhc)", ..., "mc": "ngspice()"}, kerf.corners' pairing as the engine used it), which
kerf.unmet compares with today's pairing.

Schema "kerf-results/1":

    {"schema": "kerf-results/1", "block": "attenuator", "view": "schematic", "short": false,
     "spec": "design/chain/spec.yaml", "created": "2025-...Z", "seconds": 112.0,
     "selection": {"figure": null, "corners": null, "mc": "all"},
     "figures": [
       {"name": "step_error_db", "row": "atten_step", "row_title": "...", "block": ..., "bench": ...,
        "measure": ..., "unit": "dB",
        "limit": {"min": null, "max": 0.5, "text": "<= 0.5 dB"},
        "brief": {"min": null, "max": 0.5, "text": "<= 0.5 dB"}, "revised": false, "revision_reason": "",
        "corners": {"tt": {"value": 0.02, "reason": ""}, ...},        # value null = failed, with reason
        "mc": null | {"runs": 40, "stat_name": "worst", "seeds": [...], "values": [...],  # null = failed seed
                      "failed": {"<seed>": "reason"}, "stat": 0.07, "stat_reason": "",
                      "yield": {"passed": 40, "n": 40, "fraction": 1.0, "lo": 0.91, "hi": 1.0, "conf": 0.95} | null},
        "worst": 0.168, "margin": 0.332, "passed": true, "status": "pass" | "FAIL",
        "reasons": [],                         # every reason a failed figure failed, never empty on FAIL
        "detail": {...}}                       # optional per-corner curves for plots (see DETAILS):
                                               #   atten_states, touchstone (files of the S-parameter runs),
                                               #   compression (one-tone sweep: rf/lo/image dBm vs p_if_dbm,
                                               #   ip1db/op1db), two_tone (fund/IM3 dBm vs p_if_dbm, oip3)

`python -m kerf.results --refresh build/results_chain.json` rewrites the details of an existing file
from its finished runs (nothing is simulated; values and the file's time stay).
     ]}

Numbers that are missing or NaN are written as null.
"""

from __future__ import annotations

import json
import math
import time
from dataclasses import replace
from pathlib import Path

from kerf import env

SCHEMA = "kerf-results/1"

# What the values of a results file depend on besides each figure's own definition (bench, measure,
# conditions, sweep, corners, Monte Carlo: stored per figure and compared with the table by kerf.unmet):
# a file whose `inputs` hash differs from today's was run on another design (or other corners, decks or
# measures) and is stale. The limits are not among them: a value is judged against today's limit. The
# extracted view also depends on the layout scripts and the extraction code.
INPUTS = {
    "schematic": ["design/**/*.sch", "design/**/*.sym", "design/spirals.yaml",
                  "kerf/corners.py", "kerf/deck.py", "kerf/figures.py", "kerf/measure/*.py", "hand/spiral.py"],
    "pex": ["design/**/*.tcl", "kerf/layout.py", "kerf/pex.py", "kerf/pexrc.py"],
}


def inputs_hash(view: str = "schematic", root: Path | None = None) -> str:
    """sha256 (16 hex) over the files a view's figures depend on (INPUTS; the extracted view: both lists)."""
    import hashlib

    root = Path(root or env.REPO)
    pats = INPUTS["schematic"] + ([] if norm_view(view) == "schematic" else INPUTS["pex"])
    files = sorted({p for pat in pats for p in root.glob(pat) if p.is_file()})
    h = hashlib.sha256()
    for f in files:
        h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def _num(v):
    if v is None:
        return None
    try:
        v = float(v)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


def _limit(lim, unit: str) -> dict:
    return {"min": lim.min, "max": lim.max, "text": lim.text(unit)}


def _fmt(v) -> str:
    return f"{v:.4g}"


def failure_reasons(fr) -> list[str]:
    """Every reason a figure failed: set-up error, failed corner or seed runs, values beyond the limit."""
    f = fr.figure
    out = []
    if fr.error:
        out.append(fr.error)
    for name, v in fr.corners.items():
        if not v.ok:
            out.append(f"{name}: {v.reason or 'no value'}")
        elif not f.limit.passes(v.value):
            out.append(f"{name}: {_fmt(v.value)} {f.unit} is outside the limit {f.limit.text(f.unit)}")
    st = fr.mc_stat
    if st is not None:
        if not st.ok:
            out.append(f"Monte Carlo: {st.reason or 'no value'}")
        elif not f.limit.passes(st.value):
            out.append(f"Monte Carlo {f.mc_stat} of {len(fr.mc)}: {_fmt(st.value)} {f.unit} is outside the limit "
                       f"{f.limit.text(f.unit)}")
    if not fr.passed and not out:
        out.append("no corner and no Monte Carlo value" if not fr.all_values() else "failed")
    return out


def figure_dict(fr, row_title: str = "") -> dict:
    from kerf.montecarlo import yield_of
    from kerf.errors import KerfError

    f = fr.figure
    d = {
        "name": f.name, "row": f.row, "row_title": row_title, "block": f.block, "bench": f.bench,
        "measure": f.measure, "unit": f.unit,
        "limit": _limit(f.limit, f.unit), "brief": _limit(f.brief, f.unit),
        "revised": f.revised, "revision_reason": f.reason,
        "conditions": {k: v for k, v in f.conditions.items() if isinstance(v, (int, float, str))},
        "sweep": f.sweep,
        "corners": {c: {"value": _num(v.value), "reason": v.reason} for c, v in fr.corners.items()},
        "mc": None,
    }
    if f.mc_runs or fr.mc:
        st = fr.mc_stat
        try:
            y = yield_of(fr)
            yd = {"passed": y.passed, "n": y.n, "fraction": y.fraction, "lo": y.lo, "hi": y.hi, "conf": 0.95}
        except KerfError:
            yd = None
        d["mc"] = {
            "runs": f.mc_runs, "stat_name": f.mc_stat, "seeds": list(fr.mc_seeds),
            "values": [_num(v.value) for v in fr.mc],
            "failed": {str(s): v.reason for s, v in zip(fr.mc_seeds, fr.mc) if not v.ok},
            "stat": _num(st.value) if st else None, "stat_reason": st.reason if st else "",
            "yield": yd,
        }
    passed = bool(fr.passed)
    d.update({"worst": _num(fr.worst), "margin": _num(fr.margin), "passed": passed,
              "status": "pass" if passed else "FAIL", "reasons": [] if passed else failure_reasons(fr)})
    return d


def judged(e: dict, fig) -> dict:
    """A results entry judged again against today's limit of its figure (kerf.spec.Figure): a file written
    before a limit changed keeps its values, never its old verdict. Worst, margin, passed, status, reasons
    and the limit are recomputed from the corner values and the Monte Carlo statistic; an entry that holds
    no value at all (a figure that could not be set up) keeps its own failure."""
    vals = [(c, (v or {}).get("value")) for c, v in (e.get("corners") or {}).items()]
    m = e.get("mc") or {}
    if m:
        vals.append((f"Monte Carlo {m.get('stat_name', '?')} of {len(m.get('values') or [])}", m.get("stat")))
    if not vals:
        return e
    lim = fig.limit
    out = dict(e)
    reasons = [f"{c}: {(e.get('corners') or {}).get(c, {}).get('reason') or m.get('stat_reason') or 'no value'}"
               for c, v in vals if v is None]
    reasons += [f"{c}: {_fmt(v)} {fig.unit} is outside the limit {lim.text(fig.unit)}"
                for c, v in vals if v is not None and not lim.passes(v)]
    ok = not reasons
    worst = lim.worst([v for _, v in vals]) if all(v is not None for _, v in vals) else None
    out.update({"limit": _limit(lim, fig.unit), "worst": worst, "margin": lim.margin(worst), "passed": ok,
                "status": "pass" if ok else "FAIL", "reasons": reasons})
    return out


# ---------------------------------------------------------------- per-corner detail for plots
# The engine keeps only each figure's value; a plot wants the curve behind it. Detail functions
# reread the (cached) runs of a figure's corners: the decks are rebuilt exactly as the engine builds
# them, and only runs whose folder already holds a finished result are read - nothing is run here.

def _corner_points(engine, fig) -> dict:
    """corner label -> [Point] for the corner runs of fig that are already finished (not Monte Carlo)."""
    from kerf.engine import Point
    from kerf.run import RunResult, deck_key

    out: dict[str, list] = {}
    for label, sp, c, deck in engine.decks(replace(fig, mc_runs=0)):
        name = engine.run_name(fig, label)
        key = deck_key(deck)
        d = env.RUNS / f"{name}-{key}"
        done = d / "done"
        if not done.is_file() or not done.read_text().startswith("ok"):
            continue
        out.setdefault(label, []).append(Point(sp, RunResult(name, key, d, True, "", 0.0, True), c))
    return out


def _atten_states(engine, fig) -> dict:
    import numpy as np

    from kerf.figures import atten_transfer
    from kerf.measure import atten

    out = {}
    for label, pts in _corner_points(engine, fig).items():
        h = atten_transfer(pts, fig.conditions)
        out[label] = {"state": [int(p.params["atten_state"]) for p in sorted(pts, key=lambda p: int(p.params["atten_state"]))],
                      "loss_db": [float(x) for x in atten.loss_db(h)],
                      "phase_deg": [float(x) for x in np.angle(h, deg=True)]}
    return {"kind": "atten_states", "f_hz": float(fig.conditions["f_hz"]), "corners": out}


def _touchstone(engine, fig) -> dict:
    out = {}
    for label, pts in _corner_points(engine, fig).items():
        files = []
        for p in pts:
            s = sorted(p.run.dir.glob("ports.s*p"))
            if s:
                rel = s[0].relative_to(env.REPO) if s[0].is_relative_to(env.REPO) else s[0]
                files.append({"params": {k: v for k, v in p.params.items()}, "file": str(rel)})
        if files:
            out[label] = files
    return {"kind": "touchstone", "corners": out}


def _sorted_by_pin(pts, fig):
    return sorted(pts, key=lambda p: float({**fig.conditions, **p.params}["p_if_dbm"]))


def _compression(engine, fig) -> dict:
    """One-tone power sweep per corner: RF (wanted), LO and image tones at RF out vs p_if_dbm, and the
    compression point kerf.figures finds on it (the figure's own function, so the marked point is the value)."""
    from kerf.errors import KerfError
    from kerf.figures import compression_point, one_tone_dbm

    out = {}
    for label, pts in _corner_points(engine, fig).items():
        pin, tones = [], []
        for p in _sorted_by_pin(pts, fig):
            c = {**fig.conditions, **p.params}
            pin.append(float(c["p_if_dbm"]))
            tones.append(one_tone_dbm(p, c))
        d = {"p_if_dbm": pin, "rf_dbm": [t["rf"] for t in tones], "lo_dbm": [t["lo"] for t in tones],
             "image_dbm": [t["image"] for t in tones], "ip1db_dbm": None, "op1db_dbm": None, "reason": ""}
        try:
            d["ip1db_dbm"], d["op1db_dbm"] = compression_point(pin, d["rf_dbm"])
        except KerfError as exc:
            d["reason"] = str(exc)
        out[label] = d
    return {"kind": "compression", "f_rf_hz": float(fig.conditions["f_lo_hz"]) + float(fig.conditions["f_if_hz"]),
            "corners": out}


def _two_tone(engine, fig) -> dict:
    """Two-tone sweep per corner: the tones and both IM3 products at RF out vs p_if_dbm (per tone), and
    the intercept kerf.figures computes from them (fundamental = mean of the tones, IM3 = the worse side)."""
    import numpy as np

    from kerf.errors import KerfError
    from kerf.figures import intercept_dbm, two_tone_dbm

    out = {}
    for label, pts in _corner_points(engine, fig).items():
        pin, tones = [], []
        for p in _sorted_by_pin(pts, fig):
            c = {**fig.conditions, **p.params}
            pin.append(float(c["p_if_dbm"]))
            tones.append(two_tone_dbm(p, c))
        fund = [(t["f1"] + t["f2"]) / 2 for t in tones]
        im3 = [max(t["im_lo"], t["im_hi"]) for t in tones]
        d = {"p_if_dbm": pin, "fund_dbm": fund, "im3_dbm": im3, "im3_lo_dbm": [t["im_lo"] for t in tones],
             "im3_hi_dbm": [t["im_hi"] for t in tones], "oip3_dbm": None, "reason": ""}
        try:
            d["oip3_dbm"] = intercept_dbm(pin, np.array(fund), np.array(im3))
        except KerfError as exc:
            d["reason"] = str(exc)
        out[label] = d
    return {"kind": "two_tone", "corners": out}


DETAILS = {
    "op1db_dbm": _compression,
    "oip3_dbm": _two_tone,
    "atten_step_error_db": _atten_states,
    "atten_phase_change_deg": _atten_states,
    "s11_db_worst_state": _touchstone,
    "s12_db_max_band": _touchstone,
    "s22_db_max_band": _touchstone,
    "mu_min": _touchstone,
}


def detail(engine, fr) -> dict | None:
    if fr.error:
        return None
    return figure_detail(engine, fr.figure)


def figure_detail(engine, fig) -> dict | None:
    """The detail of one (effective) figure from its finished runs, or None if its measure has none."""
    fn = DETAILS.get(fig.measure)
    if fn is None or engine is None:
        return None
    try:
        return fn(engine, fig)
    except Exception as exc:  # a plot's data must never break the results file
        return {"kind": "error", "reason": f"{type(exc).__name__}: {' '.join(str(exc).split())[:160]}"}


def refresh_details(path: Path, spec=None, engine=None) -> list[str]:
    """Recompute the `detail` of every figure of an existing results file from its (finished, cached) runs,
    e.g. after a new detail kind was added: values, statuses and `created` stay as they are, and so does
    the file's modification time (the datasheet orders files by it). Nothing is simulated. Only the
    schematic view. Returns the names of the figures whose detail was written."""
    import os

    from kerf import spec as S
    from kerf.engine import Engine

    path = Path(path)
    d = load(path)
    if norm_view(d.get("view")) != "schematic":
        return []
    spec = spec or S.load(env.REPO / d["spec"] if d.get("spec") else S.SPEC)
    engine = engine or Engine(short=bool(d.get("short")), progress=False)
    known = {f.name: f for f in spec.figures}
    done = []
    for f in d["figures"]:
        sf = known.get(f.get("name"))
        if sf is None or sf.measure not in DETAILS or f.get("corners") in (None, {}):
            continue
        det = figure_detail(engine, engine.effective(sf))
        if det is not None:
            f["detail"] = det
            done.append(f["name"])
    st = path.stat()
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(_plain(d), indent=1, allow_nan=False) + "\n")
    tmp.replace(path)
    os.utime(path, ns=(st.st_atime_ns, st.st_mtime_ns))
    return done


# ---------------------------------------------------------------- the file

def results_dict(results, spec=None, block: str | None = None, short: bool = False, view: str = "schematic",
                 engine=None, seconds: float | None = None, selection: dict | None = None,
                 inputs: str | None = None, rc: dict | None = None) -> dict:
    """The results file's content. On an extracted view it states each corner's extraction style: `rc`
    ({corner label or 'mc': style}) or, without it, as the engine that ran them chose (rc_extraction)."""
    titles = {r.row: r.title for r in spec.rows} if spec is not None else {}
    figs = []
    for fr in results:
        d = figure_dict(fr, titles.get(fr.figure.row, ""))
        det = detail(engine, fr)
        if det is not None:
            d["detail"] = det
        figs.append(d)
    sp = getattr(spec, "path", None)
    if sp is not None:
        sp = str(sp.relative_to(env.REPO)) if Path(sp).is_relative_to(env.REPO) else str(sp)
    d = {"schema": SCHEMA, "block": block or "chain", "view": norm_view(view), "short": bool(short), "spec": sp,
         "created": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()), "inputs": inputs or inputs_hash(view),
         "seconds": _num(seconds), "selection": selection or {}, "figures": figs}
    if norm_view(view) != "schematic" and rc is not None:
        d["rc_extraction"] = dict(rc)
    elif norm_view(view) != "schematic":
        if engine is None or not hasattr(engine, "rc_style"):
            from kerf.errors import KerfError
            raise KerfError("results", f"a results file of the {norm_view(view)} view needs the engine that ran it "
                                       "(it states each corner's extraction style)")
        d["rc_extraction"] = rc_extraction(engine, results)
    return d


def rc_extraction(engine, results) -> dict:
    """Corner label -> the extraction style the engine ran it on, for every corner of the results, and 'mc'
    when any figure ran Monte Carlo."""
    from kerf import corners as C

    out = {}
    for fr in results:
        for label in fr.corners:
            out[label] = engine.rc_style(C.corner(label))
        if fr.mc or fr.figure.mc_runs:
            out["mc"] = engine.rc_style(C.mismatch(1))
    return out


SCHEMATIC_VIEWS = ("", "sch", "schematic", None)


def norm_view(view: str | None) -> str:
    """'schematic' for the schematic view (the engine calls it 'sch'), else the view's own name (e.g. 'pex')."""
    return "schematic" if view in SCHEMATIC_VIEWS else str(view)


def results_name(block: str | None, short: bool = False, view: str | None = "schematic") -> str:
    view = norm_view(view)
    tag = "" if view == "schematic" else f"_{view}"
    return f"results_{block or 'chain'}{tag}{'_short' if short else ''}.json"


def _plain(o):
    """numpy scalars and arrays, tuples and NaN -> plain JSON values (NaN/inf -> null)."""
    if isinstance(o, dict):
        return {str(k): _plain(v) for k, v in o.items()}
    if isinstance(o, (list, tuple)):
        return [_plain(v) for v in o]
    if hasattr(o, "tolist") and not isinstance(o, (str, bytes)):
        return _plain(o.tolist())
    if isinstance(o, bool) or o is None or isinstance(o, (str, int)):
        return o
    if isinstance(o, float):
        return o if math.isfinite(o) else None
    if hasattr(o, "item"):
        return _plain(o.item())
    return str(o)


def write_results(results, path: Path, **kw) -> Path:
    """Write the results file (kw as results_dict). Returns its path."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    d = results_dict(results, **kw)
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(_plain(d), indent=1, allow_nan=False) + "\n")
    tmp.replace(path)
    return path


def load(path: Path) -> dict:
    """Read a results file (KerfError if it is not one)."""
    from kerf.errors import KerfError

    path = Path(path)
    try:
        d = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise KerfError(str(path), f"not a readable results file: {exc}") from None
    if not isinstance(d, dict) or d.get("schema") != SCHEMA or not isinstance(d.get("figures"), list):
        raise KerfError(str(path), f"not a {SCHEMA} results file")
    return d


def main(argv: list[str] | None = None) -> int:
    import argparse

    from kerf.errors import KerfError

    ap = argparse.ArgumentParser(prog="python -m kerf.results",
                                 description="re-read the finished runs of a results file and rewrite its plot details")
    ap.add_argument("--refresh", nargs="+", required=True, metavar="RESULTS_JSON")
    a = ap.parse_args(argv)
    env.setup()
    rc = 0
    for p in a.refresh:
        try:
            names = refresh_details(Path(p))
        except KerfError as exc:
            print(f"error: {exc}")
            rc = 2
            continue
        print(f"{p}: detail of {', '.join(names) or 'no figure'}")
    return rc


if __name__ == "__main__":
    raise SystemExit(main())
