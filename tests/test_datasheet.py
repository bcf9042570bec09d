"""The results files and the datasheet made from them.

A real, short check runs through the command line (`kerf check`, its build folder redirected to the
test's) against tests/cases/datasheet_spec.yaml: the driver at tt/ss with a planted revised S12 limit it
fails, a figure whose bench does not exist, the attenuator's step error at tt with 4 Monte Carlo seeds,
and a chain figure nobody runs. The datasheet generated from those files must carry their numbers
(parsed back from its table), show each failed figure as FAIL with its reason, the brief's figure beside
the revised limit, "not run" where nothing was run, and never a blank cell."""

from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from kerf import cli, datasheet, results
from kerf import spec as S

CASES = Path(__file__).parent / "cases"
SPEC = CASES / "datasheet_spec.yaml"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("build")
    mp = pytest.MonkeyPatch()
    mp.setattr(cli, "BUILD", b)
    try:
        rc_d = cli.main(["--spec", str(SPEC), "check", "--block", "driver"])
        rc_a = cli.main(["--spec", str(SPEC), "check", "--block", "attenuator", "--short"])
    finally:
        mp.undo()
    assert rc_d == 1          # the planted revision fails
    assert rc_a == 0
    return b


@pytest.fixture(scope="module")
def sheet(build, tmp_path_factory):
    out = tmp_path_factory.mktemp("sheet")
    w = datasheet.generate(SPEC, build, out, copy=out / "copy" / "datasheet.md", build_layout=False)
    return w, w["md"].read_text()


def _load(build, name):
    return {f["name"]: f for f in results.load(build / name)["figures"]}


def _table(md: str, first_header: str) -> dict[str, list[str]]:
    """Rows of the markdown table whose header starts with `first_header`, keyed by the figure cell."""
    lines = md.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(f"| {first_header} |"))
    head = [c.strip() for c in lines[i].strip("|").split("|")]
    out = {}
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        assert len(cells) == len(head), ln
        row = dict(zip(head, cells))
        out[row["figure"].strip("`")] = row
    return out


def _num(cell: str) -> float:
    return float(re.match(r"^[-+]?[\d.]+(e[-+]?\d+)?", cell).group(0))


# ---------------------------------------------------------------- the results files

def test_results_files_written_with_the_schema(build):
    assert (build / "results_driver.json").is_file()
    assert (build / "results_attenuator_short.json").is_file()
    d = json.loads((build / "results_attenuator_short.json").read_text())
    assert d["schema"] == results.SCHEMA and d["block"] == "attenuator" and d["short"] is True
    assert d["view"] == "schematic"
    f = d["figures"][0]
    for k in ("name", "row", "unit", "limit", "brief", "corners", "mc", "worst", "margin", "passed", "status", "reasons"):
        assert k in f, k
    assert f["mc"]["runs"] == 4 and len(f["mc"]["values"]) == 4 and f["mc"]["yield"]["n"] == 4
    assert f["detail"]["kind"] == "atten_states"
    loss = f["detail"]["corners"]["tt"]["loss_db"]
    assert len(loss) == 8 and all(b - a == pytest.approx(2.0, abs=0.5) for a, b in zip(loss, loss[1:]))


def test_results_failed_figures_carry_reasons(build):
    figs = _load(build, "results_driver.json")
    s12 = figs["s12_db"]
    assert s12["status"] == "FAIL" and s12["passed"] is False
    assert s12["revised"] and s12["brief"]["max"] == -30 and s12["limit"]["max"] == -45
    assert any("outside the limit" in r for r in s12["reasons"])
    ghost = figs["driver_ghost_db"]
    assert ghost["status"] == "FAIL" and any("does not exist" in r for r in ghost["reasons"])
    assert figs["driver_mu_min"]["status"] == "pass" and figs["driver_mu_min"]["reasons"] == []


# ---------------------------------------------------------------- the datasheet

