"""The generated datasheet: build/datasheet/datasheet.md (+ datasheet.html and plots/*.png).

Sources, and nothing else:
  - the frozen specification table (design/chain/spec.yaml via kerf.spec): every row and figure, the
    limit in force and the brief's figure beside a revised limit;
  - the results files `python -m kerf check` writes (kerf.results): build/results_<block>.json, or its
    CI short form results_<block>_short.json, or a whole-chain results_chain[_short].json;
    post-layout values from the extracted view's results_<block>_pex[_short].json when it exists;
  - the blocks' xschem symbols (pinout), their LEF abstracts in build/views/ when written
    (kerf.views), and the layout builds (kerf.layout: area);
  - the chain's curves (kerf.curves: Pout/IM3 vs Pin, the LO-leakage Monte Carlo histogram, the supply
    sweep, S22 and S11 at IF) from the results files' per-point detail, and the Touchstone files of the
    chain's tt S-parameter runs those files name, copied beside the datasheet (chain_sp_*_tt*.s2p).
A figure no results file holds is "not run"; a figure that failed is FAIL with its reasons. No cell
is ever blank and no number is made up.

    python -m kerf.datasheet [--build build] [--out build/datasheet] [--copy docs/datasheet.md] [--no-layout]

`--copy` also writes a text-only copy (no images) for the repository (make datasheet).
"""

from __future__ import annotations

import html
import re
import shutil
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from kerf import env
from kerf import results as R
from kerf.errors import KerfError

BUILD = env.REPO / "build"
TEMPLATE = "datasheet.md.j2"
NOT_RUN = "not run"
FAILED = "FAILED"


def fmt(v) -> str:
    """A number as the datasheet prints it (4 significant digits); None -> FAILED."""
    if v is None:
        return FAILED
    return f"{v:.4g}"


def limit_cell(fig: dict | None, spec_fig) -> str:
    t = spec_fig.limit.text(spec_fig.unit)
    if spec_fig.revised:
        t += f" (brief: {spec_fig.brief.text(spec_fig.unit)})"
    return t


# ---------------------------------------------------------------- finding the results

def _candidates(build: Path, block: str, view: str) -> list[Path]:
    out = []
    for b in (block, "chain"):
        out += [build / R.results_name(b, False, view), build / R.results_name(b, True, view)]
    return out


@dataclass
class Sources:
    build: Path
    files: dict = field(default_factory=dict)     # path -> loaded dict (or None if unreadable)
    errors: list = field(default_factory=list)

    def _load(self, p: Path):
        if p not in self.files:
            try:
                self.files[p] = R.load(p) if p.is_file() else None
            except KerfError as exc:
                self.files[p] = None
                self.errors.append(str(exc))
        return self.files[p]

    def find(self, block: str, name: str, view: str = "schematic") -> tuple[dict | None, Path | None, dict | None]:
        """(figure entry, its file, the whole file) of the results file that holds the figure: a run of the
        whole table (no --figure/--corners restriction) before a partial one, a full run before a CI short
        form, and of those the newest (a block's own file may be older than a whole-chain run made after a
        design change)."""
        hits = []
        for p in _candidates(self.build, block, view):
            d = self._load(p)
            if d is None or R.norm_view(d.get("view")) != R.norm_view(view):
                continue
            for f in d["figures"]:
                if f.get("name") == name:
                    sel = d.get("selection") or {}
                    whole = not sel.get("figure") and not sel.get("corners")
                    hits.append((whole, not bool(d.get("short")), p.stat().st_mtime, f, p, d))
        if not hits:
            return None, None, None
        _, _, _, f, p, d = max(hits, key=lambda h: h[:3])
        return f, p, d


# ---------------------------------------------------------------- one row of the table

@dataclass
class Row:
    title: str
    name: str
    block: str
    unit: str
    limit: str
    revised: bool
    brief: str
    revision_reason: str
    typ: str = NOT_RUN
    vmin: str = NOT_RUN
    vmax: str = NOT_RUN
    corners: str = NOT_RUN
    mc: str = NOT_RUN
    yld: str = NOT_RUN
    pre: str = NOT_RUN
    post: str = NOT_RUN
    margin: str = NOT_RUN
    result: str = NOT_RUN
    reasons: list = field(default_factory=list)
    source: str = ""
    entry: dict | None = None


