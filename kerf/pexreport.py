"""Reports on the extracted view (kerf.pex): the pre- vs post-layout comparison, and what the RC extraction
corner does (each MOS corner runs on its paired extraction style, kerf.corners).

  python -m kerf.pexreport --rc-corners [--copy docs/pex_rc_corners.md]
        per laid-out block: the total R and C of its three heaviest RF nets (design/rf_nets.yaml) in each paired
        style, and the chain's conversion gain at tt, ss, ff with the block's extraction on its paired style
        beside the nominal one (build/pex_rc_corners.md)
  python -m kerf.pexreport --rc-table --block B [--short]
        the block's figures of the table on the extracted view, each corner on its paired extraction beside
        the nominal extraction (build/pex_rc_<block>[_short].md)

Nets are named by the schematic: colour refinement of the extracted and the schematic device graphs
(net_names) ties each extracted net to the one schematic net with the same neighbourhood, from the pins
outwards (so the P and N halves of a differential block are told apart).
"""

from __future__ import annotations

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from kerf import env
from kerf.errors import KerfError
from kerf.pex import (DESIGN, GROUND, NOTES, _lines, _prepare, _r2, extract, paired_styles, reduced,
                      schematic)
from kerf.run import cores


# ---------------------------------------------------------------- nets by name, and their R and C
def _device_graph(mos: dict, rppd: list, caps: list, sps: list, net) -> list[tuple]:
    """Devices as (class, ((terminal, net), ...)): MOS groups as _signatures merges them, rppd, cap_cmim, spirals."""
    out = []
    for (model, l, g, sd, b), (w, n) in mos.items():
        cls = ("mos", model, _r2(w), l, n)
        out.append((cls, (("g", g), ("b", b)) + tuple(("sd" if len(sd) == 2 else "sd2", x) for x in sorted(sd))))
    for r in rppd:
        out.append((("rppd", _r2(r["w"]), _r2(r["l"])), tuple(("r", net(x)) for x in r["nets"][:2])))
    for c in caps:
        out.append((("cap_cmim", _r2(c["w"]), _r2(c["l"])), tuple((i, net(x)) for i, x in enumerate(c["nets"][:2]))))
    for sp in sps:
        out.append(((sp["model"],), tuple((t, net(sp[t])) for t in ("LA", "LB", "SUB"))))
    return out


def _refine(graphs: list[tuple[list, set, list]], rounds: int = 40) -> list[dict]:
    """Colour refinement of several device graphs in lockstep (one shared table, so equal colours mean the
    same neighbourhood on either side): a net starts from its pin name (or none), then takes the colours of
    the devices on it, a device those of its nets, until the number of colours stops growing."""
    table: dict = {}
    col = lambda key: table.setdefault(key, len(table))
    colours = [{n: col(("pin", n) if n in pins else ("net",)) for n in nets} for _, nets, pins in graphs]
    for _ in range(rounds):
        new = []
        for (devices, nets, _), c in zip(graphs, colours):
            inc: dict = {n: [] for n in nets}
            for cls, terms in devices:
                dc = col((cls, tuple(sorted((str(t), c[n]) for t, n in terms))))
                for t, n in terms:
                    inc[n].append((str(t), dc))
            new.append({n: col((c[n], tuple(sorted(inc[n])))) for n in nets})
        grew = any(len(set(a.values())) != len(set(b.values())) for a, b in zip(new, colours))
        colours = new
        if not grew:
            break
    return colours


def net_names(path: Path, block: str, pins: list[str], devs: dict) -> dict[str, str]:
    """Extracted net (its root node, as check() joins them) -> schematic net name, for every net that colour
    refinement of the two device graphs ties to exactly one schematic net. Symmetric halves (P and N) are
    told apart from the pins outwards; a net left ambiguous is not named."""
    return _named_nets(path, block, pins, devs)[0]


def _named_nets(path: Path, block: str, pins: list[str], devs: dict):
    """net_names' mapping and the extracted nets it is made on (kerf.pex._prepare's union-find)."""
    x, uf, sch, sg, _, _, xg = _prepare(path, block, pins, devs)
    ds = _device_graph(sg, sch["rppd"], sch["caps"], sch["sps"], lambda n: n)
    dx = _device_graph(xg, x.rppd, x.caps, x.spirals, uf.find)
    ns = {n for _, t in ds for _, n in t} | set(pins)
    nx = {n for _, t in dx for _, n in t} | {uf.find(p) for p in pins}
    cs, cx = _refine([(ds, ns, set(pins)), (dx, nx, set(pins))])
    by_s: dict = {}
    by_x: dict = {}
    for n, c in cs.items():
        by_s.setdefault(c, []).append(n)
    for n, c in cx.items():
        by_x.setdefault(c, []).append(n)
    return {by_x[c][0]: v[0] for c, v in by_s.items() if len(v) == 1 and len(by_x.get(c, [])) == 1}, uf


