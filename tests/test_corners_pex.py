"""Each MOS corner on its own RC extraction (issue 22): the decks the engine runs for the extracted view.

The decks are built as kerf.engine.Engine.evaluate builds them (Engine.decks) on the view "pex", for every
figure of design/chain/spec.yaml (its full form and its CI short form), and read back from their text: the
`.lib` sections, `.temp` and `vdd` (tests/test_corners.read_deck) and the extraction style the inlined
extracted subcircuit states in its header (`* kerf.pex: extraction style ...`, written by kerf.pex from the
`style` line of the .ext Magic wrote). The expected values are the table's corner definitions
(design/chain/spec.yaml `corners:`, read as YAML here, never from kerf/corners.py). A planted swap of the ss
and ff extractions (tests/faults/corners_ss_ff_extractions_swapped.patch, applied to a copy of
kerf/corners.py that the engine then uses) must fail the same comparison at ss and ff, and only there.

No ngspice run. The extractions (three styles of the attenuator, driver and chain) are made or reused by
kerf.pex (build/pex/<block>/<style>/; on 2 cores from a clean build/ about 25 s each for the chain, 10 s
for the attenuator, 2 s for the driver)."""

from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path

import pytest
import yaml

from kerf import pex, plant, spec
from kerf.engine import Engine

from test_corners import isolated_runs, read_deck  # noqa: F401 (isolated_runs: the fixture, shared)

REPO = Path(__file__).resolve().parents[1]
SPEC_YAML = REPO / "design" / "chain" / "spec.yaml"
TABLE = yaml.safe_load(SPEC_YAML.read_text())["corners"]
FAULT = Path(__file__).parent / "faults" / "corners_ss_ff_extractions_swapped.patch"
STYLE_LINE = re.compile(r"^\* kerf\.pex: extraction style (\S+)\s*$", re.M)
INLINE = re.compile(r"^\* ---- (\S+): extracted view 'pex', extraction style (\S+) \((\S+)\)\s*$", re.M)


def table_corner(label: str) -> dict:
    """The table's definition of a deck's corner label: tt, ss, ff; vddX.XX (the supply sweep); mc<seed>."""
    if label in ("tt", "ss", "ff"):
        return TABLE[label]
    if label.startswith("vdd"):
        sup = TABLE["supply"]
        v = float(label[3:])
        assert any(abs(v - float(x)) < 1e-9 for x in sup["vdd_v"]), label
        return {**sup, "vdd_v": v}
    assert re.fullmatch(r"mc\d+", label), label
    return TABLE["mc"]


def deck_problems(label: str, deck: str, block: str) -> list[str]:
    """Where an extracted-view deck differs from the table's corner: model sections, temperature, supply,
    and the extraction style its block's subcircuit was extracted in (exactly one, stated by the netlist
    itself, in the folder of that style). Empty: the deck is the table's corner."""
    want = table_corner(label)
    got = read_deck(deck)
    out = [f"{label}: {k} {got[k2]} (table {want[k]})" for k, k2 in (("mos", "mos"), ("res", "res"), ("cap", "cap"))
           if got[k2] != want[k]]
    if got["temp"] != float(want["temp_c"]):
        out.append(f"{label}: temperature {got['temp']} (table {want['temp_c']})")
    if abs(got["vdd"] - float(want["vdd_v"])) > 1e-12:
        out.append(f"{label}: vdd {got['vdd']} (table {want['vdd_v']})")
    styles = STYLE_LINE.findall(deck)
    inline = INLINE.findall(deck)
    if len(styles) != 1 or len(inline) != 1:
        out.append(f"{label}: {len(styles)} extraction style lines and {len(inline)} extracted subcircuits (one each)")
        return out
    (sub_block, said, path), = inline
    if sub_block != block:
        out.append(f"{label}: the extracted subcircuit is {sub_block}'s, the figure's block is {block}")
    if styles[0] != want["rc_extraction"]:
        out.append(f"{label}: extraction {styles[0]} (table {want['rc_extraction']})")
    if said != styles[0] or Path(path).parent.name != pex.style_tag(styles[0]):
        out.append(f"{label}: the deck says {said} from {path}, the netlist states {styles[0]}")
    return out


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    return tmp_path_factory.mktemp("nl")