def _rel(p: Path | None) -> str:
    if p is None:
        return ""
    p = Path(p)
    return str(p.relative_to(env.REPO)) if p.is_absolute() and p.is_relative_to(env.REPO) else str(p)


def _mc_cells(e: dict) -> tuple[str, str]:
    mc = e.get("mc")
    if not mc:
        return "no MC", "no MC"
    n = len(mc.get("values") or [])
    if mc.get("stat") is None:
        st = f"{FAILED} ({mc.get('stat_reason') or 'no value'})"
    else:
        st = f"{fmt(mc['stat'])} ({mc.get('stat_name', '?')} of {n})"
    y = mc.get("yield")
    if not y:
        return st, f"{FAILED} (Monte Carlo incomplete)"
    return st, f"{y['passed']}/{y['n']} = {100 * y['fraction']:.0f} % [{100 * y['lo']:.0f}-{100 * y['hi']:.0f} %]"


def make_row(spec_fig, title: str, src: Sources) -> Row:
    f = spec_fig
    r = Row(title, f.name, f.block, f.unit, limit_cell(None, f), f.revised, f.brief.text(f.unit), f.reason)
    e, path, doc = src.find(f.block, f.name)
    if e is not None:
        e = R.judged(e, f)          # today's limit, whatever the file was written against
        r.entry = e
        r.source = _rel(path) + (" (short form)" if doc.get("short") else "")
        corners = e.get("corners") or {}
        vals = {c: v.get("value") for c, v in corners.items()}
        ok = [v for v in vals.values() if v is not None]
        r.corners = ", ".join(corners) if corners else "none"
        # a figure that could not be set up has no corner at all: its values are FAILED, not "not run"
        missing = FAILED if corners or e.get("status") != "pass" else NOT_RUN
        r.typ = fmt(vals["tt"]) if "tt" in vals else missing
        r.vmin = fmt(min(ok)) if ok else missing
        r.vmax = fmt(max(ok)) if ok else missing
        r.mc, r.yld = _mc_cells(e)
        r.pre = fmt(e.get("worst"))
        r.margin = "" if e.get("margin") is None else f"{e['margin']:+.4g}"
        if e.get("margin") is None:
            r.margin = FAILED if e.get("status") != "pass" else "n/a"
        r.result = "pass" if e.get("status") == "pass" and e.get("passed") else "**FAIL**"
        r.reasons = list(e.get("reasons") or [])
        if r.result != "pass" and not r.reasons:
            r.reasons = ["failed (the results file states no reason)"]
    pe, ppath, _ = src.find(f.block, f.name, view="pex")
    if pe is not None:
        pe = R.judged(pe, f)
        r.post = fmt(pe.get("worst")) + ("" if pe.get("status") == "pass" else " FAIL")
    return r


def prepost(spec_fig, src: Sources) -> list[dict]:
    """Pre- vs post-layout of one figure, per corner both views ran (and the Monte Carlo statistic):
    schematic value, extracted value, the shift, and the extracted value against the frozen limit.
    Empty when the extracted view has no results for the figure."""
    f = spec_fig
    pe, _, pdoc = src.find(f.block, f.name, view="pex")
    if pe is None:
        return []
    e, _, _ = src.find(f.block, f.name)
    pre = {c: v.get("value") for c, v in ((e or {}).get("corners") or {}).items()}
    post = {c: v.get("value") for c, v in (pe.get("corners") or {}).items()}
    post_reason = {c: v.get("reason") or "" for c, v in (pe.get("corners") or {}).items()}
    items = [(c, pre.get(c), post[c], post_reason[c]) for c in post]
    if pe.get("mc"):
        m = pe["mc"]
        pm = ((e or {}).get("mc") or {})
        items.append((f"MC {m.get('stat_name', '?')} of {len(m.get('values') or [])}", pm.get("stat"), m.get("stat"),
                      m.get("stat_reason") or ""))
    out = []
    for c, a, b, why in items:
        is_mc = c.startswith("MC ")
        if a is not None:
            pre_cell = fmt(a)
        elif e is None or (c not in pre and not is_mc):
            pre_cell = NOT_RUN          # the schematic view was not run there
        else:
            pre_cell = FAILED
        rc = (pdoc.get("rc_extraction") or {}).get("mc" if is_mc else c) or "not stated"
        out.append({"name": f.name, "corner": c, "rc": rc, "limit": limit_cell(None, f), "pre": pre_cell,
                    "post": fmt(b) if b is not None else f"{FAILED} ({why or 'no value'})",
                    "shift": f"{b - a:+.3g}" if a is not None and b is not None else "n/a",
                    "result": "pass" if b is not None and f.limit.passes(b) else "**FAIL**",
                    "short": bool(pdoc.get("short"))})
    return out


