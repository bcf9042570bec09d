"""The 24 GHz chain pre-layout through the engine, in its CI short form (design/chain/spec.yaml `short:`):
every chain bench at tt, ss and ff, the fixed-seed LO-leakage Monte Carlo with its yield report, and the
planted fault of issue 4 (output mirror width halved) built from the real block.

What the chain does not meet yet (OP1dB, OIP3, the dynamic range) is reported by `make main` as FAIL rows; no
test here claims those rows pass, and none pretends they fail. The LO leakage meets its 95th percentile over 40
seeds since session 10 (make main); CI runs its short form (4 seeds).
"""

from __future__ import annotations

import math
from dataclasses import replace

import pytest

from kerf import spec
from kerf.engine import Engine
from kerf.montecarlo import yield_of, yield_report_md
from kerf.plant import copy_design, set_attr

SPEC = spec.load()
CHAIN = [f for f in SPEC.figures if f.block == "chain" and f.bench != "layout"]
MEETS = ("idd_total_ma", "conv_gain_db", "s11_if_db", "s22_db", "lo_leak_dbc")  # rows the design meets (short form: LO leakage p95 of 4 seeds)


@pytest.fixture(scope="module")
def short():
    return {r.figure.name: r for r in Engine(progress=False, short=True).evaluate(CHAIN)}


def test_every_chain_bench_runs_at_tt_ss_ff(short):
    for name, r in short.items():
        assert not r.error, f"{name}: {r.error}"
        assert set(r.corners) == {"tt", "ss", "ff"}, name
        for c, v in r.corners.items():
            # a run that died is never a figure; a measurement may refuse (e.g. IM3 slopes) with its reason
            assert v.ok or not v.reason.startswith("run "), f"{name} at {c}: {v.reason}"
            assert v.ok or v.reason, f"{name} at {c}: failed without a reason"


def test_rows_the_design_meets(short):
    for name in MEETS:
        r = short[name]
        assert r.passed, f"{name}: worst {r.worst} against {r.figure.limit}: {r.reason}"


def test_chain_physics(short):
    g = {c: v.value for c, v in short["conv_gain_db"].corners.items()}
    i = {c: v.value for c, v in short["idd_total_ma"].corners.items()}
    # slow/hot/low supply is the low-gain, low-current corner; fast/cold/high supply the opposite
    assert g["ss"] < g["tt"] < g["ff"]
    assert i["ss"] < i["tt"] < i["ff"]
    # the two paths sum so that the LO fundamental cancels: nominally far below the wanted tone
    for c, v in short["lo_leak_dbc"].corners.items():
        assert v.value < -30, (c, v.value)
    # compression: the output 1 dB point lies above the output at the lowest short-sweep input (-30 dBm)
    for c in ("tt", "ss", "ff"):
        op = short["op1db_dbm"].corners[c]
        if op.ok:
            assert op.value > -30 + g[c] - 1


def test_lo_leakage_monte_carlo_and_yield(short):
    r = short["lo_leak_dbc"]
    assert r.mc_seeds == list(range(1, r.figure.mc_runs + 1))
    vals = [v.value for v in r.mc]
    assert all(v is not None and math.isfinite(v) for v in vals)
    assert len(set(vals)) == len(vals)          # mismatch really moves the leakage seed to seed
    st = r.mc_stat
    assert st.ok and st.value >= sorted(vals)[len(vals) // 2]   # p95 is at least the median
    y = yield_of(r)
    assert y.n == len(vals) and 0 <= y.lo <= y.fraction <= y.hi <= 1
    text = yield_report_md(r)
    assert "lo_leak_dbc" in text and "Clopper" in text


def test_planted_fault_output_mirror_halved(tmp_path, short):
    """The driver's output device M4 at half width: OP1dB must fall well below the real chain's."""
    root = copy_design(tmp_path)
    sch = root / "driver" / "driver.sch"
    assert set_attr(sch, "M4", "w", "125u") == "250u"
    set_attr(sch, "M4", "ng", "50")
    fig = replace(SPEC.figure("op1db_dbm"), corners=("tt",))
    [bad] = Engine(design_root=root, progress=False, short=True, netlist_dir=tmp_path / "nl").evaluate([fig])
    good = short["op1db_dbm"].corners["tt"]
    assert good.ok and bad.corners["tt"].ok, bad.reason
    assert bad.corners["tt"].value < good.value - 2, (bad.corners["tt"].value, good.value)
    assert not bad.passed