def test_datasheet_numbers_are_the_results_files(build, sheet):
    _, md = sheet
    table = _table(md, "row")
    checked = 0
    for fname in ("results_driver.json", "results_attenuator_short.json"):
        for name, f in _load(build, fname).items():
            row = table[name]
            vals = [v["value"] for v in f["corners"].values() if v["value"] is not None]
            if "tt" in f["corners"] and f["corners"]["tt"]["value"] is not None:
                assert _num(row["typ (tt)"]) == pytest.approx(f["corners"]["tt"]["value"], rel=1e-3)
            if vals:
                assert _num(row["min"]) == pytest.approx(min(vals), rel=1e-3)
                assert _num(row["max"]) == pytest.approx(max(vals), rel=1e-3)
                assert _num(row["pre-layout"]) == pytest.approx(f["worst"], rel=1e-3)
                assert _num(row["margin"]) == pytest.approx(f["margin"], rel=1e-3, abs=1e-6)
                checked += 1
            if f["mc"]:
                assert _num(row["MC statistic"]) == pytest.approx(f["mc"]["stat"], rel=1e-3)
                y = f["mc"]["yield"]
                assert row["yield [95 % CI]"].startswith(f"{y['passed']}/{y['n']} ")
            assert row["post-layout"] == "not run"
    assert checked == 3
    mc = _table(md, "figure")["step_error_db"]
    f = _load(build, "results_attenuator_short.json")["step_error_db"]
    vals = f["mc"]["values"]
    assert _num(mc["max"]) == pytest.approx(max(vals), rel=1e-3)
    assert _num(mc["min"]) == pytest.approx(min(vals), rel=1e-3)
    assert int(mc["runs"]) == 4


def test_failed_figures_show_fail_with_their_reason(build, sheet):
    _, md = sheet
    table = _table(md, "row")
    figs = _load(build, "results_driver.json")
    for name in ("s12_db", "driver_ghost_db"):
        assert table[name]["result"] == "**FAIL**"
        line = next(ln for ln in md.splitlines() if ln.startswith(f"- `{name}` **FAIL**:"))
        for reason in figs[name]["reasons"]:
            assert reason in line
    assert table["driver_ghost_db"]["typ (tt)"] == "FAILED"
    assert table["driver_mu_min"]["result"] == "pass"
    assert table["step_error_db"]["result"] == "pass"


def test_brief_figure_beside_a_revised_limit(sheet):
    _, md = sheet
    row = _table(md, "row")["s12_db"]
    assert row["limit"] == "<= -45 dB (brief: <= -30 dB)"
    assert "planted for the datasheet test" in md
    assert "(brief:" not in _table(md, "row")["driver_mu_min"]["limit"]


def test_not_run_and_never_blank(sheet):
    _, md = sheet
    table = _table(md, "row")
    assert all(v == "not run" for k, v in table["area_mm2"].items() if k not in ("row", "figure", "block", "limit", "unit"))
    for name, row in table.items():
        for k, v in row.items():
            assert v != "", f"{name}: blank cell '{k}'"


def test_post_layout_column_from_a_pex_results_file(build, sheet, tmp_path):
    b = tmp_path / "build"
    shutil.copytree(build, b)
    d = json.loads((b / "results_driver.json").read_text())
    d["view"] = "pex"
    mu = next(f for f in d["figures"] if f["name"] == "driver_mu_min")
    for c in mu["corners"].values():           # the extracted values; the lowest is the worst
        c["value"] = max(c["value"], 1.02)
    mu["corners"]["tt"]["value"] = 1.0123
    (b / "results_driver_pex.json").write_text(json.dumps(d))
    w = datasheet.generate(SPEC, b, tmp_path / "out", build_layout=False)
    table = _table(w["md"].read_text(), "row")
    assert table["driver_mu_min"]["post-layout"] == "1.012"
    assert table["step_error_db"]["post-layout"] == "not run"


def _prepost(md: str) -> dict[tuple, dict]:
    lines = md.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("| figure | corner |"))
    head = [c.strip() for c in lines[i].strip("|").split("|")]
    out = {}
    for ln in lines[i + 2:]:
        if not ln.startswith("|"):
            break
        row = dict(zip(head, [c.strip() for c in ln.strip().strip("|").split("|")]))
        out[(row["figure"].strip("`"), row["corner"])] = row
    return out


