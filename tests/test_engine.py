"""The bench engine on the probe block (tests/cases/design/probe): corners, Monte Carlo, caching, failures."""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from kerf import corners, env, spec
from kerf.deck import build_deck
from kerf.engine import Engine
from kerf.errors import KerfError
from kerf.netlist import netlist_sch

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "design"
PROBE = spec.load(CASES / "spec_probe.yaml")


@pytest.fixture(scope="module")
def engine(tmp_path_factory):
    return Engine(design_root=DESIGN, progress=False, netlist_dir=tmp_path_factory.mktemp("nl"))


def test_corners_and_supply_sweep(engine):
    [r] = engine.evaluate([PROBE.figure("probe_id_ma")])
    c = r.corners
    assert set(c) == {"tt", "ss", "ff", "vdd1.00", "vdd1.08", "vdd1.20", "vdd1.32"}
    assert all(v.ok for v in c.values())
    # physics of the corners: the slow corner carries less current than typical, the fast one more
    assert c["ss"].value < c["tt"].value < c["ff"].value
    # and the supply sweep raises the drain current through channel-length modulation
    sup = [c[f"vdd{v:.2f}"].value for v in corners.SUPPLY_SWEEP_V]
    assert sup == sorted(sup)
    assert c["vdd1.20"].value == c["tt"].value  # same deck, same number
    assert r.passed and r.margin > 0


def test_monte_carlo_repeats_bit_for_bit_and_seeds_differ(engine, tmp_path):
    fig = replace(PROBE.figure("probe_id_ma"), corners=(), mc_runs=4)
    [a] = engine.evaluate([fig])
    vals_a = [v.value for v in a.mc]
    assert len(set(vals_a)) == 4  # every seed draws a different sample
    # a fresh run folder (no cache) gives the same numbers, bit for bit
    os.environ["KERF_RUNS"] = str(tmp_path)
    try:
        import importlib
        import kerf.env
        importlib.reload(kerf.env)
        import kerf.run
        fresh = [kerf.run.run_deck(build_deck(engine.netlist("probe", "op_id"), corners.mismatch(s),
                                              {"vgate": 0.8}), f"mc{s}", runs_dir=tmp_path)
                 for s in (1, 2, 3, 4)]
    finally:
        del os.environ["KERF_RUNS"]
        importlib.reload(kerf.env)
    from kerf.figures import measure_fn
    from kerf.engine import Point
    vals_b = [measure_fn("supply_current_ma")([Point({}, r)], {"source": "vdd"}) for r in fresh]
    assert all(not r.cached for r in fresh)
    assert vals_a == vals_b
    # typical mismatch spread of a 2 um x 0.13 um device is a few percent, not zero and not wild
    assert 0.001 < (max(vals_a) - min(vals_a)) / vals_a[0] < 0.5


def test_nonconvergence_fails_its_figure_and_others_finish(engine):
    good, bad = engine.evaluate([PROBE.figure("probe_id_ma"), PROBE.figure("probe_id_nonconv_ma")])
    assert good.passed
    assert not bad.passed and bad.worst is None
    assert "failed" in bad.reason and ("timestep too small" in bad.reason or "solution failed" in bad.reason)


def test_killed_run_is_reported_failed(engine, tmp_path):
    """ngspice killed by a signal, deterministically: the deck's own control block sends SIGKILL to its
    ngspice (`shell kill -9 ${PPID}`; ngspice 45 expands `$PPID` itself but passes `${PPID}` to the
    shell) right after it wrote out.raw. No timing: run_deck's timeout stays a safety guard only."""
    from kerf.engine import FigureResult, Point
    from kerf.run import run_many

    netlist = engine.netlist("probe", "op_id")
    good = build_deck(netlist, corners.CORNERS["ss"], {"vgate": 0.8})
    tt = build_deck(netlist, corners.CORNERS["tt"], {"vgate": 0.8})
    assert tt.count("write out.raw\nquit\n.endc") == 1
    killed = tt.replace("write out.raw\nquit\n.endc", "write out.raw\nshell kill -9 ${PPID}\necho survived\nquit\n.endc")
    batch = [("killed", killed), ("good", good)]

    k1, g1 = run_many(batch, jobs=2, runs_dir=tmp_path)
    assert not k1.ok and not k1.cached
    assert "killed by SIGKILL" in k1.reason
    assert k1.raw.is_file()  # it had written its data: the signal alone fails it
    assert "survived" not in k1.log.read_text() + (k1.dir / "stdout.log").read_text()
    assert g1.ok and not g1.cached and g1.raw.is_file()  # the other run of the batch finished and is kept
    # the figure built on the killed run fails with the reason; the one on the good run is measured
    fig = replace(PROBE.figure("probe_id_ma"), corners=("tt",), mc_runs=0)
    v = engine._measure(fig, [Point({}, k1, corners.CORNERS["tt"])])
    fr = FigureResult(fig, corners={"tt": v})
    assert not fr.passed and fr.worst is None and "killed by SIGKILL" in fr.reason
    assert engine._measure(fig, [Point({}, g1, corners.CORNERS["ss"])]).ok

    # a second call remembers the failure (cached, still failed, same reason), not turned into a pass
    k2, g2 = run_many(batch, jobs=2, runs_dir=tmp_path)
    assert k2.cached and not k2.ok and k2.reason == k1.reason and k2.dir == k1.dir
    assert g2.cached and g2.ok and g2.dir == g1.dir
    assert sorted(p.name for p in tmp_path.iterdir() if p.is_dir()) == sorted([k1.dir.name, g1.dir.name])


