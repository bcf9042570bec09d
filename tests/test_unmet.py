"""The one list of what is not met (kerf.unmet, `make unmet`, the end of .ci/run): every figure of the
table at each corner, Monte Carlo statistic and view that is not met, and every item of the brief's
inventory (design/brief.yaml) not built. Synthetic results files written through kerf.results: no
simulation."""

from __future__ import annotations

import json
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from kerf import corners as C
from kerf import env, spec, unmet
from kerf.engine import FigureResult, Value
from kerf.errors import KerfError
from kerf.results import results_name, write_results

SPEC = spec.load()
EPS = 1e-3


def _inside(f: spec.Figure) -> float:
    lim = f.limit
    return (lim.min + 1.0) if lim.min is not None else (lim.max - 1.0)


def _results(values: dict | None = None, short: bool = False, mc: dict | None = None) -> list[FigureResult]:
    """A result for every figure as the engine would give it (short: its `short:` form), every value inside
    its limit unless `values` says {(name, corner): value} or `mc` {name: [seed values]}."""
    values, mc = values or {}, mc or {}
    out = []
    for f in SPEC.figures:
        if short and f.short:
            sm = f.short.get("mc", {})
            f = replace(f, sweep=f.short.get("sweep", f.sweep), corners=tuple(f.short.get("corners", f.corners)),
                        mc_runs=int(sm.get("runs", f.mc_runs)), mc_stat=sm.get("stat", f.mc_stat))
        fr = FigureResult(f)
        for c in C.expand(list(f.corners)):
            v = values.get((f.name, c.name), _inside(f))
            fr.corners[c.name] = Value(v, "" if v is not None else "planted: no value")
        seeds = mc.get(f.name, [_inside(f)] * f.mc_runs)
        fr.mc = [Value(v, "" if v is not None else "run failed") for v in seeds]
        fr.mc_seeds = list(range(1, len(seeds) + 1))
        out.append(fr)
    return out


# the extraction each corner of an extracted-view file ran on, as kerf.corners pairs them today
PAIRED = {**{c: C.corner(c).rc for c in ("tt", "ss", "ff", "vdd1.00", "vdd1.08", "vdd1.20", "vdd1.32")},
          "mc": C.mismatch(1).rc}


def _write(folder: Path, results, view="schematic", short=False, selection=None, **kw) -> Path:
    p = folder / results_name(None, short, view)
    if view != "schematic":
        kw.setdefault("rc", PAIRED)
    return write_results(results, p, spec=SPEC, short=short, view=view,
                         selection=selection or {"figure": None, "corners": None, "mc": "all"}, **kw)


def _lines(build: Path, kept: Path | None = None, brief=None):
    u = unmet.unmet(SPEC, brief or unmet.load_brief(), build=build, kept=kept or build / "none")
    return [ln for ln in u.lines if ln.status != "NOT BUILT"], u


def _slots(view_count: int = 1) -> int:
    return view_count * sum(len(C.expand(list(f.corners))) + (1 if f.mc_runs else 0) for f in SPEC.figures)


# ---------------------------------------------------------------- figures
def test_nothing_run_lists_every_figure_corner_and_statistic_on_both_views(tmp_path):
    lines, _ = _lines(tmp_path)
    assert len(lines) == _slots(2)
    assert {ln.status for ln in lines} == {"NOT RUN"}
    assert {ln.view for ln in lines} == {"schematic", "extracted"}
    keys = {(ln.what, ln.where, ln.view) for ln in lines}
    assert ("op1db_dbm", "vdd1.00", "schematic") in keys and ("lo_leak_dbc", "Monte Carlo p95 of 40", "extracted") in keys


def test_a_whole_table_inside_every_limit_leaves_only_the_other_view(tmp_path):
    _write(tmp_path, _results())
    lines, _ = _lines(tmp_path)
    assert len(lines) == _slots(1) and {ln.view for ln in lines} == {"extracted"}


@pytest.mark.parametrize("name, corner", [("conv_gain_db", "ss"), ("idd_total_ma", "vdd1.32"), ("s22_db", "ff"),
                                          ("driver_mu_min", "tt")])