def test_pre_post_table_per_corner_with_shift_and_limit(build, tmp_path):
    """Per corner: schematic value, extracted value, shift, and the extracted value against the limit; a
    planted extracted S12 above its limit is FAIL there, one moved but inside stays pass."""
    b = tmp_path / "build"
    shutil.copytree(build, b)
    pre = {f["name"]: f for f in json.loads((b / "results_driver.json").read_text())["figures"]}
    d = json.loads((b / "results_driver.json").read_text())
    d["view"] = "pex"
    figs = {f["name"]: f for f in d["figures"]}
    lim = S.load(SPEC).figure("driver_mu_min").limit
    mu_tt = pre["driver_mu_min"]["corners"]["tt"]["value"]
    figs["driver_mu_min"]["corners"]["tt"]["value"] = mu_tt + 0.05           # moved, still inside
    (b / "results_driver_pex.json").write_text(json.dumps(d))
    md = datasheet.generate(SPEC, b, tmp_path / "out", build_layout=False)["md"].read_text()
    t = _prepost(md)
    tt = t[("driver_mu_min", "tt")]
    assert _num(tt["pre-layout"]) == pytest.approx(mu_tt, rel=1e-3)
    assert _num(tt["post-layout"]) == pytest.approx(mu_tt + 0.05, rel=1e-3)
    assert float(tt["shift"]) == pytest.approx(0.05, rel=1e-2)
    assert tt["post-layout result"] == "pass"
    counts = re.search(r"Post-layout \(extracted views\): (\d+) of (\d+) figures pass, (\d+) fail", md)
    n_fail = int(counts.group(3))
    figs["driver_mu_min"]["corners"]["tt"]["value"] = lim.min - 0.01         # planted: beyond the limit
    (b / "results_driver_pex.json").write_text(json.dumps(d))
    md = datasheet.generate(SPEC, b, tmp_path / "out2", build_layout=False)["md"].read_text()
    assert _prepost(md)[("driver_mu_min", "tt")]["post-layout result"] == "**FAIL**"
    assert re.search(r"Post-layout \(extracted views\): \d+ of \d+ figures pass, (\d+) fail", md).group(1) == str(n_fail + 1)
    assert not any(k[0] == "step_error_db" for k in t)      # no extracted results: no row invented
    assert tt["RC extraction"] == "not stated"               # the planted file says nothing of its extraction
    for c in ("ss", "ff"):                                   # the fixture ran tt only: two corners planted
        figs["driver_mu_min"]["corners"][c] = dict(figs["driver_mu_min"]["corners"]["tt"])
    d["rc_extraction"] = {"tt": "ngspice()", "ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)"}
    (b / "results_driver_pex.json").write_text(json.dumps(d))
    t = _prepost(datasheet.generate(SPEC, b, tmp_path / "out3", build_layout=False)["md"].read_text())
    assert [t[("driver_mu_min", c)]["RC extraction"] for c in ("tt", "ss", "ff")] == \
        ["ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"]


def test_pinout_plots_html_and_text_copy(sheet):
    w, md = sheet
    assert "| INP | in |" in md and "| RFOUT | inout |" in md
    pngs = list((w["md"].parent / "plots").glob("*.png"))
    names = {p.name for p in pngs}
    assert "attenuator_ac_transfer_states.png" in names
    assert "driver_s12_db_corners.png" in names
    for p in pngs:
        assert f"(plots/{p.name})" in md
    html = w["html"].read_text()
    assert "<table>" in html and "<strong>FAIL</strong>" in html and "<img src=\"plots/" in html
    copy = w["copy"].read_text()
    assert ".png" not in copy and "**FAIL**" in copy


def test_real_spec_renders_without_results(tmp_path):
    """The project's own table with an empty build folder: every figure 'not run', nothing blank."""
    w = datasheet.generate(S.SPEC, tmp_path / "empty", tmp_path / "out", build_layout=False)
    md = w["md"].read_text()
    table = _table(md, "row")
    assert len(table) == len(S.load().figures)
    assert all(r["result"] == "not run" for r in table.values())
    assert "No results file was found" in md


def test_md_to_html_escapes_and_builds_tables():
    h = datasheet.md_to_html("# T\n\n| a | b |\n|---|---|\n| <x> | `y` |\n\n- **z**\n")
    assert "<h1>T</h1>" in h and "<td>&lt;x&gt;</td>" in h and "<code>y</code>" in h and "<li><strong>z</strong></li>" in h


# ---------------------------------------------------------------- the chain's curves (kerf.curves)
# From tests/cases/chain_curves/results_chain.json: a subset of a full chain check with the per-point
# detail kerf.results stores, and the Touchstone files its S-parameter runs left (no simulation here).

CURVES = CASES / "chain_curves" / "results_chain.json"


@pytest.fixture(scope="module")
def chain_sheet(tmp_path_factory):
    b = tmp_path_factory.mktemp("chain_build")
    shutil.copyfile(CURVES, b / "results_chain.json")
    out = tmp_path_factory.mktemp("chain_sheet")
    w = datasheet.generate(S.SPEC, b, out, copy=out / "copy" / "datasheet.md", build_layout=False)
    curves = {Path(c["file"]).name: c for c in w["ctx"]["curves"] if c["file"]}
    return w, curves, _load(b, "results_chain.json")


