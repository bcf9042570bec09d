"""Every numeric gate just past its limit (must fail) and just inside (must pass), on each side:
kerf.spec.Limit, the Monte Carlo statistic and yield (kerf.engine.FigureResult, kerf.montecarlo), and a
figure's verdict over corners and Monte Carlo. Pure Python: no simulation."""

from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from kerf import spec
from kerf.engine import FigureResult, Value
from kerf.errors import KerfError
from kerf.montecarlo import clopper_pearson, yield_of
from kerf.spec import Limit

EPS = 1e-3
MIN = Limit(min=12.0)          # e.g. conversion gain >= 12 dB
MAX = Limit(max=-25.0)         # e.g. LO leakage <= -25 dBc
BOTH = Limit(min=-1.0, max=1.0)


# ---------------------------------------------------------------- Limit
@pytest.mark.parametrize("lim, value, ok", [
    (MIN, 12.0, True), (MIN, 12.0 + EPS, True), (MIN, 12.0 - EPS, False),
    (MAX, -25.0, True), (MAX, -25.0 - EPS, True), (MAX, -25.0 + EPS, False),
    (BOTH, -1.0, True), (BOTH, 1.0, True), (BOTH, -1.0 - EPS, False), (BOTH, 1.0 + EPS, False), (BOTH, 0.0, True),
    (MIN, float("nan"), False), (MAX, float("nan"), False), (MIN, None, False), (MAX, None, False),
    (MIN, float("inf"), True), (MAX, float("-inf"), True), (MIN, float("-inf"), False), (MAX, float("inf"), False),
])
def test_limit_passes_at_and_just_around_the_limit(lim, value, ok):
    assert lim.passes(value) is ok


@pytest.mark.parametrize("lim, value, margin", [
    (MIN, 12.0, 0.0), (MIN, 12.0 + EPS, EPS), (MIN, 12.0 - EPS, -EPS), (MIN, 15.0, 3.0),
    (MAX, -25.0, 0.0), (MAX, -25.0 - EPS, EPS), (MAX, -25.0 + EPS, -EPS), (MAX, -30.0, 5.0),
    (BOTH, 0.9, 0.1), (BOTH, -0.8, 0.2), (BOTH, 1.5, -0.5), (BOTH, -1.25, -0.25),
])
def test_margin_is_positive_inside_negative_outside(lim, value, margin):
    assert lim.margin(value) == pytest.approx(margin, abs=1e-12)
    assert (lim.margin(value) >= 0) == lim.passes(value)


def test_margin_of_a_missing_value_is_none():
    assert MIN.margin(None) is None and MAX.margin(float("nan")) is None


def test_worst_picks_the_lowest_for_a_min_and_the_highest_for_a_max():
    vals = [13.0, 11.5, 14.0, None, float("nan")]
    assert MIN.worst(vals) == 11.5
    assert MAX.worst([-30.0, -24.0, -27.0, None]) == -24.0
    # both sides: the value nearest to (or furthest beyond) either edge
    assert BOTH.worst([0.1, -0.95, 0.5]) == -0.95
    assert BOTH.worst([0.1, 0.97, -0.95]) == 0.97
    assert MIN.worst([]) is None and MAX.worst([None, float("nan")]) is None


def test_limit_text_names_the_side():
    assert MIN.text("dB") == ">= 12 dB" and MAX.text("dBc") == "<= -25 dBc" and BOTH.text("dB") == "-1 .. 1 dB"


# ---------------------------------------------------------------- a figure's verdict
def _fig(lim: Limit, stat: str = "worst", runs: int = 0) -> spec.Figure:
    return spec.Figure(name="g", row="r", block="b", bench="x", measure="m", unit="dB", limit=lim, brief=lim,
                       corners=("tt", "ss", "ff"), mc_runs=runs, mc_stat=stat)


def _fr(lim, corners: dict, mc: list | None = None, stat: str = "worst") -> FigureResult:
    fr = FigureResult(_fig(lim, stat, len(mc or [])))
    fr.corners = {c: Value(v, "" if v is not None else "no value") for c, v in corners.items()}
    fr.mc = [Value(v, "" if v is not None else "run failed") for v in (mc or [])]
    fr.mc_seeds = list(range(1, len(fr.mc) + 1))
    return fr


@pytest.mark.parametrize("lim, corners, ok, worst", [
    (MIN, {"tt": 13.0, "ss": 12.0, "ff": 14.0}, True, 12.0),
    (MIN, {"tt": 13.0, "ss": 12.0 - EPS, "ff": 14.0}, False, 12.0 - EPS),
    (MIN, {"tt": 13.0, "ss": 12.0 + EPS, "ff": 14.0}, True, 12.0 + EPS),
    (MAX, {"tt": -30.0, "ss": -25.0 + EPS, "ff": -28.0}, False, -25.0 + EPS),
    (MAX, {"tt": -30.0, "ss": -25.0 - EPS, "ff": -28.0}, True, -25.0 - EPS),
])
def test_figure_verdict_takes_the_worst_corner(lim, corners, ok, worst):
    fr = _fr(lim, corners)
    assert fr.passed is ok
    assert fr.worst == pytest.approx(worst)
    assert (fr.margin >= 0) is ok


