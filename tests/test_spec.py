"""The specification table: the freeze (limits, units, conditions, sweeps, corners, Monte Carlo runs and
statistic), and one-line errors for a malformed table."""

import copy
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kerf import spec
from kerf.errors import KerfError

HERE = Path(__file__).parent
FROZEN = HERE / "cases" / "frozen_spec.yaml"
BRIEF_ROWS = ["supply", "conv_gain", "op1db", "oip3", "dynamic_range", "s11_if", "s22", "driver_s12",
              "lo_leakage", "atten_step", "area"]


def test_every_row_of_the_brief_is_kept():
    s = spec.load()
    assert [r.row for r in s.rows] == BRIEF_ROWS
    assert len(s.figures) == 15
    for f in s.figures:
        assert f.unit and f.bench and f.measure


def frozen_differences(s: spec.Spec) -> list[str]:
    """Every field of every figure that differs from the freeze (empty: the table is as frozen)."""
    frozen = yaml.safe_load(FROZEN.read_text())["figures"]
    now = {f.name: f.frozen() for f in s.figures}
    out = [f"{n}: {'added' if n not in frozen else 'removed'}" for n in set(now) ^ set(frozen)]
    for n in set(now) & set(frozen):
        out += [f"{n}.{k}: {frozen[n].get(k)!r} -> {now[n].get(k)!r}"
                for k in sorted(set(now[n]) | set(frozen[n])) if now[n].get(k) != frozen[n].get(k)]
    return sorted(out)


def test_table_is_frozen():
    """Milestone 1 froze the table: a limit, unit, bench, condition, sweep, corner list or Monte Carlo
    setting that moves, appears or disappears fails here."""
    assert frozen_differences(spec.load()) == []


def _write(tmp_path, mutate):
    doc = yaml.safe_load(spec.SPEC.read_text())
    mutate(doc)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(doc))
    return p


def _fig(doc, name):
    return next(f for r in doc["rows"] for f in r["figures"] if f["name"] == name)


# each edit of the table the freeze must catch, and the field it names
FREEZE_EDITS = [
    ("limit eased by 1e-3", lambda d: _fig(d, "conv_gain_db").update(min=11.999, brief={"min": 11.999}), "conv_gain_db.min"),
    ("max limit eased by 1e-3", lambda d: _fig(d, "lo_leak_dbc").update(max=-24.999, brief={"max": -24.999}), "lo_leak_dbc.max"),
    ("limit tightened", lambda d: _fig(d, "s22_db").update(max=-10.5, brief={"max": -10.5}), "s22_db.max"),
    ("unit", lambda d: _fig(d, "op1db_dbm").update(unit="dBW"), "op1db_dbm.unit"),
    ("bench", lambda d: _fig(d, "s12_db").update(bench="sp_driver"), "s12_db.bench"),
    ("measure", lambda d: _fig(d, "s22_db").update(measure="s12_db_max_band"), "s22_db.measure"),
    ("condition value", lambda d: _fig(d, "lo_leak_dbc")["conditions"].update(p_if_dbm=-30), "lo_leak_dbc.conditions"),
    ("condition dropped", lambda d: _fig(d, "step_error_db")["conditions"].pop("step_db"), "step_error_db.conditions"),
    ("sweep point dropped", lambda d: _fig(d, "op1db_dbm")["sweep"]["p_if_dbm"].pop(), "op1db_dbm.sweep"),
    ("corner dropped", lambda d: _fig(d, "conv_gain_db").update(corners=["tt", "ff", "supply"]), "conv_gain_db.corners"),
    ("supply sweep dropped", lambda d: _fig(d, "idd_total_ma").update(corners=["tt", "ss", "ff"]), "idd_total_ma.corners"),
    ("Monte Carlo runs", lambda d: _fig(d, "lo_leak_dbc")["mc"].update(runs=10), "lo_leak_dbc.mc_runs"),
    ("Monte Carlo statistic", lambda d: _fig(d, "step_error_db")["mc"].update(stat="p95"), "step_error_db.mc_stat"),
    ("Monte Carlo dropped", lambda d: _fig(d, "atten_s11_db").pop("mc"), "atten_s11_db.mc_runs"),
    ("figure dropped", lambda d: d["rows"][4]["figures"].pop(1), "atten_nf_db: removed"),
]


@pytest.mark.parametrize("what, mutate, field", FREEZE_EDITS, ids=[e[0] for e in FREEZE_EDITS])
def test_freeze_catches_each_kind_of_change(tmp_path, what, mutate, field):
    diffs = frozen_differences(spec.load(_write(tmp_path, mutate)))
    assert any(d.startswith(field) for d in diffs), diffs


