"""The 3-bit IF attenuator pre-layout through the engine, and its planted fault.

Every row is run at every corner and must give a value; whether it meets its limit is the list of what is
not met (`make unmet`): the values go to build/results_attenuator.json for it."""

from dataclasses import replace

import pytest

from kerf import corners, env, spec
from kerf.engine import Engine
from kerf.plant import copy_design, set_attr
from kerf.results import results_name, write_results

SPEC = spec.load()
ATT = [f for f in SPEC.figures if f.block == "attenuator"]


@pytest.fixture(scope="module")
def corners_result():
    eng = Engine(progress=False)
    res = eng.evaluate([replace(f, mc_runs=0) for f in ATT])
    write_results(res, env.REPO / "build" / results_name("attenuator"), spec=SPEC, block="attenuator", engine=eng,
                  selection={"figure": None, "corners": None, "mc": "none", "by": "tests/test_attenuator.py"})
    return res


def test_every_attenuator_row_gives_a_value_at_every_corner(corners_result):
    for r in corners_result:
        assert not r.error, f"{r.figure.name}: {r.error}"
        assert set(r.corners) == {c.name for c in corners.expand(list(r.figure.corners))}
        for c, v in r.corners.items():
            assert v.ok, f"{r.figure.name} at {c}: {v.reason}"


def test_attenuator_physics(corners_result):
    by = {r.figure.name: r for r in corners_result}
    # a matched, nearly lossless attenuator terminated in 50 ohm/side at the mixer's gates: the termination
    # alone makes 3 dB, the switches' loss adds a little
    for c, v in by["atten_nf_db"].corners.items():
        assert 3.0 < v.value < 4.5, (c, v.value)
    # the hot, slow corner (high rppd, high Ron) is the worst match
    s11 = by["atten_s11_db"].corners
    assert s11["ss"].value == max(v.value for v in s11.values())
    # sanity, not the limits (those are the list's): the steps are 2 dB to well under 1 dB, the phase moves
    # by degrees, not tens of degrees, and the supply hardly moves a resistive attenuator
    assert all(0 <= v.value < 1.0 for v in by["step_error_db"].corners.values())
    assert all(0 <= v.value < 20 for v in by["phase_change_deg"].corners.values())
    st = by["step_error_db"].corners
    assert abs(st["vdd1.00"].value - st["vdd1.32"].value) < 0.3


def test_short_monte_carlo_gives_every_seed():
    figs = [f for f in ATT if f.mc_runs]
    res = Engine(progress=False, short=True).evaluate([replace(f, corners=()) for f in figs])
    for r in res:
        assert len(r.mc) == r.figure.mc_runs >= 6
        assert all(v.ok for v in r.mc), f"{r.figure.name}: {r.reason}"
        assert r.mc_stat.ok
        assert len({v.value for v in r.mc}) == len(r.mc)  # the seeds really differ


def test_planted_fault_8db_shunt_resistor_fails_step_error(tmp_path):
    """RA2P/RA2N (the 8 dB section's input shunt arms) 1.6x too long: the step-error row must fail, far
    beyond the unchanged attenuator's value."""
    root = copy_design(tmp_path, ["attenuator"])
    sch = root / "attenuator" / "attenuator.sch"
    # deliberate test bug, in the copy only: the 8 dB section's shunt arms RA2P/RA2N 1.6x too long
    for inst in ("RA2P", "RA2N"):
        old = set_attr(sch, inst, "l", "1.632u")
        assert old == "1.02u"
    fig = replace(SPEC.figure("step_error_db"), corners=("tt",), mc_runs=0)
    [bad] = Engine(design_root=root, progress=False, netlist_dir=tmp_path / "nl").evaluate([fig])
    [good] = Engine(progress=False).evaluate([fig])
    assert good.corners["tt"].ok and bad.corners["tt"].ok, bad.reason
    assert bad.worst > good.worst + 0.3, (bad.worst, good.worst)
    assert not bad.passed and bad.worst > fig.limit.max, bad.worst