def test_missing_symbol_is_named(tmp_path):
    with pytest.raises(KerfError, match=r"missing_symbol.sch: instance x1: symbol probe/nosuch.sym not found"):
        netlist_sch(DESIGN / "probe" / "benches" / "missing_symbol.sch", tmp_path, DESIGN)


def test_missing_bench_fails_the_figure_not_the_job(engine):
    fig = replace(PROBE.figure("probe_id_ma"), bench="no_such_bench", mc_runs=0)
    [r] = engine.evaluate([fig])
    assert not r.passed and "does not exist" in r.reason


def test_unknown_corner_is_an_error():
    with pytest.raises(KerfError, match="unknown corner 'sf_hot'"):
        corners.expand(["tt", "sf_hot"], "x.corners")


def test_bench_may_not_choose_models():
    with pytest.raises(KerfError, match=r"must not contain '\.lib"):
        build_deck("* x\n.lib foo.lib mos_tt\nR1 a 0 1\n.end\n", corners.CORNERS["tt"], {})


def test_deck_carries_the_corner():
    d = build_deck("R1 a sub! 1\n.op\n.end\n", corners.CORNERS["ss"], {"b0": 1.08})
    assert "cornerMOSlv.lib mos_ss" in d and "cornerRES.lib res_wcs" in d and "cornerCAP.lib cap_wcs" in d
    assert ".temp 125" in d and "vdd=1.08" in d and "b0=1.08" in d and ".global sub!\nVkerf_sub sub! 0 0" in d
    m = build_deck("R1 a 0 1\n.op\n.end\n", corners.mismatch(7), {})
    assert "mos_tt_mismatch" in m and "setseed 7\nreset\nrun" in m


def test_missing_pdk_is_one_line_error(tmp_path):
    envv = {**os.environ, "PDK_ROOT": str(tmp_path)}
    r = subprocess.run([sys.executable, "-m", "kerf", "check", "--block", "attenuator"], capture_output=True,
                       text=True, env=envv)
    assert r.returncode == 2
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT" in lines[0] and "ihp-sg13g2" in lines[0]


def test_unknown_block_is_one_line_error():
    r = subprocess.run([sys.executable, "-m", "kerf", "check", "--block", "nosuch"], capture_output=True, text=True)
    assert r.returncode == 2 and "--block nosuch" in r.stderr


def test_a_figure_that_uses_another_gets_its_value_per_corner(engine):
    from kerf.figures import measure

    @measure("test_twice_the_used")
    def _twice(points, cond):
        return 2 * cond["uses"]["probe_id_ma"]

    base = PROBE.figure("probe_id_ma")
    dep = replace(base, name="twice", measure="test_twice_the_used", uses=("probe_id_ma",), mc_runs=0,
                  corners=("tt", "ss"))
    [r] = engine.evaluate([dep], spec=PROBE)  # the used figure is evaluated though not asked for
    [b] = engine.evaluate([replace(base, mc_runs=0, corners=("tt", "ss"))])
    assert r.corners["tt"].value == pytest.approx(2 * b.corners["tt"].value)
    assert r.corners["ss"].value == pytest.approx(2 * b.corners["ss"].value)
    # and a failed dependency fails the figure that uses it, with the reason
    broken = replace(base, name="probe_id_ma", bench="op_nonconv", mc_runs=0, corners=("tt",))
    bad_spec = replace(PROBE, rows=(replace(PROBE.rows[0], figures=(broken,)),))
    [r2] = engine.evaluate([replace(dep, corners=("tt",))], spec=bad_spec)
    assert not r2.passed and "needs probe_id_ma" in r2.reason


# ---------------------------------------------------------------- one run folder, one worker (kerf.run.run_deck)