@dataclass
class NetRC:
    name: str                  # schematic name (or the extracted root node where none is tied to it)
    r_ohm: float               # the sum of the net's parasitic resistors (segments of its routing)
    c_sub_ff: float            # capacitance to the substrate (VSS)
    c_coupling_ff: float       # coupling capacitance to other nets

    @property
    def c_ff(self) -> float:
        return self.c_sub_ff + self.c_coupling_ff


def net_rc(path: Path, block: str, pins: list[str], devs: dict, ground: str = GROUND) -> dict[str, NetRC]:
    """Every net of an extracted (unreduced) netlist with its total parasitic R and C, by schematic name
    where net_names ties one (a coupling capacitor counts on both of its nets)."""
    from kerf.lvs import spice_number

    names, uf = _named_nets(path, block, pins, devs)
    rc: list[tuple[str, str, str, float]] = []
    for ln in _lines(Path(path).read_text()):
        t = ln.split()
        if t and t[0][0] in "RrCc" and len(t) >= 4:
            rc.append((t[0][0].upper(), t[1], t[2], spice_number(t[3])))
    gnd = uf.find(ground)
    out: dict[str, NetRC] = {}

    def get(node: str) -> NetRC:
        root = uf.find(node)
        n = names.get(root, root)
        return out.setdefault(n, NetRC(n, 0.0, 0.0, 0.0))

    for kind, a, b, v in rc:
        if kind == "R":
            get(a).r_ohm += v
            continue
        ra, rb = uf.find(a), uf.find(b)
        if ra == rb:
            continue
        if rb == gnd:
            get(a).c_sub_ff += v * 1e15
        elif ra == gnd:
            get(b).c_sub_ff += v * 1e15
        else:
            get(a).c_coupling_ff += v * 1e15
            get(b).c_coupling_ff += v * 1e15
    return out


RF_NETS = DESIGN / "rf_nets.yaml"


def rf_nets(block: str, path: Path = RF_NETS) -> list[str]:
    """The block's signal nets (design/rf_nets.yaml)."""
    from kerf.spec import read_yaml

    doc = read_yaml(path, "the list of RF nets is missing")
    d = (doc or {}).get(block)
    if not isinstance(d, dict) or not isinstance(d.get("nets"), list) or not d["nets"]:
        raise KerfError(f"{path}: {block}.nets", "missing or empty list of nets")
    if set(d) - {"nets"}:
        raise KerfError(f"{path}: {block}", f"unknown field(s) {sorted(set(d) - {'nets'})}")
    return [str(n) for n in d["nets"]]


def rc_corner_nets(block: str, styles: list[str] | None = None, top: int = 3) -> tuple[list[str], dict]:
    """The block's `top` heaviest RF nets (by capacitance in the nominal extraction) and, per style, every
    RF net's NetRC plus the totals over all of the block's nets (key '*')."""
    styles = styles or paired_styles()
    pins, devs, _ = schematic(block)
    want = rf_nets(block)
    per: dict[str, dict] = {}
    for st in styles:
        r = extract(block, style=st)
        nets = net_rc(r.netlist, block, pins, devs)
        missing = [n for n in want if n not in nets]
        if missing:
            raise KerfError(f"{RF_NETS}: {block}", f"net(s) {', '.join(missing[:4])} not found by name in the "
                                                   f"{st} extraction ({r.netlist})")
        tot = NetRC("*", sum(n.r_ohm for n in nets.values()), sum(n.c_sub_ff for n in nets.values()),
                    sum(n.c_coupling_ff for n in nets.values()) / 2)
        per[st] = {**{n: nets[n] for n in want}, "*": tot}
    return heaviest(per[styles[0]], want, top), per


def heaviest(nets: dict, names: list[str], top: int = 3) -> list[str]:
    """The `top` nets among `names` with the most capacitance (NetRC.c_ff), most first; ties by name."""
    return sorted(names, key=lambda n: (-nets[n].c_ff, n))[:top]