def test_curves_all_drawn_small_and_in_the_datasheet(chain_sheet):
    w, curves, _ = chain_sheet
    assert set(curves) == {"chain_pout_vs_pin.png", "chain_two_tone_im3.png", "chain_lo_leak_mc_hist.png",
                           "chain_supply_sweep.png", "chain_sparams.png"}
    md, html = w["md"].read_text(), w["html"].read_text()
    copy = w["copy"].read_text()
    for name in curves:
        png = w["md"].parent / "plots" / name
        assert png.is_file() and png.stat().st_size < 100_000, name
        assert f"(plots/{name})" in md and f'<img src="plots/{name}"' in html
        assert f"`build/datasheet/plots/{name}`" in copy and f"](plots/{name})" not in copy


def test_compression_point_marked_is_the_op1db_value(chain_sheet):
    _, curves, figs = chain_sheet
    f = figs["op1db_dbm"]
    marks = curves["chain_pout_vs_pin.png"]["data"]["marks"]
    assert set(marks) == set(f["corners"])             # tt, ss, ff and the supply sweep
    for c, v in f["corners"].items():
        assert marks[c]["op1db_dbm"] == pytest.approx(v["value"], abs=1e-9), c
    tt = f["detail"]["corners"]["tt"]
    assert curves["chain_pout_vs_pin.png"]["data"]["n_points"] == len(tt["p_if_dbm"]) == len(f["sweep"]["p_if_dbm"])
    # the linear line starts from the gain at the lowest input
    assert marks["tt"]["gain0_db"] == pytest.approx(tt["rf_dbm"][0] - tt["p_if_dbm"][0])
    assert f"{marks['tt']['op1db_dbm']:.4g} dBm out" in curves["chain_pout_vs_pin.png"]["caption"]


def test_oip3_marked_is_the_oip3_value(chain_sheet):
    _, curves, figs = chain_sheet
    f = figs["oip3_dbm"]
    marks = curves["chain_two_tone_im3.png"]["data"]["marks"]
    for c, v in f["corners"].items():
        assert marks[c]["oip3_dbm"] == pytest.approx(v["value"], abs=1e-9), c
        # the extrapolated lines (slope 1 and 3 through the lowest input) meet at (IIP3, OIP3)
        m = marks[c]
        assert m["fund0_dbm"] + (m["iip3_dbm"] - m["pin0_dbm"]) == pytest.approx(m["oip3_dbm"])
        assert m["im30_dbm"] + 3 * (m["iip3_dbm"] - m["pin0_dbm"]) == pytest.approx(m["oip3_dbm"])


def test_lo_leak_histogram_counts_every_seed_and_marks_the_p95(chain_sheet):
    _, curves, figs = chain_sheet
    mc = figs["lo_leak_dbc"]["mc"]
    h = curves["chain_lo_leak_mc_hist.png"]["data"]
    assert sum(h["counts"]) == len(mc["seeds"]) == mc["runs"] == 40
    assert h["n_seeds"] == 40 and h["n_failed"] == 0
    assert mc["stat_name"] == "p95" and h["p95"] == pytest.approx(mc["stat"], abs=1e-12)
    assert h["edges"][0] == pytest.approx(min(mc["values"])) and h["edges"][-1] == pytest.approx(max(mc["values"]))
    assert h["limit"]["max"] == figs["lo_leak_dbc"]["limit"]["max"]


def test_histogram_leaves_failed_seeds_out():
    from kerf import curves as CV

    e = {"name": "x", "limit": {"max": 0}, "mc": {"seeds": [1, 2, 3, 4], "values": [-3.0, None, -1.0, -2.0]}}
    h = CV.mc_histogram(e, bins=3)
    assert sum(h["counts"]) == 3 and h["n_failed"] == 1 and h["n_seeds"] == 4


def test_supply_sweep_is_the_supply_corners(chain_sheet):
    _, curves, figs = chain_sheet
    s = curves["chain_supply_sweep.png"]["data"]
    assert s["vdd_v"] == [1.00, 1.08, 1.20, 1.32]
    for name in ("conv_gain_db", "op1db_dbm", "idd_total_ma"):
        assert s[name] == [figs[name]["corners"][f"vdd{v:.2f}"]["value"] for v in s["vdd_v"]], name
    assert s["conv_gain_db"][2] == figs["conv_gain_db"]["corners"]["tt"]["value"]


def test_sparams_curves_are_the_s22_and_s11_values(chain_sheet):
    _, curves, figs = chain_sheet
    d = curves["chain_sparams.png"]["data"]
    for c, v in figs["s22_db"]["corners"].items():
        assert d["s22_worst"][c] == pytest.approx(v["value"], abs=1e-6), c
    assert d["s11_states"] == list(range(8))
    assert max(d["s11_at"].values()) == pytest.approx(figs["s11_if_db"]["corners"]["tt"]["value"], abs=1e-6)