def _decks(engine: Engine, fig) -> list[tuple[str, str]]:
    return [(label, deck) for label, _, _, deck in engine.decks(engine.effective(fig))]


FIGURES = [f for f in spec.load(SPEC_YAML).figures if f.bench != "layout"]


@pytest.mark.parametrize("short", [False, True], ids=["full", "short"])
@pytest.mark.parametrize("name", [f.name for f in FIGURES])
def test_extracted_decks_are_the_tables_corners(isolated_runs, netlists, name, short):
    """Every deck of every simulated figure on the extracted view: the table's models, temperature, supply
    and RC extraction for its corner; and every corner the figure lists is among them."""
    fig = spec.load(SPEC_YAML).figure(name)
    eng = Engine(view="pex", short=short, progress=False, netlist_dir=netlists)
    decks = _decks(eng, fig)
    assert decks
    problems = [p for label, d in decks for p in deck_problems(label, d, fig.block)]
    assert problems == []
    labels = {lb for lb, _ in decks}
    for c in ("tt", "ss", "ff"):
        if c in eng.effective(fig).corners:
            assert c in labels


def test_each_corner_reads_its_own_extraction(isolated_runs, netlists):
    """The attenuator's step error (tt, ss, ff, the supply sweep and 40 Monte Carlo seeds): tt, the supply
    points and the seeds share the nominal extraction; ss and ff each have their own, and the three
    subcircuits differ."""
    fig = spec.load(SPEC_YAML).figure("step_error_db")
    decks = _decks(Engine(view="pex", progress=False, netlist_dir=netlists), fig)
    sub = {}
    for label, d in decks:
        (_, style, path), = INLINE.findall(d)
        key = "mc" if label.startswith("mc") else label
        sub.setdefault(key, set()).add((style, path))
    assert {k: len(v) for k, v in sub.items()} == {k: 1 for k in sub}
    style = {k: next(iter(v))[0] for k, v in sub.items()}
    assert style == {"tt": "ngspice()", "ss": "ngspice(hrhc)", "ff": "ngspice(lrlc)", "vdd1.00": "ngspice()",
                     "vdd1.08": "ngspice()", "vdd1.20": "ngspice()", "vdd1.32": "ngspice()", "mc": "ngspice()"}
    paths = {k: next(iter(v))[1] for k, v in sub.items()}
    assert len({paths["tt"], paths["ss"], paths["ff"]}) == 3 and paths["mc"] == paths["tt"] == paths["vdd1.32"]


def _load_copy(path: Path, name: str):
    """A copy of kerf/corners.py loaded as a module of its own."""
    mod_spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(mod_spec)
    sys.modules[name] = mod                 # dataclasses look their module up while the class is made
    try:
        mod_spec.loader.exec_module(mod)
    finally:
        del sys.modules[name]
    return mod


def _swapped_corners(tmp_path: Path):
    """kerf/corners.py copied and damaged by the planted patch, loaded as a module of its own."""
    copy = tmp_path / "kerf" / "corners.py"
    copy.parent.mkdir(parents=True)
    copy.write_bytes((REPO / "kerf" / "corners.py").read_bytes())
    assert plant.apply_patch(tmp_path / "design", FAULT) == [copy]
    return _load_copy(copy, "kerf_corners_swapped_copy")


def test_planted_swap_of_the_ss_and_ff_extractions_fails(isolated_runs, netlists, tmp_path, monkeypatch):
    """The engine on the damaged copy of kerf/corners.py: ss's decks carry the low-R low-C extraction and ff's
    the high-R high-C one. The comparison with the table fails at ss and ff, on the extraction alone; tt,
    the supply sweep and the Monte Carlo still pass."""
    import kerf.engine

    swapped = _swapped_corners(tmp_path)
    assert (swapped.CORNERS["ss"].rc, swapped.CORNERS["ff"].rc) == ("ngspice(lrlc)", "ngspice(hrhc)")
    monkeypatch.setattr(kerf.engine, "C", swapped)
    fig = spec.load(SPEC_YAML).figure("step_error_db")
    decks = _decks(Engine(view="pex", progress=False, netlist_dir=netlists), fig)
    bad = {}
    for label, d in decks:
        for p in deck_problems(label, d, fig.block):
            bad.setdefault(label, set()).add(p)
    assert set(bad) == {"ss", "ff"}
    assert bad["ss"] == {"ss: extraction ngspice(lrlc) (table ngspice(hrhc))"}
    assert bad["ff"] == {"ff: extraction ngspice(hrhc) (table ngspice(lrlc))"}