# ---------------------------------------------------------------- pre- vs post-layout report
def view_table(res_sch: list, res_pex: list) -> tuple[list[str], list[str], bool]:
    """The pre- vs post-layout rows of compare_views from the two views' FigureResults (same figures, same
    order): per corner and Monte Carlo statistic the values, their difference and each one against the
    frozen limit; per figure both verdicts. ok: every figure passes on the extracted view."""
    rows = ["| figure | corner | limit | schematic | extracted | difference | schematic | extracted |",
            "|---|---|---|---|---|---|---|---|"]
    ok = True
    fmt = lambda v, why: f"{v:.3f}" if v is not None else f"FAILED: {' '.join(str(why).split())[:120]}"
    verdicts = []
    for rs, rx in zip(res_sch, res_pex):
        f = rs.figure
        cells = [(c, rs.corners.get(c), rx.corners.get(c)) for c in f.corners]
        if f.mc_runs:
            cells.append((f"MC {f.mc_stat} ({f.mc_runs} seeds)", rs.mc_stat, rx.mc_stat))
        for c, vs, vx in cells:
            a = vs.value if vs is not None and vs.ok else None
            b = vx.value if vx is not None and vx.ok else None
            pa, pb = f.limit.passes(a), f.limit.passes(b)
            diff = f"{b - a:+.3f}" if a is not None and b is not None else "-"
            rows.append(f"| {f.name} | {c} | {f.limit.text(f.unit)} | {fmt(a, vs.reason if vs else rs.reason)} | "
                        f"{fmt(b, vx.reason if vx else rx.reason)} | {diff} | {'pass' if pa else 'FAIL'} | {'pass' if pb else 'FAIL'} |")
        ok &= rx.passed
        verdicts.append(f"| {f.name} | {f.limit.text(f.unit)} | {'pass' if rs.passed else 'FAIL'} | {'pass' if rx.passed else 'FAIL'} |"
                        + (" **broken by extraction** |" if rs.passed and not rx.passed else " |"))
    return rows, verdicts, ok


def rc_table_report(block: str, short: bool = False, jobs: int | None = None, progress: bool = True,
                    spec=None) -> str:
    """The block's figures of the table (short: their CI short form) on the extracted view, each corner on its
    paired extraction beside the nominal extraction. Markdown."""
    from kerf import spec as S

    spec = spec or S.load()
    figs = [f for f in spec.figures if f.block == block and f.bench != "layout"]
    if not figs:
        raise KerfError(f"--block {block}", f"no simulated figure of block '{block}' in {spec.path}")
    nom, pai, dt = rc_compare(figs, jobs=jobs, short=short, progress=progress)
    form = "the CI short form (`short:` corners, sweeps and Monte Carlo seeds)" if short else "the whole table"
    return (f"## {block}: paired against nominal RC extraction\n\n"
            f"Figures: {form}, the extracted view (reduced). Wall time {dt:.0f} s on this machine (cached runs count 0).\n\n"
            + "\n".join(rc_figures_table(nom, pai)) + "\n")


def compare_views(block: str, corners: list[str] | None = None, spec=None, jobs: int | None = None,
                  progress: bool = True, short: bool = False, timeout_s: float = 3600.0) -> tuple[str, bool]:
    """Run the block's figures of the spec table on both views; markdown and pass/fail of the pex view.

    Default: the full figures at `corners` (tt), no Monte Carlo. short=True: the CI short form of every
    figure (its `short:` corners, sweeps and Monte Carlo seeds; `corners` ignored), Monte Carlo included,
    as Engine(short=True) runs it; the area row (measured from the layout) is listed too."""
    from dataclasses import replace

    from kerf import spec as S
    from kerf.engine import Engine

    spec = spec or S.load()
    figs = [f for f in spec.figures if f.block == block and (short or f.bench != "layout")]
    if not figs:
        raise KerfError(f"--block {block}", f"no figure of block '{block}' in {spec.path}")
    if not short:
        corners = corners or ["tt"]
        figs = [replace(f, mc_runs=0, corners=tuple(c for c in f.corners if c in corners)) for f in figs]
        figs = [f for f in figs if f.corners]
    pex = extract(block)
    red_path, red = reduced(block)
    res, wall = {}, {}
    for v in ("sch", "pex"):
        t0 = time.time()
        res[v] = Engine(view=v, jobs=jobs, progress=progress, short=short, timeout_s=timeout_s).evaluate(figs, spec)
        wall[v] = time.time() - t0
    rows, verdicts, ok = view_table(res["sch"], res["pex"])
    rel = lambda p: p.relative_to(env.REPO) if p.is_relative_to(env.REPO) else p
    form = "the CI short form (Engine(short=True): `short:` corners, sweeps and Monte Carlo seeds)" if short \
        else f"the full figures at {', '.join(corners)}, no Monte Carlo"
    text = (f"## Pre- vs post-layout: {block}\n\n"
            f"Schematic view: xschem netlist of design/{block}/{block}.sch. Extracted view: {rel(pex.netlist)} "
            f"(Magic RC extraction of the layout, {pex.seconds:.1f} s), simulated as {rel(red_path)} (kerf.pexrc.reduce, "
            f"{red.get('seconds', 0):.1f} s: {red['fingers']} MOS fingers in {red['mos_instances']} instances, "
            f"{red['r']} R, {red['c']} C, {red['nodes']} nodes): the nominal extraction; each corner runs on the "
            f"extraction kerf.corners pairs it with ({_pairing()}). Figures: {form}. "
            f"Wall time on this machine ({jobs or os.environ.get('KERF_JOBS') or cores()} parallel ngspice runs, "
            f"cached runs count 0): schematic {wall['sch']:.0f} s, extracted {wall['pex']:.0f} s.\n\n"
            + "\n".join(rows) + "\n\n"
            + "| figure | limit | schematic | extracted | |\n|---|---|---|---|---|\n" + "\n".join(verdicts) + "\n\n"
            + "```\n" + pex.summary() + "```\n\n" + NOTES)
    out = env.REPO / "build" / f"pex_{block}.md"      # the header says which form
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text, ok