_CHILD = r"""
import json, sys
from pathlib import Path
from kerf.run import run_deck
print("ready", flush=True)
r = run_deck(Path(sys.argv[1]).read_text(), "divider", runs_dir=Path(sys.argv[2]))
print(json.dumps({"ok": r.ok, "cached": r.cached, "reason": r.reason, "dir": str(r.dir)}), flush=True)
"""


def _divider_deck(tally: Path) -> str:
    """A resistor divider at .op (no kit device): every ngspice that runs it leaves one file ran-<pid>
    in `tally` (`${PPID}` reaches the shell unexpanded by ngspice 45), so runs are counted, not timed."""
    return "\n".join(["* kerf lock test: resistor divider", "V1 a 0 1.2", "R1 a b 1k", "R2 b 0 3k", ".op",
                      ".control", "run", "write out.raw", f"shell touch {tally}/ran-${{PPID}}", "quit", ".endc",
                      ".end", ""])


def _one_complete_run(runs: Path, tally: Path, d: Path):
    from spicelib import RawRead

    assert len(list(tally.glob("ran-*"))) == 1                      # exactly one ngspice ran the deck
    assert sorted(p.name for p in runs.iterdir()) == sorted([d.name, d.name + ".lock"])
    assert (d / "done").read_text() == "ok\n\n"
    assert sorted(p.name for p in d.iterdir()) == [".spiceinit", "deck.cir", "deck.log", "done", "out.raw", "stdout.log"]
    raw = RawRead(str(d / "out.raw"), verbose=False)
    assert raw.nPoints == 1 and float(raw.get_trace("v(b)").get_wave()[0]) == pytest.approx(0.9)


def _divider_folders(tmp_path):
    """A runs folder, a tally folder (one file per real ngspice run), the divider deck and its run folder."""
    from kerf.run import deck_key

    runs, tally = tmp_path / "runs", tmp_path / "tally"
    runs.mkdir()
    tally.mkdir()
    deck = _divider_deck(tally)
    return runs, tally, deck, runs / f"divider-{deck_key(deck)}"


def test_two_processes_share_one_run_folder_safely(tmp_path):
    """Two processes ask for the same deck at once: one runs it, the other waits on the folder's lock
    and gets the cached result; the folder holds one complete run. The test holds the lock until both
    children are about to ask, so they contend for it (the outcome is the same in any interleaving)."""
    import fcntl
    import json

    runs, tally, deck, d = _divider_folders(tmp_path)
    (tmp_path / "deck.cir").write_text(deck)
    with open(runs / f"{d.name}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        procs = [subprocess.Popen([sys.executable, "-c", _CHILD, str(tmp_path / "deck.cir"), str(runs)],
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True) for _ in range(2)]
        for p in procs:
            assert p.stdout.readline().strip() == "ready"
        assert not d.exists()                                       # nobody got past the held lock
    outs = []
    for p in procs:
        out, err = p.communicate(timeout=300)
        assert p.returncode == 0, err
        outs.append(json.loads(out.strip().splitlines()[-1]))
    assert all(o["ok"] and o["reason"] == "" for o in outs), outs
    assert sorted(o["cached"] for o in outs) == [False, True]      # exactly one ran it
    assert {o["dir"] for o in outs} == {str(d)}
    _one_complete_run(runs, tally, d)


def test_two_threads_share_one_run_folder_safely(tmp_path):
    import fcntl
    import threading

    from kerf.run import run_deck

    runs, tally, deck, d = _divider_folders(tmp_path)
    results = []
    with open(runs / f"{d.name}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        threads = [threading.Thread(target=lambda: results.append(run_deck(deck, "divider", runs_dir=runs)))
                   for _ in range(2)]
        for t in threads:
            t.start()
    for t in threads:
        t.join()
    assert len(results) == 2 and all(r.ok for r in results)
    assert sorted(r.cached for r in results) == [False, True]
    _one_complete_run(runs, tally, d)


def test_a_folder_left_without_done_is_rerun_by_the_lock_holder(tmp_path):
    """A worker that died mid-run leaves a folder without `done`: the next lock holder replaces it."""
    from kerf.run import run_deck

    runs, tally, deck, d = _divider_folders(tmp_path)
    d.mkdir()
    (d / "deck.cir").write_text("* half written")
    (d / "out.raw").write_text("stale")
    r = run_deck(deck, "divider", runs_dir=runs)
    assert r.ok and not r.cached and r.dir == d
    _one_complete_run(runs, tally, d)
    again = run_deck(deck, "divider", runs_dir=runs)
    assert again.ok and again.cached and len(list(tally.glob("ran-*"))) == 1