def test_one_value_just_past_its_limit_is_the_one_fail_line(tmp_path, name, corner):
    f = SPEC.figure(name)
    past = f.limit.min - EPS if f.limit.min is not None else f.limit.max + EPS
    _write(tmp_path, _results({(name, corner): past}))
    lines = [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"]
    assert len(lines) == 1
    ln = lines[0]
    assert (ln.status, ln.what, ln.where, ln.block) == ("FAIL", name, corner, f.block)
    assert ln.value == f"{past:.4g} {f.unit}" and ln.limit == f.limit.text(f.unit)
    assert "whole table" in ln.source and "results_chain.json" in ln.source


@pytest.mark.parametrize("name, corner", [("conv_gain_db", "ss"), ("s22_db", "ff")])
def test_a_value_at_or_just_inside_its_limit_is_met(tmp_path, name, corner):
    f = SPEC.figure(name)
    for v in ((f.limit.min, f.limit.min + EPS) if f.limit.min is not None else (f.limit.max, f.limit.max - EPS)):
        _write(tmp_path, _results({(name, corner): v}))
        assert [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"] == []


def test_a_failed_measurement_is_listed_failed_with_its_reason(tmp_path):
    _write(tmp_path, _results({("oip3_dbm", "ss"): None}))
    [ln] = [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"]
    assert ln.status == "FAILED" and ln.where == "ss" and "planted: no value" in ln.value


def test_monte_carlo_statistic_past_its_limit_with_the_yield(tmp_path):
    lim = SPEC.figure("lo_leak_dbc").limit.max
    seeds = [lim - 5] * 36 + [lim + EPS] * 4           # 90 % pass: the p95 is past the limit
    _write(tmp_path, _results(mc={"lo_leak_dbc": seeds}))
    [ln] = [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"]
    assert (ln.status, ln.what, ln.where) == ("FAIL", "lo_leak_dbc", "Monte Carlo p95 of 40")
    assert "yield 36/40" in ln.source
    seeds = [lim - 5] * 38 + [lim + EPS] * 2           # the p95 passes though two seeds fail
    _write(tmp_path, _results(mc={"lo_leak_dbc": seeds}))
    assert [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"] == []


def test_a_failed_seed_fails_the_statistic(tmp_path):
    _write(tmp_path, _results(mc={"step_error_db": [0.1] * 39 + [None]}))
    [ln] = [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"]
    assert ln.status == "FAILED" and ln.where == "Monte Carlo worst of 40" and "1/40 Monte Carlo runs failed" in ln.value


def test_fewer_seeds_than_the_table_are_not_the_statistic(tmp_path):
    _write(tmp_path, _results(mc={"lo_leak_dbc": [-40.0] * 10}))
    [ln] = [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"]
    assert ln.status == "NOT RUN" and ln.what == "lo_leak_dbc" and ln.where.startswith("Monte Carlo")


def test_extracted_view_from_its_own_file(tmp_path):
    _write(tmp_path, _results())
    _write(tmp_path, _results({("s11_if_db", "tt"): -10 + EPS}), view="pex")
    lines, _ = _lines(tmp_path)
    assert [(ln.status, ln.what, ln.where, ln.view) for ln in lines] == [("FAIL", "s11_if_db", "tt", "extracted")]


def test_the_pairing_the_extracted_view_is_read_against():
    """Written out from the specification's corner definitions (design/chain/spec.yaml `corners:`), not
    from kerf/corners.py: tt on the nominal extraction, ss high R high C, ff low R low C, supply and Monte
    Carlo on tt's."""
    assert PAIRED == {"tt": "ngspice()", "ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)", "vdd1.00": "ngspice()",
                      "vdd1.08": "ngspice()", "vdd1.20": "ngspice()", "vdd1.32": "ngspice()", "mc": "ngspice()"}
    table = yaml.safe_load((env.REPO / "design" / "chain" / "spec.yaml").read_text())["corners"]
    assert {c: table[c]["rc_extraction"] for c in ("tt", "ss", "ff", "supply", "mc")} == {
        "tt": "ngspice()", "ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)", "supply": "ngspice()", "mc": "ngspice()"}


def test_extracted_lines_name_the_paired_extraction(tmp_path):
    lines, _ = _lines(tmp_path)
    views = {(ln.what, ln.where): ln.cells()[5] for ln in lines if ln.view == "extracted"}
    assert {ln.rc for ln in lines if ln.view == "schematic"} == {""}
    assert views[("conv_gain_db", "tt")] == "extracted ngspice()"
    assert views[("conv_gain_db", "ss")] == "extracted ngspice(hrhc)"
    assert views[("conv_gain_db", "ff")] == "extracted ngspice(lrlc)"
    assert views[("conv_gain_db", "vdd1.32")] == "extracted ngspice()"
    assert views[("step_error_db", "Monte Carlo worst of 40")] == "extracted ngspice()"


@pytest.mark.parametrize("label, other", [("ss", "ngspice()"), ("ss", "ngspice(lrlc)"), ("ff", "ngspice(hrhc)"),
                                          ("tt", "ngspice(hrhc)"), ("vdd1.08", "ngspice(lrlc)")])
def test_a_corner_run_on_another_extraction_is_not_run(tmp_path, label, other):
    """One corner of an extracted-view file ran on the wrong extraction: that corner alone is listed, not run
    and stale with the reason, for every figure that runs it; the file's other corners count (all inside)."""
    _write(tmp_path, _results())
    _write(tmp_path, _results(), view="pex", rc={**PAIRED, label: other})
    lines, _ = _lines(tmp_path)
    assert lines, "a corner on the wrong extraction was counted as met"
    want = sum(1 for f in SPEC.figures if label in [c.name for c in C.expand(list(f.corners))])
    assert len(lines) == want
    for ln in lines:
        assert (ln.status, ln.where, ln.view, ln.rc) == ("NOT RUN", label, "extracted", PAIRED[label])
        assert ln.source.startswith("stale:") and f"its {label} ran on extraction {other}" in ln.source


def test_a_corner_on_its_paired_extraction_past_its_limit_fails(tmp_path):
    """The same file with every corner paired: a value just past the limit at ss is the one line (so the
    test above fails on the extraction, not on the value)."""
    f = SPEC.figure("conv_gain_db")
    _write(tmp_path, _results())
    _write(tmp_path, _results({("conv_gain_db", "ss"): f.limit.min - EPS}), view="pex")
    [ln] = _lines(tmp_path)[0]
    assert (ln.status, ln.what, ln.where, ln.view, ln.rc) == ("FAIL", "conv_gain_db", "ss", "extracted", "ngspice(hrhc)")


def test_monte_carlo_on_another_extraction_is_not_run(tmp_path):
    _write(tmp_path, _results())
    _write(tmp_path, _results(), view="pex", rc={**PAIRED, "mc": "ngspice(hrhc)"})
    lines, _ = _lines(tmp_path)
    assert lines and all(ln.where.startswith("Monte Carlo") and ln.status == "NOT RUN" for ln in lines)
    assert len(lines) == sum(1 for f in SPEC.figures if f.mc_runs)
    assert all("its Monte Carlo ran on extraction ngspice(hrhc)" in ln.source for ln in lines)


@pytest.mark.parametrize("garble", ["missing", "empty", "corner_missing"])
def test_an_extracted_file_that_does_not_say_its_extraction_counts_nowhere(tmp_path, garble):
    _write(tmp_path, _results())
    p = _write(tmp_path, _results(), view="pex")
    d = json.loads(p.read_text())
    if garble == "missing":
        del d["rc_extraction"]
    elif garble == "empty":
        d["rc_extraction"] = {}
    else:
        del d["rc_extraction"]["ff"]
    p.write_text(json.dumps(d))
    lines, _ = _lines(tmp_path)
    if garble == "corner_missing":
        assert lines and {ln.where for ln in lines} == {"ff"}
    else:
        assert len(lines) == _slots(1)
    assert all(ln.status == "NOT RUN" and "does not state its RC extraction" in ln.source for ln in lines)


def test_a_results_file_of_the_extracted_view_needs_its_extraction(tmp_path):
    with pytest.raises(KerfError, match="states each corner's extraction style"):
        write_results(_results(), tmp_path / "r.json", spec=SPEC, view="pex")


def test_stale_results_are_not_run(tmp_path):
    p = _write(tmp_path, _results())
    d = json.loads(p.read_text())
    d["inputs"] = "0" * 16                              # run on another design
    p.write_text(json.dumps(d))
    lines, _ = _lines(tmp_path)
    sch = [ln for ln in lines if ln.view == "schematic"]
    assert len(sch) == _slots(1) and all(ln.status == "NOT RUN" and ln.source.startswith("stale:") for ln in sch)


def test_an_entry_run_with_other_conditions_is_not_the_figure(tmp_path):
    p = _write(tmp_path, _results())
    d = json.loads(p.read_text())
    e = next(f for f in d["figures"] if f["name"] == "lo_leak_dbc")
    e["conditions"]["p_if_dbm"] = -30                   # the IF drive the table does not state
    p.write_text(json.dumps(d))
    lines = [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"]
    assert {ln.what for ln in lines} == {"lo_leak_dbc"} and all("conditions differ" in ln.source for ln in lines)


def test_short_form_is_shown_beside_a_figure_not_run_never_as_met(tmp_path):
    _write(tmp_path, _results(short=True), short=True)
    lines = {(ln.what, ln.where): ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"}
    # OP1dB's short form has a shorter sweep: its value is not the figure's
    op = lines[("op1db_dbm", "tt")]
    assert op.status == "NOT RUN" and op.value.startswith("short form only:") and "(pass)" in op.value
    assert "CI short form" in op.source
    # the LO leakage's 4 seeds are not its 40: its statistic is not run, its corners (no short sweep) are met
    assert lines[("lo_leak_dbc", "Monte Carlo p95 of 40")].status == "NOT RUN"
    assert ("lo_leak_dbc", "tt") not in lines
    # the dynamic range takes the short OP1dB in a short run: not the figure either
    assert lines[("dr_20mhz_db", "tt")].status == "NOT RUN"
    # figures whose short form is the figure itself (S22 at tt/ss/ff) count as run
    assert ("s22_db", "tt") not in lines
    # corners the short form leaves out are not run
    assert lines[("conv_gain_db", "vdd1.00")].status == "NOT RUN"


def test_whole_table_wins_over_the_short_form(tmp_path):
    _write(tmp_path, _results({("conv_gain_db", "tt"): 12 - EPS}))
    _write(tmp_path, _results(short=True), short=True)
    [ln] = [ln for ln in _lines(tmp_path)[0] if ln.view == "schematic"]
    assert (ln.status, ln.what, ln.where) == ("FAIL", "conv_gain_db", "tt") and "whole table" in ln.source


def test_kept_copy_is_read_and_keep_refuses_a_partial_run(tmp_path):
    build, kept = tmp_path / "build", tmp_path / "kept"
    p = _write(build, _results({("s22_db", "ss"): -10 + EPS}))
    [dst] = unmet.keep([p], kept)
    assert "detail" not in dst.read_text()
    p.unlink()
    [ln] = [ln for ln in _lines(build, kept)[0] if ln.view == "schematic"]
    assert ln.what == "s22_db" and "docs" not in ln.source and "kept" in ln.source
    s = _write(build, _results(short=True), short=True)
    assert unmet.keep([s], kept)[0].name == "results_chain_short.json"      # a whole-table short form is kept
    part = _write(build / "part", _results(), selection={"figure": "s22_db", "corners": None, "mc": "all"})
    with pytest.raises(KerfError, match=r"only a run of the whole table \(no --figure\)"):
        unmet.keep([part], kept)


def test_unreadable_results_file_is_an_error_line(tmp_path):
    (tmp_path / "results_chain.json").write_text("{not json")
    u = unmet.unmet(SPEC, unmet.load_brief(), build=tmp_path, kept=tmp_path / "none")
    assert u.errors and "results_chain.json" in u.errors[0] and not u.empty
    assert "error: " in u.text()


# ---------------------------------------------------------------- the brief's inventory
def test_inventory_items_found_built_and_not(tmp_path):
    root = tmp_path / "repo"
    (root / "tests").mkdir(parents=True)
    (root / "design" / "blk" / "benches").mkdir(parents=True)
    (root / "design" / "blk" / "blk.sch").write_text("v {}")
    (root / "design" / "blk" / "benches" / "sp.sch").write_text("v {}")
    (root / "design" / "blk" / "benches" / "lonely.sch").write_text("v {}")
    (root / "tests" / "test_blk.py").write_text("def test_lvs():\n    assert True\n\n"
                                                "def test_sp():\n    fig = dict(bench=\"sp\", block=\"blk\")\n")
    brief = tmp_path / "brief.yaml"
    brief.write_text(yaml.safe_dump({"figures": {"views": ["schematic"]}, "items": [
        {"item": "built", "kind": "block", "found": {"files": ["design/blk/blk.sch"], "tests": ["tests/test_blk.py::test_lvs"]}},
        {"item": "no file", "kind": "block", "release": "next", "found": {"files": ["design/nxt/nxt.sch"]}},
        {"item": "no test", "kind": "fault", "found": {"tests": ["tests/test_blk.py::test_drc"]}},
        {"item": "no figure", "kind": "block", "found": {"figures": ["psat_dbm"]}},
        {"item": "supply", "kind": "bench", "found": {"corners": ["supply"]}},
        {"item": "bench run by a test", "kind": "bench", "found": {"benches": ["blk/sp"]}},
        {"item": "bench run by nothing", "kind": "bench", "found": {"benches": ["blk/lonely"]}},
        {"item": "bench missing", "kind": "bench", "found": {"benches": ["blk/gone"]}},
    ]}))
    b = unmet.load_brief(brief)
    lines = {ln.what: ln for ln in unmet.item_lines(b, SPEC, root)}
    assert set(lines) == {"no file", "no test", "no figure", "bench run by nothing", "bench missing"}
    assert lines["no file"].row == "next release" and "design/nxt/nxt.sch" in lines["no file"].source
    assert "tests/test_blk.py::test_drc" in lines["no test"].source
    assert "figure psat_dbm" in lines["no figure"].source
    assert "no figure of the table and no test runs it" in lines["bench run by nothing"].source
    assert all(ln.status == "NOT BUILT" for ln in lines.values())


def test_real_inventory_names_what_the_brief_asks_for():
    b = unmet.load_brief()
    kinds = {}
    for it in b.items:
        kinds.setdefault((it.kind, it.release), []).append(it.item)
    assert len(kinds[("block", "this")]) == 4 and len(kinds[("block", "next")]) == 4
    assert len(kinds[("fault", "this")]) >= 5 and len(kinds[("view", "this")]) == 5   # issue 22: per RC corner
    assert b.views == ("schematic", "extracted")
    # this release's blocks, views and planted faults are all built (their tests exist)
    for it in b.items:
        if it.release == "this" and it.kind in ("block", "view", "fault"):
            assert unmet.missing_parts(it, SPEC) == [], it.item


@pytest.mark.parametrize("edit, field", [
    (lambda d: d["items"][0].update(kind="gadget"), "item 'attenuator'.kind"),
    (lambda d: d["items"][0].update(found={"files": "x"}), "item 'attenuator'.found.files"),
    (lambda d: d["items"][0].update(found={"wishes": ["x"]}), "item 'attenuator'.found"),
    (lambda d: d["figures"].update(views=["schematic", "layout"]), "figures.views"),
    (lambda d: d.pop("items"), "items"),
])
def test_malformed_inventory_names_file_and_field(tmp_path, edit, field):
    d = yaml.safe_load(unmet.BRIEF.read_text())
    edit(d)
    p = tmp_path / "brief.yaml"
    p.write_text(yaml.safe_dump(d))
    with pytest.raises(KerfError) as e:
        unmet.load_brief(p)
    assert str(p) in str(e.value) and field in str(e.value) and "\n" not in str(e.value)


# ---------------------------------------------------------------- the printed list, make unmet and CI
def test_text_has_every_line_and_says_empty_only_when_empty(tmp_path):
    lines, u = _lines(tmp_path)
    text = u.text()
    assert text.count("\nNOT RUN ") == len(lines) and f"{len(u.lines)} not met" in text
    assert "nothing:" not in text
    assert "nothing:" in unmet.Unmet([], []).text() and unmet.Unmet([], []).empty


def test_make_unmet_prints_the_list_and_ci_ends_with_it():
    r = subprocess.run(["make", "--no-print-directory", "-s", "unmet"], cwd=env.REPO, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    # the list itself (not compared with a second call word for word: other test workers write build/ meanwhile)
    out = r.stdout.strip().splitlines()
    assert out[0] == "== What is not met (make unmet) ==" and out[1].startswith("results read: ")
    assert out[-1].startswith("nothing:") or re.match(r"^\d+ not met: ", out[-1]), out[-1]
    make = (env.REPO / "Makefile").read_text()
    assert re.search(r"^unmet:.*\n\t@?\$\(PY\) -m kerf\.unmet\s*$", make, re.M)
    ci = (env.REPO / ".ci" / "run").read_text().strip().splitlines()
    body = [ln for ln in ci if ln.strip() and not ln.lstrip().startswith("#")]
    assert any(ln.startswith("make test") for ln in body)
    assert "make" in body[-2] and "unmet" in body[-2] and body[-1] == "exit $rc"
