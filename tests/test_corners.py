"""The decks the engine runs carry the specification's corners, supply sweep and Monte Carlo.

The decks are the ones kerf.engine.Engine.evaluate builds (Engine.decks; checked against the decks evaluate
hands to run_many), for every figure of design/chain/spec.yaml and for the probe block of tests/cases, and
read back from their text: the `.lib ... cornerMOSlv.lib X` (RES, CAP) sections, `.temp`, `.param vdd=`,
and the control block's `setseed N` / `reset`. The expected values below are the specification's (README
"Corners", design/chain/spec.yaml's `corners:`, ../shared/TOOLCHAIN.md), written out here and never read
from kerf/corners.py, so that a change there fails this test; one test compares them with the table's
`corners:`. No ngspice run: xschem netlists only. The extracted view's decks: tests/test_corners_pex.py.
"""

from __future__ import annotations

import os
import re
from pathlib import Path

import pytest
import yaml

from kerf import env, spec
from kerf.engine import Engine

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC_YAML = REPO / "design" / "chain" / "spec.yaml"
PROBE_YAML = CASES / "spec_probe.yaml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# ---------------------------------------------------------------- the specification's values
TT = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27.0, "vdd": 1.20}
SS = {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125.0, "vdd": 1.08}
FF = {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": -40.0, "vdd": 1.32}
SUPPLY = {"vdd1.00": 1.00, "vdd1.08": 1.08, "vdd1.20": 1.20, "vdd1.32": 1.32}   # at tt models and 27 C
EXPECTED = {"tt": TT, "ss": SS, "ff": FF, **{k: {**TT, "vdd": v} for k, v in SUPPLY.items()}}
MC = {"mos": "mos_tt_mismatch", "res": "res_typ_mismatch", "cap": "cap_typ_mismatch", "temp": 27.0, "vdd": 1.20}


def expand(names) -> list[str]:
    """A spec corner list with 'supply' written out as the four supply points."""
    out = []
    for n in names:
        out += list(SUPPLY) if n == "supply" else [n]
    return out


# ---------------------------------------------------------------- reading a deck back

def read_deck(deck: str) -> dict:
    """What a deck says about its corner: model sections, temperature, parameters, seed."""
    libs = re.findall(r"^\.lib\s+(\S+)\s+(\S+)\s*$", deck, re.M | re.I)
    sections = {}
    for path, sec in libs:
        p = Path(path)
        assert p.name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"), path
        assert p.parent == MODELS, path
        assert p.name not in sections, f"two .lib lines for {p.name}"
        sections[p.name] = sec
    assert len(libs) == 3 and set(sections) == {"cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"}, libs
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", deck, re.M | re.I)
    assert len(temps) == 1, temps
    plines = [ln for ln in re.findall(r"^\.param\s+(.*)$", deck, re.M | re.I) if re.search(r"(^|\s)vdd\s*=", ln)]
    assert len(plines) == 1, plines
    params = {k: float(v) for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", plines[0])}
    ctrl = deck[deck.index("\n.control\n") + len("\n.control\n"):deck.index("\n.endc")].splitlines()
    seeds = [int(m.group(1)) for ln in ctrl for m in [re.match(r"^setseed\s+(\d+)$", ln.strip())] if m]
    assert len(seeds) <= 1, ctrl
    if seeds:
        i = next(k for k, ln in enumerate(ctrl) if ln.strip().startswith("setseed"))
        assert ctrl[i + 1].strip() == "reset", ctrl  # a seed is followed by reset, or the first sample is not seeded
        assert "run" in [ln.strip() for ln in ctrl[i + 2:]], ctrl
    assert deck.count("\n.control\n") == 1
    return {"mos": sections["cornerMOSlv.lib"], "res": sections["cornerRES.lib"], "cap": sections["cornerCAP.lib"],
            "temp": float(temps[0]), "vdd": params["vdd"], "params": params, "seed": seeds[0] if seeds else None}


def engine_decks(engine: Engine, fig) -> list[tuple[str, dict, str]]:
    """(label, sweep point, deck) for every run of fig, built as Engine.evaluate builds them."""
    return [(label, sp, deck) for label, sp, _, deck in engine.decks(engine.effective(fig))]


# ---------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def isolated_runs(tmp_path_factory):
    """Nothing of this module is written under the repository's runs/ (the spirals' model file included)."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(env, "RUNS", tmp_path_factory.mktemp("runs"))
        yield env.RUNS


@pytest.fixture(scope="module")
def chain_engine(isolated_runs, tmp_path_factory):
    return Engine(progress=False, netlist_dir=tmp_path_factory.mktemp("nl_chain"))


@pytest.fixture(scope="module")
def probe_engine(isolated_runs, tmp_path_factory):
    return Engine(design_root=CASES / "design", progress=False, netlist_dir=tmp_path_factory.mktemp("nl_probe"))


@pytest.fixture(scope="module")
def step_error_decks(chain_engine):
    return engine_decks(chain_engine, spec.load(SPEC_YAML).figure("step_error_db"))


def _raw_figures(path: Path) -> dict:
    doc = yaml.safe_load(path.read_text())
    return {f["name"]: f for r in doc["rows"] for f in r["figures"]}


# ---------------------------------------------------------------- the attenuator's step error, in detail

def test_step_error_table_entry_is_what_this_test_checks():
    raw = _raw_figures(SPEC_YAML)["step_error_db"]
    assert raw["corners"] == ["tt", "ss", "ff", "supply"]
    assert raw["mc"]["runs"] == 40
    assert raw["sweep"] == {"atten_state": [0, 1, 2, 3, 4, 5, 6, 7]}


def test_the_engine_runs_these_decks(chain_engine, step_error_decks, monkeypatch):
    """engine_decks() is what Engine.evaluate hands to run_many, deck for deck (nothing is run)."""
    import kerf.engine
    from kerf.run import RunResult, deck_key

    seen = []

    def fake_run_many(jobs, *a, **k):
        seen.extend(jobs)
        return [RunResult(n, deck_key(d), env.RUNS / n, False, "not run (test)") for n, d in jobs]

    monkeypatch.setattr(kerf.engine, "run_many", fake_run_many)
    fig = spec.load(SPEC_YAML).figure("step_error_db")
    [r] = chain_engine.evaluate([fig])
    assert not r.passed and "not run (test)" in r.reason
    assert seen == [(chain_engine.run_name(fig, label), deck) for label, _, deck in step_error_decks]


@pytest.mark.parametrize("label", ["tt", "ss", "ff"])
def test_process_corner_decks(step_error_decks, label):
    decks = [(sp, read_deck(d)) for lb, sp, d in step_error_decks if lb == label]
    assert sorted(sp["atten_state"] for sp, _ in decks) == list(range(8))
    want = EXPECTED[label]
    for sp, got in decks:
        assert {k: got[k] for k in ("mos", "res", "cap")} == {k: want[k] for k in ("mos", "res", "cap")}
        assert got["temp"] == want["temp"]
        assert got["vdd"] == pytest.approx(want["vdd"], abs=1e-12)
        assert got["seed"] is None
        # the control bits are 0 or the corner's supply (design/README.md)
        k = sp["atten_state"]
        for i in range(3):
            assert got["params"][f"b{i}"] == pytest.approx(((k >> i) & 1) * want["vdd"], abs=1e-12)


def test_supply_sweep_decks(step_error_decks):
    by = {}
    for lb, sp, d in step_error_decks:
        if lb.startswith("vdd"):
            by.setdefault(lb, []).append(read_deck(d))
    assert sorted(by) == ["vdd1.00", "vdd1.08", "vdd1.20", "vdd1.32"]
    for lb, ds in by.items():
        assert len(ds) == 8
        for got in ds:
            assert (got["mos"], got["res"], got["cap"], got["temp"]) == ("mos_tt", "res_typ", "cap_typ", 27.0)
            assert got["vdd"] == pytest.approx(SUPPLY[lb], abs=1e-12)
            assert got["seed"] is None
    assert sorted(round(ds[0]["vdd"], 6) for ds in by.values()) == [1.00, 1.08, 1.20, 1.32]


def test_monte_carlo_decks(step_error_decks, chain_engine):
    mc = [(lb, sp, read_deck(d)) for lb, sp, d in step_error_decks if lb.startswith("mc")]
    assert len(mc) == 40 * 8
    for lb, sp, got in mc:
        assert {k: got[k] for k in MC} == MC
        assert lb == f"mc{got['seed']}"
    # seeds 1..40, each once per attenuator state
    for state in range(8):
        assert sorted(got["seed"] for _, sp, got in mc if sp["atten_state"] == state) == list(range(1, 41))
    # fixed: a fresh engine builds the same decks, seed for seed
    again = Engine(progress=False, netlist_dir=chain_engine.netlist_dir.parent / "nl_again")
    again_decks = engine_decks(again, spec.load(SPEC_YAML).figure("step_error_db"))
    assert [d for lb, _, d in again_decks if lb.startswith("mc")] == [d for lb, _, d in step_error_decks if lb.startswith("mc")]


def test_short_form_monte_carlo_seeds(chain_engine):
    short = Engine(short=True, progress=False, netlist_dir=chain_engine.netlist_dir)
    decks = engine_decks(short, spec.load(SPEC_YAML).figure("step_error_db"))
    seeds = sorted(read_deck(d)["seed"] for lb, sp, d in decks if lb.startswith("mc") and sp["atten_state"] == 0)
    assert seeds == [1, 2, 3, 4, 5, 6]  # the table's short form: mc runs 6


# ---------------------------------------------------------------- every figure of the table (and the probe)

def _check_figure(engine: Engine, fig, raw: dict, short: bool):
    """Decks for exactly the corners the table lists ('supply' expanded), and Monte Carlo seeds 1..runs."""
    if short and "short" in raw:
        want_corners = expand(raw["short"].get("corners", raw["corners"]))
        runs = raw["short"].get("mc", raw.get("mc", {})).get("runs", 0)
        sweep = raw["short"].get("sweep", raw.get("sweep", {}))
    else:
        want_corners = expand(raw["corners"])
        runs = raw.get("mc", {}).get("runs", 0)
        sweep = raw.get("sweep", {})
    npts = 1
    for v in sweep.values():
        npts *= len(v)
    if raw["bench"] == "layout":  # measured from the layout: planned at its corners, no deck
        labels = [lb for lb, _, _ in engine.plan(engine.effective(fig))]
        assert sorted(labels) == sorted(want_corners), fig.name
        return
    decks = engine_decks(engine, fig)
    corner_labels = [lb for lb, _, _ in decks if not re.fullmatch(r"mc\d+", lb)]
    assert set(corner_labels) == set(want_corners), fig.name
    assert sorted(corner_labels) == sorted(want_corners * npts), fig.name
    seeds = []
    for lb, sp, d in decks:
        got = read_deck(d)
        if re.fullmatch(r"mc\d+", lb):
            assert {k: got[k] for k in MC} == MC, (fig.name, lb)
            assert lb == f"mc{got['seed']}"
            seeds.append(got["seed"])
        else:
            want = EXPECTED[lb]
            assert (got["mos"], got["res"], got["cap"], got["temp"]) == \
                (want["mos"], want["res"], want["cap"], want["temp"]), (fig.name, lb)
            assert got["vdd"] == pytest.approx(want["vdd"], abs=1e-12), (fig.name, lb)
            assert got["seed"] is None, (fig.name, lb)
    assert sorted(seeds) == sorted(list(range(1, runs + 1)) * npts), fig.name


_CHAIN_FIGS = list(_raw_figures(SPEC_YAML))


@pytest.mark.parametrize("short", [False, True], ids=["full", "short"])
@pytest.mark.parametrize("name", _CHAIN_FIGS)
def test_every_table_figure_gets_its_corners(chain_engine, name, short):
    raw = _raw_figures(SPEC_YAML)[name]
    assert raw.get("corners"), f"{name} lists no corner"
    eng = chain_engine if not short else Engine(short=True, progress=False, netlist_dir=chain_engine.netlist_dir)
    _check_figure(eng, spec.load(SPEC_YAML).figure(name), raw, short)


def test_probe_block_gets_its_corners(probe_engine):
    raw = _raw_figures(PROBE_YAML)["probe_id_ma"]
    assert raw["corners"] == ["tt", "ss", "ff", "supply"] and raw["mc"]["runs"] == 6
    fig = spec.load(PROBE_YAML).figure("probe_id_ma")
    _check_figure(probe_engine, fig, raw, False)
    # the probe's bench sets vgate from its conditions, whatever the corner
    assert all(read_deck(d)["params"]["vgate"] == 0.8 for _, _, d in engine_decks(probe_engine, fig))


def test_the_tables_corner_definitions_are_these():
    """The table's `corners:` (design/chain/spec.yaml, read as YAML) states the same models, temperatures and
    supplies as written out above, and the RC extraction of each (tests/test_corners_pex.py runs the
    extracted view's decks against it)."""
    table = yaml.safe_load(SPEC_YAML.read_text())["corners"]
    assert set(table) == {"tt", "ss", "ff", "supply", "mc"}
    for name, want in (("tt", TT), ("ss", SS), ("ff", FF), ("mc", MC)):
        got = table[name]
        assert (got["mos"], got["res"], got["cap"], float(got["temp_c"])) == (want["mos"], want["res"], want["cap"], want["temp"])
        assert float(got["vdd_v"]) == pytest.approx(want["vdd"], abs=1e-12)
    sup = table["supply"]
    assert (sup["mos"], sup["res"], sup["cap"], float(sup["temp_c"])) == ("mos_tt", "res_typ", "cap_typ", 27.0)
    assert [float(v) for v in sup["vdd_v"]] == list(SUPPLY.values())
    assert {k: table[k]["rc_extraction"] for k in table} == {
        "tt": "ngspice()", "ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)", "supply": "ngspice()", "mc": "ngspice()"}
    assert spec.load(SPEC_YAML).corners["ss"]["rc_extraction"] == "ngspice(hrhc)"   # kerf.spec reads the same


def test_kit_sections_exist():
    """Every section the table expects is one the kit's corner libraries define."""
    def sections(f):
        return set(re.findall(r"^\.lib\s+(\S+)\s*$", (MODELS / f).read_text(), re.M | re.I))
    mos, res, cap = sections("cornerMOSlv.lib"), sections("cornerRES.lib"), sections("cornerCAP.lib")
    for c in list(EXPECTED.values()) + [MC]:
        assert c["mos"] in mos and c["res"] in res and c["cap"] in cap, c


def test_a_changed_corner_would_be_caught(step_error_decks):
    """The reader is not blind: a deck with ss's models swapped to res_typ reads as res_typ."""
    lb, sp, d = next(x for x in step_error_decks if x[0] == "ss")
    bad = read_deck(d.replace("cornerRES.lib res_wcs", "cornerRES.lib res_typ").replace(".temp 125", ".temp 27"))
    assert bad["res"] == "res_typ" and bad["temp"] == 27.0 and bad["res"] != SS["res"]
