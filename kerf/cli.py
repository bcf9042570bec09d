"""kerf: the designer's command line (the Makefile calls it).

  kerf spec                          print the frozen specification table
  kerf netlist [--block B]           netlist every bench of a block with xschem
  kerf check [--block B] [--figure F] [--corners tt,ss] [--no-mc | --mc-only] [--short] [--view sch|pex|pexfull]
                                     run benches over corners and mismatch, print the table
  kerf check --block B --compare-views [--corners tt]
                                     the block's figures on the schematic and the extracted view (kerf.pex)
"""

from __future__ import annotations

import argparse
import sys
import time
from dataclasses import replace

from kerf import env
from kerf.errors import KerfError

BUILD = env.REPO / "build"


def _figures(spec, block, figure, corners, mc_mode):
    figs = spec.figures
    if block:
        figs = [f for f in figs if f.block == block]
        if not figs:
            raise KerfError(f"--block {block}", f"no figure of block '{block}' in {spec.path}")
    if figure:
        figs = [spec.figure(figure)]
    out = []
    for f in figs:
        if corners is not None:
            keep = [c for c in f.corners if c in corners]
            f = replace(f, corners=tuple(keep))
        if mc_mode == "none":
            f = replace(f, mc_runs=0, short={k: v for k, v in f.short.items() if k != "mc"})
        elif mc_mode == "only":
            if not f.mc_runs:
                continue
            f = replace(f, corners=())
        if f.corners or f.mc_runs:
            out.append(f)
    return out


def cmd_check(a) -> int:
    from kerf import spec as S
    from kerf.engine import Engine
    from kerf.report import results_table_md

    env.setup()
    spec = S.load(a.spec)
    corners = a.corners.split(",") if a.corners else None
    if a.compare_views:                        # kerf.pexreport: pre- vs post-layout, build/pex_<block>.md
        from kerf.pexreport import compare_views
        if not a.block:
            raise KerfError("--compare-views", "needs --block (a block with a layout)")
        text, ok = compare_views(a.block, corners or ["tt"], spec, jobs=a.jobs, short=a.short)
        print(text)
        return 0 if ok else 1
    mc_mode = "none" if a.no_mc else "only" if a.mc_only else "all"
    figs = _figures(spec, a.block, a.figure, corners, mc_mode)
    from kerf.results import inputs_hash
    inputs = inputs_hash(a.view)               # what the figures are computed from, taken before any run
    t0 = time.time()
    eng = Engine(short=a.short, jobs=a.jobs, view=a.view)
    res = eng.evaluate(figs)
    dt = time.time() - t0
    table = results_table_md(res)
    from kerf.montecarlo import sensitivity, yield_report_md

    for r in res:
        if r.mc and r.figure.mc_runs:
            try:
                sens = sensitivity(eng, r) if r.figure.mc_sensitivity else None
                table += "\n\n" + yield_report_md(r, sens)
            except KerfError as exc:
                table += f"\n\n### Monte Carlo yield: `{r.figure.name}`\n\nFAILED: {exc}"
    title = f"{a.block or 'chain'}{' (short form)' if a.short else ''}{' (extracted view)' if a.view == 'pex' else ' (extracted view, unreduced)' if a.view == 'pexfull' else ''}"
    text = f"## Specification check: {title}\n\n{table}\n\n{len(res)} figures, {dt:.0f} s wall on this machine.\n"
    if eng.extracted():
        from kerf.results import rc_extraction
        text += ("RC extraction each corner ran on (kerf/corners.py): "
                 + ", ".join(f"{c} {st}" for c, st in rc_extraction(eng, res).items()) + ".\n")
    print(text)
    BUILD.mkdir(exist_ok=True)
    name = f"check_{a.block or 'chain'}{'_short' if a.short else ''}{'_' + a.view if a.view != 'sch' else ''}.md"
    (BUILD / name).write_text(text)
    from kerf.results import results_name, write_results  # machine-readable copy for the datasheet

    view = getattr(a, "view", None)
    write_results(res, BUILD / results_name(a.block, a.short, view), spec=spec, block=a.block, short=a.short,
                  view=view, engine=eng, seconds=dt,
                  selection={"figure": a.figure, "corners": corners, "mc": mc_mode}, inputs=inputs)
    return 0 if all(r.passed for r in res) else 1


def cmd_spec(a) -> int:
    from kerf import spec as S
    from kerf.report import spec_table_md

    s = S.load(a.spec)
    print(f"## Frozen specification table ({s.path.relative_to(env.REPO) if s.path.is_relative_to(env.REPO) else s.path})\n")
    print(spec_table_md(s))
    return 0


def cmd_netlist(a) -> int:
    from kerf.netlist import DESIGN, netlist_sch

    blocks = [a.block] if a.block else sorted(p.name for p in DESIGN.iterdir() if (p / "benches").is_dir())
    for b in blocks:
        for sch in sorted((DESIGN / b / "benches").glob("*.sch")):
            netlist_sch(sch, env.RUNS / "netlists" / "make" / b / sch.stem)
            print(f"netlisted {sch.relative_to(env.REPO)}")
    return 0


def main(argv=None) -> int:
    from kerf.spec import SPEC

    p = argparse.ArgumentParser(prog="kerf", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--spec", default=str(SPEC), help="specification table (YAML)")
    sub = p.add_subparsers(dest="cmd", required=True)
    sub.add_parser("spec")
    n = sub.add_parser("netlist")
    n.add_argument("--block")
    c = sub.add_parser("check")
    c.add_argument("--block")
    c.add_argument("--figure")
    c.add_argument("--corners", help="comma list, e.g. tt,ss,ff,supply")
    c.add_argument("--no-mc", action="store_true")
    c.add_argument("--mc-only", action="store_true")
    c.add_argument("--short", action="store_true", help="the CI short form (fewer Monte Carlo seeds)")
    c.add_argument("--jobs", type=int)
    c.add_argument("--view", choices=("sch", "pex", "pexfull"), default="sch",
                   help="the block's subcircuit: schematic (sch) or RC-extracted layout (pex, kerf.pex; reduced for "
                        "simulation by kerf.pexrc; pexfull: unreduced, for validation)")
    c.add_argument("--compare-views", action="store_true",
                   help="the block's figures on both views, no Monte Carlo (build/pex_<block>.md)")
    a = p.parse_args(argv)
    try:
        return {"spec": cmd_spec, "check": cmd_check, "netlist": cmd_netlist}[a.cmd](a)
    except KerfError as exc:
        print(f"kerf: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