def test_the_undamaged_copy_passes(isolated_runs, netlists, tmp_path, monkeypatch):
    """The same copy without the patch: the comparison passes (the failure above is the patch's)."""
    import kerf.engine

    copy = tmp_path / "corners_copy.py"
    copy.write_bytes((REPO / "kerf" / "corners.py").read_bytes())
    monkeypatch.setattr(kerf.engine, "C", _load_copy(copy, "kerf_corners_copy"))
    fig = spec.load(SPEC_YAML).figure("step_error_db")
    decks = _decks(Engine(view="pex", progress=False, netlist_dir=netlists), fig)
    assert [p for label, d in decks for p in deck_problems(label, d, fig.block)] == []


@pytest.mark.parametrize("garble", ["no_style_line", "two_style_lines", "other_style_line", "other_folder",
                                    "no_subcircuit"])
def test_a_garbled_deck_is_not_the_tables_corner(isolated_runs, netlists, garble):
    """The reader is not blind: a deck whose extraction is unstated, doubled, another, from another style's
    folder, or missing fails the comparison."""
    fig = spec.load(SPEC_YAML).figure("step_error_db")
    label, d = next(x for x in _decks(Engine(view="pex", progress=False, netlist_dir=netlists), fig) if x[0] == "ss")
    assert deck_problems(label, d, fig.block) == []
    line = "* kerf.pex: extraction style ngspice(hrhc)"
    assert d.count(line) == 1
    bad = {"no_style_line": lambda t: t.replace(line + "\n", ""),
           "two_style_lines": lambda t: t.replace(line, line + "\n" + line),
           "other_style_line": lambda t: t.replace(line, "* kerf.pex: extraction style ngspice()"),
           "other_folder": lambda t: t.replace("/hrhc/attenuator.pex.red.spice", "/nominal/attenuator.pex.red.spice"),
           "no_subcircuit": lambda t: re.sub(r"^\* ---- attenuator: extracted view.*$", "", t, flags=re.M)}[garble](d)
    assert bad != d
    assert deck_problems(label, bad, fig.block) != []


def test_schematic_decks_carry_no_extraction(isolated_runs, netlists):
    fig = spec.load(SPEC_YAML).figure("step_error_db")
    decks = _decks(Engine(progress=False, netlist_dir=netlists), fig)
    assert decks and all(not STYLE_LINE.search(d) and not INLINE.search(d) for _, d in decks)


def test_the_styles_order_the_wiring_as_named():
    """Per laid-out block, the three extractions: each states its style; the total parasitic R and C of the
    high-R high-C extraction exceed the nominal's, which exceed the low-R low-C one's (compared in both
    orders: a swap of the styles' folders fails)."""
    for block in ("attenuator", "driver", "mixer", "chain"):
        tot = {}
        for st in ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"):
            r = pex.extract(block, style=st)
            assert pex.netlist_style(r.text) == st and r.netlist.parent.name == pex.style_tag(st)
            tot[st] = (r.counts["r_total_ohm"], r.counts["c_total_ff"])
        for k in (0, 1):
            assert tot["ngspice(hrhc)"][k] > tot["ngspice()"][k] > tot["ngspice(lrlc)"][k], (block, tot)
            assert not tot["ngspice(lrlc)"][k] > tot["ngspice()"][k], (block, tot)


def test_an_unknown_or_lvs_style_is_refused():
    for bad in ("ngspice(lvs)", "ngspice(nokit)", "hrhc"):
        with pytest.raises(pex.KerfError, match="is not one of the kit's parasitic extraction styles"):
            pex.extract("driver", style=bad)