# ---------------------------------------------------------------- pinout, area, LEF

def pinout(blocks: list[str]) -> list[dict]:
    from kerf.views import DESIGN, read_lef, symbol_pins, BUILD as VIEWS

    out = []
    for b in blocks:
        sym = DESIGN / b / f"{b}.sym"
        if not sym.is_file():
            continue
        lef_pins = {}
        lef_path = VIEWS / b / f"{b}.lef"
        if lef_path.is_file():
            try:
                lef_pins = read_lef(lef_path).pins
            except KerfError:
                lef_pins = {}
        pins = []
        for p in symbol_pins(sym):
            lp = lef_pins.get(p.name)
            pins.append({"name": p.name, "dir": p.dir,
                         "layer": ", ".join(lp.layers) if lp else ("not in the LEF" if lef_pins else "LEF not written")})
        out.append({"block": b, "pins": pins, "symbol": _rel(sym)})
    return out


def areas(blocks: list[str], build_layout: bool = True) -> list[dict]:
    """Area of every block with a layout script, from kerf.layout (built if needed and allowed)."""
    from kerf.layout import BUILD as LAYOUT, DESIGN, build, gds_bbox

    out = []
    for b in blocks:
        if not (DESIGN / b / "layout" / f"{b}.tcl").is_file():
            out.append({"block": b, "text": "no layout yet", "area_mm2": None})
            continue
        try:
            if build_layout:
                lb = build(b)
                bb = lb.bbox_um
            else:
                gds = LAYOUT / b / f"{b}.gds"
                if not gds.is_file():
                    out.append({"block": b, "text": "layout not built (make layout BLOCK=" + b + ")", "area_mm2": None})
                    continue
                bb = gds_bbox(gds, b)
        except KerfError as exc:
            out.append({"block": b, "text": f"layout build failed: {exc}", "area_mm2": None})
            continue
        w, h = bb[2] - bb[0], bb[3] - bb[1]
        a = w * h * 1e-6
        out.append({"block": b, "text": f"{w:.2f} x {h:.2f} um = {a:.5f} mm2", "area_mm2": a, "w_um": w, "h_um": h})
    return out


# ---------------------------------------------------------------- plots