def test_a_failed_corner_fails_the_figure_even_when_the_others_pass():
    fr = _fr(MIN, {"tt": 13.0, "ss": None, "ff": 14.0})
    assert not fr.passed and fr.worst is None and "ss" in fr.reason


def test_a_figure_with_no_value_or_an_error_fails():
    assert not _fr(MIN, {}).passed
    fr = _fr(MIN, {"tt": 13.0})
    fr.error = "bench missing"
    assert not fr.passed


# ---------------------------------------------------------------- Monte Carlo statistic and yield
def _seeds(n_good: int, good: float, bad: list[float]) -> list[float]:
    return [good] * n_good + bad


def test_p95_passes_while_the_worst_seed_fails():
    """38 seeds well inside a max limit, two just past it: the 95th percentile (interpolated between the
    38th and 39th of 40) is inside, the worst seed is not."""
    vals = _seeds(38, -30.0, [-25.0 + EPS, -25.0 + EPS])
    p95 = _fr(MAX, {"tt": -30.0}, vals, "p95")
    worst = _fr(MAX, {"tt": -30.0}, vals, "worst")
    assert p95.mc_stat.value == pytest.approx(np.percentile(vals, 95))
    assert p95.mc_stat.value < -25.0 and p95.passed
    assert worst.mc_stat.value == pytest.approx(-25.0 + EPS) and not worst.passed


def test_p95_fails_when_more_than_five_percent_fail():
    vals = _seeds(37, -30.0, [-25.0 + EPS] * 3)
    fr = _fr(MAX, {"tt": -30.0}, vals, "p95")
    assert fr.mc_stat.value > -25.0 and not fr.passed


def test_p95_just_inside_and_just_past():
    # all seeds equal: the p95 is that value, so the gate sits exactly at the limit
    assert _fr(MAX, {"tt": -30.0}, [-25.0 - EPS] * 40, "p95").passed
    assert not _fr(MAX, {"tt": -30.0}, [-25.0 + EPS] * 40, "p95").passed
    assert _fr(MIN, {"tt": 13.0}, [12.0 + EPS] * 40, "p5").passed
    assert not _fr(MIN, {"tt": 13.0}, [12.0 - EPS] * 40, "p5").passed


def test_p5_judges_a_min_limit_from_below():
    vals = _seeds(38, 14.0, [12.0 - EPS, 12.0 - EPS])
    assert _fr(MIN, {"tt": 14.0}, vals, "p5").passed
    assert not _fr(MIN, {"tt": 14.0}, vals, "worst").passed
    assert _fr(MIN, {"tt": 14.0}, vals, "worst").mc_stat.value == pytest.approx(12.0 - EPS)


def test_worst_seed_of_a_min_limit_is_the_lowest():
    fr = _fr(MIN, {"tt": 14.0}, [13.0, 12.5, 15.0, 12.0 + EPS], "worst")
    assert fr.mc_stat.value == pytest.approx(12.0 + EPS) and fr.passed


def test_a_failed_seed_fails_the_statistic():
    fr = _fr(MAX, {"tt": -30.0}, [-30.0] * 39 + [None], "p95")
    assert not fr.mc_stat.ok and not fr.passed and "1/40 Monte Carlo runs failed" in fr.mc_stat.reason


def test_a_passing_monte_carlo_does_not_hide_a_failing_corner():
    fr = _fr(MAX, {"tt": -30.0, "ss": -25.0 + EPS}, [-30.0] * 40, "p95")
    assert not fr.passed


def test_yield_counts_each_seed_against_the_limit():
    vals = _seeds(37, -30.0, [-25.0 + EPS, -25.0, -25.0 - EPS])  # just past fails, at and just inside pass
    y = yield_of(_fr(MAX, {"tt": -30.0}, vals, "p95"))
    assert (y.passed, y.n) == (39, 40)
    lo, hi = clopper_pearson(39, 40)
    assert (y.lo, y.hi) == (pytest.approx(lo), pytest.approx(hi))
    assert y.fraction == pytest.approx(39 / 40) and y.lo < y.fraction < y.hi < 1.0
    y = yield_of(_fr(MIN, {"tt": 14.0}, [12.0 - EPS] * 4 + [14.0] * 36, "p5"))
    assert (y.passed, y.n) == (36, 40)


def test_yield_interval_known_values():
    lo, hi = clopper_pearson(31, 40)                 # the LO leakage of session 9: 78 % (62-89 %)
    assert (round(100 * lo), round(100 * hi)) == (62, 89)
    lo, hi = clopper_pearson(40, 40)
    assert hi == 1.0 and lo == pytest.approx(0.025 ** (1 / 40), abs=1e-9)


def test_yield_of_an_incomplete_monte_carlo_is_an_error():
    with pytest.raises(KerfError, match="Monte Carlo incomplete"):
        yield_of(_fr(MAX, {"tt": -30.0}, [-30.0, None], "p95"))


def test_a_monte_carlo_that_did_not_run_fails():
    fr = FigureResult(_fig(MAX, "p95", 40))
    fr.corners = {"tt": Value(-30.0)}
    assert not fr.mc_stat.ok and "no Monte Carlo runs" in fr.mc_stat.reason
    assert not fr.passed