def test_touchstone_files_ship_with_the_datasheet(chain_sheet):
    w, _, figs = chain_sheet
    out = w["md"].parent
    md = w["md"].read_text()
    src = {"chain_sp_rf_tt.s2p": figs["s22_db"]["detail"]["corners"]["tt"][0]["file"],
           "chain_sp_if_tt_state0.s2p": next(i["file"] for i in figs["s11_if_db"]["detail"]["corners"]["tt"]
                                             if i["params"]["atten_state"] == 0)}
    for name, s in src.items():
        assert (out / name).read_bytes() == (datasheet.env.REPO / s).read_bytes()
        assert f"| `{name}` |" in md and f"`{s}`" in md
    import skrf

    assert skrf.Network(str(out / "chain_sp_rf_tt.s2p")).f[0] == pytest.approx(23.5e9)


def test_no_curves_without_detail(tmp_path):
    d = json.loads(CURVES.read_text())
    for f in d["figures"]:
        f.pop("detail", None)
        f["mc"] = None
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "results_chain.json").write_text(json.dumps(d))
    w = datasheet.generate(S.SPEC, tmp_path / "b", tmp_path / "out", build_layout=False)
    assert [Path(c["file"]).name for c in w["ctx"]["curves"]] == ["chain_supply_sweep.png"]
    assert w["ctx"]["touchstone"] == []
    assert "No S-parameter run of the chain" in w["md"].read_text()


def test_a_partial_newer_run_does_not_replace_the_whole_table(build, tmp_path):
    """A later `kerf check --figure F --corners tt` (a debugging run) writes a results file too; the
    datasheet keeps the run of the whole table. The same file marked as a whole-table run does win."""
    b = tmp_path / "build"
    shutil.copytree(build, b)
    d = json.loads((b / "results_driver.json").read_text())
    whole = next(f for f in d["figures"] if f["name"] == "driver_mu_min")["worst"]
    part = json.loads(json.dumps(d))
    part["selection"] = {"figure": "driver_mu_min", "corners": ["tt"], "mc": "none"}
    part["figures"] = [f for f in part["figures"] if f["name"] == "driver_mu_min"]
    part["figures"][0]["corners"] = {"tt": {"value": 7.777, "reason": ""}}
    (b / "results_chain.json").write_text(json.dumps(part))        # newer than results_driver.json
    md = datasheet.generate(SPEC, b, tmp_path / "o1", build_layout=False)["md"].read_text()
    assert _num(_table(md, "row")["driver_mu_min"]["pre-layout"]) == pytest.approx(whole, rel=1e-3)
    part["selection"] = {"figure": None, "corners": None, "mc": "all"}
    (b / "results_chain.json").write_text(json.dumps(part))
    md = datasheet.generate(SPEC, b, tmp_path / "o2", build_layout=False)["md"].read_text()
    assert _table(md, "row")["driver_mu_min"]["pre-layout"] == "7.777"


def test_results_are_judged_against_todays_limit(build, tmp_path):
    """A results file written before a limit changed keeps its values, never its verdict: an entry marked
    pass against an old, looser limit is FAIL in the datasheet when its value is past today's limit, and
    one marked FAIL against an old, tighter limit passes when inside today's."""
    b = tmp_path / "build"
    shutil.copytree(build, b)
    p = b / "results_driver.json"
    d = json.loads(p.read_text())
    lim = S.load(SPEC).figure("driver_mu_min").limit
    mu = next(f for f in d["figures"] if f["name"] == "driver_mu_min")
    mu["corners"]["tt"]["value"] = lim.min - 1e-3
    mu.update(status="pass", passed=True, reasons=[], limit={"min": 0.9, "max": None, "text": ">= 0.9 1"})
    p.write_text(json.dumps(d))
    table = _table(datasheet.generate(SPEC, b, tmp_path / "out", build_layout=False)["md"].read_text(), "row")
    assert table["driver_mu_min"]["result"] == "**FAIL**"
    for c in mu["corners"].values():
        c["value"] = lim.min + 1e-3
    mu.update(status="FAIL", passed=False, reasons=["old"], limit={"min": 1.1, "max": None, "text": ">= 1.1 1"})
    p.write_text(json.dumps(d))
    table = _table(datasheet.generate(SPEC, b, tmp_path / "out2", build_layout=False)["md"].read_text(), "row")
    assert table["driver_mu_min"]["result"] == "pass"
