"""Pre- vs post-layout gates just past and just inside the limit, on a min row and on a max row:
kerf.pexreport.view_table (the table of compare_views, make pex) and the datasheet's per-corner pre/post cell
(kerf.datasheet.prepost). Synthetic results: no simulation."""

from __future__ import annotations

from dataclasses import replace

import pytest

from kerf import datasheet, spec
from kerf.engine import FigureResult, Value
from kerf.pexreport import view_table
from kerf.results import results_name, write_results

SPEC = spec.load()
EPS = 1e-3
# a min row and a max row, and the edge on each side of its limit
CASES = [("conv_gain_db", -EPS, False), ("conv_gain_db", +EPS, True), ("conv_gain_db", 0.0, True),
         ("s22_db", +EPS, False), ("s22_db", -EPS, True), ("s22_db", 0.0, True)]


def _edge(f: spec.Figure, d: float) -> float:
    """The limit moved by d (d < 0 past a min limit, d > 0 past a max limit)."""
    return (f.limit.min if f.limit.min is not None else f.limit.max) + d


def _fr(f: spec.Figure, tt: float) -> FigureResult:
    f = replace(f, corners=("tt", "ss"), mc_runs=0)
    fr = FigureResult(f)
    inside = f.limit.min + 2 if f.limit.min is not None else f.limit.max - 2
    fr.corners = {"tt": Value(tt), "ss": Value(inside)}
    return fr


@pytest.mark.parametrize("name, d, ok", CASES)
def test_compare_views_verdict_at_the_edge(name, d, ok):
    f = SPEC.figure(name)
    inside = f.limit.min + 2 if f.limit.min is not None else f.limit.max - 2
    sch, pex = _fr(f, inside), _fr(f, _edge(f, d))
    rows, verdicts, all_ok = view_table([sch], [pex])
    tt = next(r for r in rows if r.startswith(f"| {name} | tt |"))
    cells = [c.strip() for c in tt.strip("|").split("|")]
    assert cells[6] == "pass"                                   # the schematic column
    assert cells[7] == ("pass" if ok else "FAIL"), tt           # the extracted column, at the edge
    assert all_ok is ok
    assert ("**broken by extraction**" in verdicts[0]) is (not ok)


def _sources(tmp_path, f: spec.Figure, post: float):
    inside = f.limit.min + 2 if f.limit.min is not None else f.limit.max - 2
    for view, tt in (("schematic", inside), ("pex", post)):
        write_results([_fr(f, tt)], tmp_path / results_name(f.block, False, view), spec=SPEC, block=f.block,
                      view=view, selection={"figure": None, "corners": None, "mc": "none"},
                      rc={"tt": "ngspice()"} if view == "pex" else None)
    return datasheet.Sources(tmp_path)


@pytest.mark.parametrize("name, d, ok", CASES)
def test_datasheet_pre_post_cell_at_the_edge(tmp_path, name, d, ok):
    f = SPEC.figure(name)
    rows = {r["corner"]: r for r in datasheet.prepost(f, _sources(tmp_path, f, _edge(f, d)))}
    assert rows["tt"]["result"] == ("pass" if ok else "**FAIL**"), rows["tt"]
    assert rows["ss"]["result"] == "pass"
    assert float(rows["tt"]["post"]) == pytest.approx(_edge(f, d), abs=5e-3)