def test_freeze_ignores_what_it_does_not_cover(tmp_path):
    """A note or a short form is not part of the freeze: the same table with them changed is still as frozen."""
    def edit(d):
        _fig(d, "lo_leak_dbc")["note"] = "changed"
        _fig(d, "lo_leak_dbc")["short"] = {"mc": {"runs": 3, "stat": "p95"}}
    assert frozen_differences(spec.load(_write(tmp_path, edit))) == []


def test_revised_limits_carry_reason_and_brief():
    for f in spec.load().figures:
        if f.revised:
            assert len(f.reason) > 40, f.name


@pytest.mark.parametrize("mutate, field", [
    (lambda d: d["rows"][1]["figures"][0].pop("unit"), "conv_gain_db.unit"),
    (lambda d: d["rows"][1]["figures"][0].pop("min"), "conv_gain_db.min/max"),
    (lambda d: d["rows"][1]["figures"][0].pop("bench"), "conv_gain_db.bench"),
    (lambda d: d["rows"][1]["figures"][0].pop("brief"), "conv_gain_db.brief"),
    (lambda d: d["rows"][1]["figures"][0].update(min="twelve"), "conv_gain_db.min"),
    (lambda d: d["rows"][1]["figures"][0].update(min=11), "conv_gain_db.reason"),
    (lambda d: d["rows"][1]["figures"][0].update(corners=["tt", "sf_hot"]), "conv_gain_db.corners"),
    (lambda d: d["rows"][1].pop("figures"), "row conv_gain.figures"),
    (lambda d: d["rows"][1]["figures"][0].update(mc={"runs": "many"}), "conv_gain_db.mc"),
    (lambda d: d["rows"][1]["figures"][0].update(mc={"runs": 0, "stat": "worst"}), "conv_gain_db.mc.runs"),
    (lambda d: d["corners"]["ss"].pop("rc_extraction"), "corners.ss.rc_extraction"),
    (lambda d: d["corners"]["ff"].update(temp_c="cold"), "corners.ff.temp_c"),
    (lambda d: d["corners"]["supply"].update(vdd_v=[1.0, "high"]), "corners.supply.vdd_v"),
    (lambda d: d["corners"].update(sf={**d["corners"]["tt"]}), "corners.sf"),
    (lambda d: d["corners"]["tt"].update(rc="ngspice()"), "corners.tt"),
    (lambda d: d.update(corners=["tt"]), "corners"),
])
def test_malformed_spec_names_file_and_field(tmp_path, mutate, field):
    p = _write(tmp_path, mutate)
    with pytest.raises(KerfError) as e:
        spec.load(p)
    msg = str(e.value)
    assert str(p) in msg and field in msg and "\n" not in msg


# the Monte Carlo statistic must fit the side of the limit: p95 under a max, p5 over a min, worst either
@pytest.mark.parametrize("name, stat, ok", [
    ("lo_leak_dbc", "p95", True), ("lo_leak_dbc", "worst", True), ("lo_leak_dbc", "p5", False),
    ("lo_leak_dbc", "mean", False),
    ("conv_gain_db", "p5", True), ("conv_gain_db", "worst", True), ("conv_gain_db", "p95", False),
    ("conv_gain_db", "mean", False),
])
def test_loader_refuses_a_statistic_that_does_not_fit_the_limit(tmp_path, name, stat, ok):
    p = _write(tmp_path, lambda d: _fig(d, name).update(mc={"runs": 8, "stat": stat}))
    if ok:
        assert spec.load(p).figure(name).mc_stat == stat
    else:
        with pytest.raises(KerfError, match=rf"{name}\.mc\.stat: '{stat}' does not judge a limit"):
            spec.load(p)


def test_loader_refuses_a_short_form_statistic_that_does_not_fit(tmp_path):
    p = _write(tmp_path, lambda d: _fig(d, "lo_leak_dbc").update(short={"mc": {"runs": 4, "stat": "p5"}}))
    with pytest.raises(KerfError, match=r"lo_leak_dbc\.short\.mc\.stat"):
        spec.load(p)


def test_bad_yaml_and_missing_file(tmp_path):
    p = tmp_path / "s.yaml"
    p.write_text("rows: [\n  - row: x\n   bad")
    with pytest.raises(KerfError, match=r"s.yaml line \d+: not valid YAML"):
        spec.load(p)
    with pytest.raises(KerfError, match="not found"):
        spec.load(tmp_path / "none.yaml")


def test_cli_error_is_one_line_and_nonzero(tmp_path):
    p = _write(tmp_path, lambda d: d["rows"][0]["figures"][0].pop("unit"))
    r = subprocess.run([sys.executable, "-m", "kerf", "--spec", str(p), "spec"], capture_output=True, text=True)
    assert r.returncode == 2
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "idd_total_ma.unit" in lines[0] and str(p) in lines[0]