def _plt():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def plot_corners(e: dict, path: Path) -> Path | None:
    """Value per corner (markers) with the limit, and the Monte Carlo values (points) beside them."""
    corners = e.get("corners") or {}
    mc = e.get("mc") or {}
    mcv = [v for v in (mc.get("values") or []) if v is not None]
    if not corners and not mcv:
        return None
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    names = list(corners)
    vals = [corners[c].get("value") for c in names]
    xs = range(len(names))
    okx = [x for x, v in zip(xs, vals) if v is not None]
    ax.scatter(okx, [v for v in vals if v is not None], s=40, marker="D", color="tab:blue", zorder=3, label="corner")
    for x, v in zip(xs, vals):
        if v is None:
            ax.annotate(FAILED, (x, 0.5), xycoords=("data", "axes fraction"), ha="center", color="tab:red", fontsize=8)
    labels = list(names)
    if mcv:
        x0 = len(names)
        jit = [x0 + 0.25 * ((i % 7) - 3) / 3 for i in range(len(mcv))]
        ax.scatter(jit, mcv, s=10, color="tab:purple", label=f"MC ({len(mcv)} seeds)")
        labels.append("MC")
    ax.set_xticks(range(len(labels)))
    ax.set_xticklabels(labels, fontsize=8)
    lim = e.get("limit") or {}
    for k, style in (("min", "--"), ("max", "--")):
        if lim.get(k) is not None:
            ax.axhline(lim[k], color="tab:red", ls=style, lw=1, label=f"limit {k} {lim[k]:g}")
    ax.set_ylabel(f"{e['name']} ({e.get('unit', '')})")
    ax.set_title(f"{e['name']}: {e.get('status', '')}", fontsize=9)
    ax.grid(axis="y", alpha=0.3)
    ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def plot_atten_states(e: dict, path: Path) -> Path | None:
    det = e.get("detail") or {}
    if det.get("kind") != "atten_states" or not det.get("corners"):
        return None
    plt = _plt()
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    for c, d in det["corners"].items():
        a1.plot(d["state"], d["loss_db"], marker="o", ms=3, label=c)
        a2.plot(d["state"], [p - d["phase_deg"][0] for p in d["phase_deg"]], marker="o", ms=3, label=c)
    a1.set_xlabel("state")
    a1.set_ylabel(f"insertion loss at {det.get('f_hz', 0) / 1e6:g} MHz (dB)")
    a2.set_xlabel("state")
    a2.set_ylabel("phase change vs state 0 (deg)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    a1.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def plot_touchstone(e: dict, path: Path) -> Path | None:
    """S-parameters (dB) vs frequency from the Touchstone files the S-parameter runs left."""
    import numpy as np
    import skrf

    det = e.get("detail") or {}
    if det.get("kind") != "touchstone" or not det.get("corners"):
        return None
    diff = e.get("measure") == "s11_db_worst_state"
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    drawn = 0
    for c, files in det["corners"].items():
        for item in files:
            p = Path(item["file"])
            p = p if p.is_absolute() else env.REPO / p
            if not p.is_file():
                continue
            net = skrf.Network(str(p))
            f = net.f / 1e9
            s = net.s
            if diff:
                # differential input match of a 2-port on INP/INN (only tt, every state)
                if c != "tt":
                    continue
                sdd = (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2
                st = item.get("params", {}).get("atten_state", "")
                ax.plot(f, 20 * np.log10(np.abs(sdd)), lw=1, label=f"Sdd11 state {st}")
            else:
                for (i, j), ls in (((1, 0), "-"), ((0, 0), "--"), ((1, 1), ":"), ((0, 1), "-.")):
                    ax.plot(f, 20 * np.log10(np.abs(s[:, i, j]) + 1e-30), ls=ls, lw=1,
                            label=f"S{i + 1}{j + 1} {c}" if c == "tt" or (i, j) == (1, 0) else None)
            drawn += 1
    if not drawn:
        plt.close(fig)
        return None
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title(f"{e['block']} {e['bench']}" + (" (tt, every state)" if diff else " (tt; S21 at every corner)"), fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def make_plots(rows: list[Row], out: Path) -> dict[str, list[dict]]:
    """Plots per block: {block: [{"title", "file" (relative to out)}]}."""
    pdir = out / "plots"
    pdir.mkdir(parents=True, exist_ok=True)
    for old in pdir.glob("*.png"):
        old.unlink()
    plots: dict[str, list[dict]] = {}
    benches_done = set()
    states_done = set()
    for r in rows:
        e = r.entry
        if e is None:
            continue
        lst = plots.setdefault(r.block, [])
        det = (e.get("detail") or {}).get("kind")
        if det == "atten_states" and (r.block, e["bench"]) not in states_done:
            p = plot_atten_states(e, pdir / f"{r.block}_{e['bench']}_states.png")
            if p:
                states_done.add((r.block, e["bench"]))
                lst.append({"title": f"{r.block}: loss and phase vs state ({e['bench']}, every corner)",
                            "file": f"plots/{p.name}"})
        if det == "touchstone" and (r.block, e["bench"]) not in benches_done:
            try:
                p = plot_touchstone(e, pdir / f"{r.block}_{e['bench']}_sparams.png")
            except Exception:  # an unreadable Touchstone file costs the plot, not the datasheet
                p = None
            if p:
                benches_done.add((r.block, e["bench"]))
                lst.append({"title": f"{r.block}: S-parameters ({e['bench']})", "file": f"plots/{p.name}"})
        p = plot_corners(e, pdir / f"{r.block}_{r.name}_corners.png")
        if p:
            lst.append({"title": f"`{r.name}` per corner and Monte Carlo", "file": f"plots/{p.name}"})
    return plots


# ---------------------------------------------------------------- Monte Carlo statistics

def mc_stats(rows: list[Row]) -> list[dict]:
    out = []
    for r in rows:
        mc = (r.entry or {}).get("mc")
        if not mc:
            continue
        vals = [v for v in mc.get("values") or [] if v is not None]
        nfail = len(mc.get("values") or []) - len(vals)
        d = {"name": r.name, "unit": r.unit, "n": len(mc.get("values") or []), "failed": nfail,
             "stat_name": mc.get("stat_name", ""), "stat": fmt(mc.get("stat")),
             "mean": fmt(statistics.fmean(vals)) if vals else FAILED,
             "sd": fmt(statistics.stdev(vals)) if len(vals) > 1 else "n/a",
             "min": fmt(min(vals)) if vals else FAILED, "median": fmt(statistics.median(vals)) if vals else FAILED,
             "max": fmt(max(vals)) if vals else FAILED, "yield": r.yld,
             "seeds": f"{min(mc['seeds'])}..{max(mc['seeds'])}" if mc.get("seeds") else "none"}
        out.append(d)
    return out


# ---------------------------------------------------------------- rendering

def context(spec, build: Path = BUILD, out: Path | None = None, build_layout: bool = True,
            with_plots: bool = True) -> dict:
    src = Sources(Path(build))
    rows = []
    for row in spec.rows:
        for f in row.figures:
            rows.append(make_row(f, row.title, src))
    blocks = []
    for f in spec.figures:
        if f.block not in blocks:
            blocks.append(f.block)
    from kerf.views import DESIGN, blocks_with_symbols

    for b in blocks_with_symbols(DESIGN):
        if b not in blocks:
            blocks.append(b)
    files = []
    for p, d in src.files.items():
        if d is not None:
            files.append({"file": _rel(p), "view": d.get("view", "schematic"), "short": d.get("short"),
                          "created": d.get("created", "?"), "selection": d.get("selection") or {}})
    plots = make_plots(rows, Path(out)) if with_plots and out is not None else {}
    entries = {r.name: r.entry for r in rows if r.entry is not None}
    from kerf import curves as CV

    chain_curves = CV.make(entries, Path(out) / "plots") if with_plots and out is not None else []
    touchstone = []
    for t in CV.touchstone_files(entries):
        if out is not None:
            shutil.copyfile(t["src"], Path(out) / t["name"])
        touchstone.append({"name": t["name"], "source": _rel(t["src"]), "what": t["what"]})
    pp = [x for row in spec.rows for f in row.figures for x in prepost(f, src)]
    return {
        "prepost": pp,
        "n_post": len({x["name"] for x in pp}),
        "n_post_fail": len({x["name"] for x in pp if x["result"] != "pass"}),
        "title": "KERF 24 GHz transmit chain, IHP SG13G2: datasheet",
        "created": time.strftime("%Y-%m-%d", time.gmtime()),   # the date only: no churn in the committed copy
        "spec": _rel(spec.path),
        "rows": rows,
        "failed": [r for r in rows if r.result == "**FAIL**"],
        "revised": [r for r in rows if r.revised],
        "n_pass": sum(r.result == "pass" for r in rows),
        "n_fail": sum(r.result == "**FAIL**" for r in rows),
        "n_not_run": sum(r.result == NOT_RUN for r in rows),
        "mc": mc_stats(rows),
        "pinout": pinout(blocks),
        "areas": areas([b for b in blocks], build_layout),
        "plots": plots,
        "curves": chain_curves,
        "touchstone": touchstone,
        "blocks": blocks,
        "files": sorted(files, key=lambda x: x["file"]),
        "errors": src.errors,
    }


def render_md(ctx: dict, images: bool = True) -> str:
    import jinja2

    envj = jinja2.Environment(loader=jinja2.PackageLoader("kerf", "templates"), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return envj.get_template(TEMPLATE).render(**ctx, images=images)


# ---------------------------------------------------------------- markdown -> HTML (the subset the template writes)

def _inline(s: str) -> str:
    s = html.escape(s, quote=False)
    s = re.sub(r"!\[([^\]]*)\]\(([^)\s]+)\)", r'<img src="\2" alt="\1">', s)
    s = re.sub(r"\[([^\]]+)\]\(([^)\s]+)\)", r'<a href="\2">\1</a>', s)
    s = re.sub(r"`([^`]+)`", r"<code>\1</code>", s)
    s = re.sub(r"\*\*([^*]+)\*\*", r"<strong>\1</strong>", s)
    return s


def _cells(line: str) -> list[str]:
    t = line.strip()
    if t.startswith("|"):
        t = t[1:]
    if t.endswith("|"):
        t = t[:-1]
    return [c.strip() for c in t.split("|")]


def md_to_html(md: str, title: str = "datasheet") -> str:
    """Headings, pipe tables, '-' lists, paragraphs, images, links, `code` and **bold**."""
    out = []
    lines = md.splitlines()
    i = 0
    para: list[str] = []

    def flush():
        if para:
            out.append("<p>" + " ".join(_inline(p) for p in para) + "</p>")
            para.clear()

    while i < len(lines):
        ln = lines[i]
        s = ln.strip()
        m = re.match(r"^(#{1,6})\s+(.*)$", s)
        if not s:
            flush()
            i += 1
        elif m:
            flush()
            n = len(m.group(1))
            out.append(f"<h{n}>{_inline(m.group(2))}</h{n}>")
            i += 1
        elif s.startswith("|") and i + 1 < len(lines) and re.match(r"^\|?\s*:?-{3,}", lines[i + 1].strip()):
            flush()
            head = _cells(s)
            out.append("<table>\n<thead><tr>" + "".join(f"<th>{_inline(c)}</th>" for c in head) + "</tr></thead>\n<tbody>")
            i += 2
            while i < len(lines) and lines[i].strip().startswith("|"):
                out.append("<tr>" + "".join(f"<td>{_inline(c)}</td>" for c in _cells(lines[i])) + "</tr>")
                i += 1
            out.append("</tbody>\n</table>")
        elif re.match(r"^[-*]\s+", s):
            flush()
            out.append("<ul>")
            while i < len(lines) and re.match(r"^[-*]\s+", lines[i].strip()):
                out.append("<li>" + _inline(re.sub(r"^[-*]\s+", "", lines[i].strip())) + "</li>")
                i += 1
            out.append("</ul>")
        else:
            para.append(s)
            i += 1
    flush()
    style = ("body{font-family:sans-serif;max-width:1200px;margin:2em auto;padding:0 1em}"
             "table{border-collapse:collapse;margin:1em 0;font-size:90%}"
             "th,td{border:1px solid #bbb;padding:3px 6px;text-align:left}th{background:#eee}"
             "img{max-width:100%}code{background:#f4f4f4}")
    return (f"<!DOCTYPE html>\n<html><head><meta charset=\"utf-8\"><title>{html.escape(title)}</title>"
            f"<style>{style}</style></head>\n<body>\n" + "\n".join(out) + "\n</body></html>\n")


# ---------------------------------------------------------------- entry point

def generate(spec_path: Path | str | None = None, build: Path = BUILD, out: Path | None = None,
             copy: Path | None = None, build_layout: bool = True) -> dict:
    """Write <out>/datasheet.md, datasheet.html and plots; with `copy`, a text-only copy there too."""
    from kerf import spec as S

    spec = S.load(spec_path or S.SPEC)
    out = Path(out) if out else Path(build) / "datasheet"
    out.mkdir(parents=True, exist_ok=True)
    ctx = context(spec, Path(build), out, build_layout)
    md = render_md(ctx, images=True)
    (out / "datasheet.md").write_text(md)
    (out / "datasheet.html").write_text(md_to_html(md, ctx["title"]))
    written = {"md": out / "datasheet.md", "html": out / "datasheet.html"}
    if copy:
        copy = Path(copy)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(render_md(ctx, images=False))
        written["copy"] = copy
    written["ctx"] = ctx
    return written


def main(argv: list[str] | None = None) -> int:
    import argparse

    from kerf.spec import SPEC

    ap = argparse.ArgumentParser(prog="python -m kerf.datasheet", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", default=str(SPEC))
    ap.add_argument("--build", default=str(BUILD), help="folder of the results_*.json files")
    ap.add_argument("--out", help="output folder (default <build>/datasheet)")
    ap.add_argument("--copy", help="also write a text-only copy here (e.g. docs/datasheet.md)")
    ap.add_argument("--no-layout", action="store_true", help="do not build layouts for the area (use existing GDS)")
    a = ap.parse_args(argv)
    try:
        env.setup()
        w = generate(a.spec, Path(a.build), Path(a.out) if a.out else None, Path(a.copy) if a.copy else None,
                     build_layout=not a.no_layout)
    except KerfError as exc:
        print(f"kerf.datasheet: error: {exc}")
        return 2
    ctx = w["ctx"]
    for k in ("md", "html", "copy"):
        if k in w:
            print(f"wrote {_rel(w[k])}")
    print(f"{ctx['n_pass']} pass, {ctx['n_fail']} FAIL, {ctx['n_not_run']} not run "
          f"(of {len(ctx['rows'])} figures); results from {', '.join(f['file'] for f in ctx['files']) or 'no file'}")
    for e in ctx["errors"]:
        print(f"warning: {e}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