def test_one_block_extracted_inside_the_chain_bench(isolated_runs, netlists):
    """Engine(view_block="driver") on the chain's bench: the driver's subcircuit is its extraction in the
    corner's paired style, and the chain, mixer and attenuator stay the schematic's (the RC-corner report
    runs each block so)."""
    fig = spec.load(SPEC_YAML).figure("conv_gain_db")
    eng = Engine(view="pex", view_block="driver", short=True, progress=False, netlist_dir=netlists)
    for label, d in _decks(eng, fig):
        assert [(b, st) for b, st, _ in INLINE.findall(d)] == [("driver", TABLE[label]["rc_extraction"])]
        assert STYLE_LINE.findall(d) == [TABLE[label]["rc_extraction"]]
        for other in ("chain", "mixer", "attenuator"):
            assert re.search(rf"^\.subckt {other}\b", d, re.MULTILINE | re.IGNORECASE), other


def test_style_lines_read_back():
    assert pex.ext_style("timestamp 1\nversion 8.3\ntech ihp-sg13g2\nstyle ngspice(hrhc)\nscale 1000 1 0.5\n") == "ngspice(hrhc)"
    assert pex.ext_style("timestamp 1\ntech ihp-sg13g2\n") == ""
    assert pex.netlist_style("* kerf.pex: extraction style ngspice(lrlc)\n.subckt x a\n.ends\n") == "ngspice(lrlc)"
    assert pex.netlist_style("* kerf.pex: RC-extracted view\n.subckt x a\n.ends\n") == ""


def test_an_extraction_magic_did_not_run_in_the_asked_style_is_refused(tmp_path, monkeypatch):
    """The style Magic states in its .ext is compared with the one asked for: a .ext read back as another
    style (planted by replacing the reader, on a copy of design/) stops the extraction with a one-line error."""
    root = plant.copy_design(tmp_path / "copy", ["driver", "spiral"])
    monkeypatch.setattr(pex, "ext_style", lambda ext: "ngspice()")
    with pytest.raises(pex.KerfError, match=r"extracted in style ngspice\(\), not the ngspice\(lrlc\) asked for"):
        pex.extract("driver", design_root=root, style="ngspice(lrlc)")


@pytest.mark.parametrize("header", ["* kerf.pex: extraction style ngspice()\n", ""])
def test_a_netlist_of_another_or_no_stated_style_is_not_inlined(tmp_path, monkeypatch, header):
    """use_view takes the extracted subcircuit only when its header states the style the corner asks for."""
    p = tmp_path / "driver.pex.red.spice"
    p.write_text(header + ".subckt driver VDD VSS RFIN RFOUT IBIAS\nR1 RFIN RFOUT 1\n.ends driver\n")
    monkeypatch.setattr(pex, "reduced", lambda block, design_root=None, style="ngspice()": (p, {}))
    bench = "* bench\n.subckt driver VDD VSS RFIN RFOUT IBIAS\nR1 RFIN RFOUT 2\n.ends\n.end\n"
    with pytest.raises(pex.KerfError, match=r"states style '(ngspice\(\))?', not ngspice\(hrhc\)"):
        pex.use_view(bench, "driver", "pex", style="ngspice(hrhc)")
    if header:
        assert "extraction style ngspice()" in pex.use_view(bench, "driver", "pex", style="ngspice()")


def test_the_bench_is_netlisted_once_for_all_styles(isolated_runs, tmp_path, monkeypatch):
    """Three extraction styles, one xschem run: the styles differ only in the inlined subcircuit."""
    import kerf.engine

    calls = []
    real = kerf.engine.netlist_sch
    monkeypatch.setattr(kerf.engine, "netlist_sch", lambda *a, **k: calls.append(a[0]) or real(*a, **k))
    fig = spec.load(SPEC_YAML).figure("step_error_db")
    decks = _decks(Engine(view="pex", progress=False, netlist_dir=tmp_path), fig)
    assert len({s for d in (d for _, d in decks) for s in STYLE_LINE.findall(d)}) == 3
    assert len(calls) == 1