# ---------------------------------------------------------------- what the RC corner does
def _pairing() -> str:
    from kerf import corners as C

    return "; ".join(f"{c} on {k.rc}" for c, k in C.CORNERS.items()) + "; the supply sweep and the Monte Carlo on tt's"


def rc_figures_table(res_nominal: list, res_paired: list) -> list[str]:
    """Per figure and corner: the value on the nominal extraction and on the corner's paired one, their
    difference and each against the limit (the two lists: the same figures in the same order). A corner whose
    paired style is the nominal one (tt, the supply sweep) and the Monte Carlo (on tt's extraction) have one
    set of decks: rc_compare runs them once, and both columns show that run."""
    from kerf import corners as C

    rows = ["| figure | corner | extraction paired | limit | nominal extraction | paired extraction | difference | "
            "nominal | paired |", "|---|---|---|---|---|---|---|---|---|"]
    fmt = lambda v, why: f"{v:.3f}" if v is not None else f"FAILED: {' '.join(str(why).split())[:100]}"
    for rn, rp in zip(res_nominal, res_paired):
        f = rp.figure
        cells = [(c, C.corner(c).rc, rn.corners.get(c), rp.corners.get(c)) for c in rp.corners]
        if f.mc_runs:
            cells.append((f"MC {f.mc_stat} ({f.mc_runs} seeds)", C.mismatch(1).rc, None, rp.mc_stat))
        for c, style, vn, vp in cells:
            same = style == C.RC_NOMINAL
            if same:
                vn = vp
            a = vn.value if vn is not None and vn.ok else None
            b = vp.value if vp is not None and vp.ok else None
            diff = "one run" if same else (f"{b - a:+.3f}" if a is not None and b is not None else "-")
            rows.append(f"| {f.name} | {c} | {style} | {f.limit.text(f.unit)} | "
                        f"{fmt(a, vn.reason if vn else rn.reason)} | {fmt(b, vp.reason if vp else rp.reason)} | {diff} | "
                        f"{'pass' if f.limit.passes(a) else 'FAIL'} | {'pass' if f.limit.passes(b) else 'FAIL'} |")
    return rows


def rc_compare(figs: list, view_block: str | None = None, jobs: int | None = None, short: bool = False,
               progress: bool = True, timeout_s: float = 3600.0) -> tuple[list, list, float]:
    """The figures on the extracted view, each corner on its paired extraction; and again, on the nominal
    extraction (Engine(rc=...)), only the corners paired with another style (ss, ff: no supply point, no
    Monte Carlo, whose decks would be the same). view_block: only that block's subcircuit extracted. Returns
    the nominal and the paired results (same figures, same order) and the wall time."""
    from dataclasses import replace

    from kerf import corners as C
    from kerf.engine import Engine

    t0 = time.time()
    eng = Engine(view="pex", jobs=jobs, progress=progress, short=short, timeout_s=timeout_s, view_block=view_block)
    paired = eng.evaluate(figs)
    other = lambda f: tuple(c.name for c in C.expand(list(f.corners)) if c.rc != C.RC_NOMINAL)
    nom_figs = [replace(e, corners=other(e), mc_runs=0, short={}) for e in (eng.effective(f) for f in figs)]
    nominal = Engine(view="pex", jobs=jobs, progress=progress, timeout_s=timeout_s, view_block=view_block,
                     rc=C.RC_NOMINAL).evaluate(nom_figs)
    return nominal, paired, time.time() - t0


