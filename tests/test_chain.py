"""The 24 GHz chain pre-layout through the engine, in its CI short form (design/chain/spec.yaml `short:`):
every chain bench at tt, ss and ff with a measured value at every corner, the fixed-seed LO-leakage Monte
Carlo with its yield report, and the planted fault of issue 4 (output mirror width halved) built from the
real block.

No test here judges a row against its limit: the short form's results go to build/results_chain_short.json,
and whether each row is met is the list of what is not met (`make unmet`, printed at the end of CI).
"""

from __future__ import annotations

import math
from dataclasses import replace

import pytest

from kerf import env, spec
from kerf.engine import Engine
from kerf.montecarlo import yield_of, yield_report_md
from kerf.plant import copy_design, set_attr
from kerf.results import load, results_name, write_results

SPEC = spec.load()
CHAIN = [f for f in SPEC.figures if f.block == "chain" and f.bench != "layout"]


@pytest.fixture(scope="module")
def short():
    eng = Engine(progress=False, short=True)
    res = eng.evaluate(CHAIN)
    # the CI short form just run, for the list of what is not met
    write_results(res, env.REPO / "build" / results_name("chain", short=True), spec=SPEC, block="chain", short=True,
                  engine=eng, selection={"figure": None, "corners": None, "mc": "all", "by": "tests/test_chain.py"})
    return {r.figure.name: r for r in res}


def test_every_chain_bench_gives_a_value_at_tt_ss_ff(short):
    assert set(short) == {f.name for f in CHAIN}
    for name, r in short.items():
        assert not r.error, f"{name}: {r.error}"
        assert set(r.corners) == {"tt", "ss", "ff"}, name
        for c, v in r.corners.items():
            assert v.ok, f"{name} at {c}: no value: {v.reason}"


def test_short_form_results_are_written_for_the_list(short):
    d = load(env.REPO / "build" / results_name("chain", short=True))
    assert d["short"] and {f["name"] for f in d["figures"]} == set(short)
    for f in d["figures"]:
        r = short[f["name"]]
        assert f["passed"] == r.passed
        for c, v in r.corners.items():
            assert f["corners"][c]["value"] == pytest.approx(v.value)


def test_chain_physics(short):
    g = {c: v.value for c, v in short["conv_gain_db"].corners.items()}
    i = {c: v.value for c, v in short["idd_total_ma"].corners.items()}
    # slow/hot/low supply is the low-gain, low-current corner; fast/cold/high supply the opposite
    assert g["ss"] < g["tt"] < g["ff"]
    assert i["ss"] < i["tt"] < i["ff"]
    # the two paths sum so that the LO fundamental cancels: nominally far below the wanted tone
    for c, v in short["lo_leak_dbc"].corners.items():
        assert v.value < -30, (c, v.value)
    for c in ("tt", "ss", "ff"):
        op, oip3 = short["op1db_dbm"].corners[c].value, short["oip3_dbm"].corners[c].value
        # compression: the output 1 dB point lies above the output at the lowest short-sweep input (-30 dBm)
        assert op > -30 + g[c] - 1, (c, op)
        # a weakly nonlinear stage intercepts 5-15 dB above its 1 dB point (9.6 dB for a pure cubic)
        assert 3 < oip3 - op < 18, (c, oip3, op)
        # the dynamic range is the OP1dB over a noise floor far below it, never above the OP1dB + 174 dBm/Hz
        dr = short["dr_20mhz_db"].corners[c].value
        assert 30 < dr < op + 174 - 73, (c, dr)


def test_lo_leakage_monte_carlo_and_yield(short):
    r = short["lo_leak_dbc"]
    assert r.mc_seeds == list(range(1, r.figure.mc_runs + 1))
    vals = [v.value for v in r.mc]
    assert all(v is not None and math.isfinite(v) for v in vals)
    assert len(set(vals)) == len(vals)          # mismatch really moves the leakage seed to seed
    st = r.mc_stat
    assert st.ok and st.value >= sorted(vals)[len(vals) // 2]   # p95 is at least the median
    y = yield_of(r)
    assert y.n == len(vals) and y.passed == sum(v <= r.figure.limit.max for v in vals)
    assert 0 <= y.lo <= y.fraction <= y.hi <= 1
    text = yield_report_md(r)
    assert "lo_leak_dbc" in text and "Clopper" in text


def test_planted_fault_output_mirror_halved(tmp_path, short):
    """The driver's output device M4 at half width: OP1dB must fall well below the real chain's."""
    root = copy_design(tmp_path)
    sch = root / "driver" / "driver.sch"
    # deliberate test bug, in the copy only: the output mirror device M4 at half its width
    assert set_attr(sch, "M4", "w", "125u") == "250u"
    set_attr(sch, "M4", "ng", "50")
    op = SPEC.figure("op1db_dbm")
    # tt only: the short form's own corners would run the faulty chain at ss and ff too
    fig = replace(op, corners=("tt",), short={k: v for k, v in op.short.items() if k != "corners"})
    [bad] = Engine(design_root=root, progress=False, short=True, netlist_dir=tmp_path / "nl").evaluate([fig])
    good = short["op1db_dbm"].corners["tt"]
    assert set(bad.corners) == {"tt"}
    assert good.ok and bad.corners["tt"].ok, bad.reason
    assert bad.corners["tt"].value < good.value - 2, (bad.corners["tt"].value, good.value)
    # the fault's verdict is the unchanged chain's made worse: its margin falls by the same 2 dB
    assert bad.margin < short["op1db_dbm"].figure.limit.margin(good.value) - 2