RC_FIGURE = "conv_gain_db"   # the figure of each block in the RC-corner report: the chain's conversion gain


def rc_corner_report(blocks: list[str] | None = None, jobs: int | None = None, progress: bool = True,
                     spec=None, figure: str = RC_FIGURE) -> str:
    """What the RC corner does, per laid-out block: the total R and C of its three heaviest RF nets in each
    paired extraction style, and the chain's conversion gain at tt, ss, ff with that block's extraction (the
    chain: all of it) on its paired style beside the nominal one. Markdown (build/pex_rc_corners.md)."""
    from dataclasses import replace

    from kerf import corners as C
    from kerf import spec as S

    spec = spec or S.load()
    blocks = blocks or ["attenuator", "mixer", "driver", "chain"]
    styles = paired_styles()
    by_style = {st: [c for c, k in C.CORNERS.items() if k.rc == st] for st in styles}
    head = " | ".join(f"{st} ({', '.join(by_style[st])})" for st in styles)
    out = [f"## What the RC extraction corner does\n",
           f"Pairing (kerf/corners.py, design/chain/spec.yaml `corners:`): {_pairing()}.\n",
           "Per block, the three RF nets (design/rf_nets.yaml) with the most capacitance in the nominal extraction, "
           "and all of the block's nets together ('all nets'). R: the sum of the net's extracted resistor segments "
           "(its routing; not a port-to-port resistance). C: to the substrate plus coupling to other nets (a coupling "
           "capacitor counts on both of its nets; in 'all nets' once). Read from the unreduced extracted netlists "
           "(build/pex/<block>/<style>/<block>.pex.spice).\n"]
    fig = spec.figure(figure)
    fig = replace(fig, corners=("tt", "ss", "ff"), mc_runs=0, short={})
    for b in blocks:
        heavy, per = rc_corner_nets(b, styles)
        out += [f"### {b}\n", f"| net | {' | '.join(f'R {st} (ohm)' for st in styles)} | "
                f"{' | '.join(f'C {st} (fF)' for st in styles)} |", "|---|" + "---|" * (2 * len(styles))]
        for n in heavy + ["*"]:
            out.append(f"| {'all nets' if n == '*' else n} | " + " | ".join(f"{per[st][n].r_ohm:.1f}" for st in styles)
                       + " | " + " | ".join(f"{per[st][n].c_ff:.1f}" for st in styles) + " |")
        nom, pai, dt = rc_compare([fig], view_block=None if b == fig.block else b, jobs=jobs, progress=progress)
        what = ("the whole chain extracted" if b == fig.block else
                f"the {b}'s extraction in the chain's bench, the other blocks' schematics")
        out += ["", f"{fig.name} ({fig.bench}, {what}; {dt:.0f} s wall, cached runs count 0):", ""]
        out += rc_figures_table(nom, pai) + [""]
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- command line
def main(argv: list[str] | None = None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m kerf.pexreport", description=__doc__.split("\n\n")[0])
    ap.add_argument("--rc-corners", action="store_true", help="net R and C per style and one figure per block")
    ap.add_argument("--rc-table", action="store_true", help="the block's figures, paired against nominal extraction")
    ap.add_argument("--block", default="attenuator")
    ap.add_argument("--short", action="store_true", help="with --rc-table: the CI short form of the figures")
    ap.add_argument("--copy", type=Path, help="also write the report here")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args(argv)
    if a.rc_corners == a.rc_table:
        ap.error("give one of --rc-corners, --rc-table")
    cmd = "python -m kerf.pexreport " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        if a.rc_corners:
            text, name = rc_corner_report(jobs=a.jobs), "pex_rc_corners.md"
        else:
            text, name = rc_table_report(a.block, short=a.short, jobs=a.jobs), \
                f"pex_rc_{a.block}{'_short' if a.short else ''}.md"
    except KerfError as e:
        print(f"kerf.pexreport: error: {e}")
        return 2
    text = text.replace("\n\n", f"\n\nRun: `{cmd}`, {time.strftime('%Y-%m-%d', time.gmtime())}.\n\n", 1)
    out = env.REPO / "build" / name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if a.copy:
        a.copy.parent.mkdir(parents=True, exist_ok=True)
        a.copy.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
