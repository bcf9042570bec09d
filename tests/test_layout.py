"""The attenuator layout: built by Magic from design/attenuator/layout/attenuator.tcl, checked with the
kit's KLayout DRC (full deck minus density) and LVS against the xschem schematic, plus the guard-ring
check; planted faults made by each test on copies (GDS edits in a temporary folder, or a patch of
tests/faults/ applied to a copy of design/), each of which must make its check fail; and the block's LVS
reference damaged in a copy (one device's size just past / just inside the tolerance, two ports swapped),
which LVS alone must catch: the GDS is the block's own, whose DRC is clean in this module."""

from __future__ import annotations

import re
import sys
from pathlib import Path

import pytest

import damage
from kerf import drc, layout, lvs
from kerf.errors import KerfError

BLOCK = "attenuator"
SCH = layout.DESIGN / BLOCK / f"{BLOCK}.sch"

M1, M2, ACTIV, PSD, CONT = (8, 0), (10, 0), (1, 0), (14, 0), (6, 0)


@pytest.fixture(scope="module")
def built():
    return layout.build(BLOCK)


@pytest.fixture(scope="module")
def texts(built):
    """Pin texts of the real layout: name -> list of (x, y) um."""
    out: dict[str, list[tuple[float, float]]] = {}
    for name, _l, _d, x, y in layout.top_shapes(built.gds, built.cell, [])["texts"]:
        out.setdefault(name, []).append((x, y))
    return out


def _lvs(gds: Path, run: Path) -> lvs.LvsResult:
    return lvs.run_lvs(gds, BLOCK, SCH, run)


# ---------------------------------------------------------------- the real layout
def test_layout_is_built_from_the_schematic_sizes(built):
    params = built.params.read_text()
    devs = lvs.parse_cdl(lvs.lvs_netlist(SCH, built.params.parent / "xschem-check"), str(SCH))
    assert built.devices == len(devs) == 56
    # every device of the schematic reaches the script with its own sizes
    for name, d in devs.items():
        m = re.search(r"^set DEV\(" + name + r"\) \{(.*)\}$", params, re.M)
        assert m, name
        assert f"w {d['w']:.6g}" in m.group(1) and f"l {d['l']:.6g}" in m.group(1)
    assert "set DEV(MB0P) {kind nmos model sg13_lv_nmos w 400 l 0.13 m 1 ng 80 nets {INP B0N AP1 VSS}}" in params
    assert "set DEV(RA0P) {kind rppd model rppd w 2 l 2.8 m 1 nets {INP S0AP}}" in params
    # the script types no size: no W/L literal of the schematic's switches appears in it
    script = (layout.DESIGN / BLOCK / "layout" / f"{BLOCK}.tcl").read_text()
    for lit in ("400", "335", "2.8", "0.54", "1.65"):
        assert not re.search(r"(?<![\d.])" + re.escape(lit) + r"(?![\d.])", script), lit
    x0, y0, x1, y1 = built.bbox_um
    assert built.area_mm2 == pytest.approx((x1 - x0) * (y1 - y0) * 1e-6)
    assert 0.005 < built.area_mm2 < 0.05
    assert built.magic_drc == 0
    # the pins, with the schematic's exact names
    names = {t[0] for t in layout.top_shapes(built.gds, built.cell, [])["texts"]}
    assert {"VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "B0", "B1", "B2"} <= names


def test_cached_build_is_reused(built):
    again = layout.build(BLOCK)
    assert again.cached and again.gds == built.gds


def test_legs_are_mirror_images(built, texts):
    # the two legs: right of the control block, beyond the control bus strip (|y| > 3.2 um)
    ring = [b for b in layout.top_shapes(built.gds, built.cell, [ACTIV])["1/0"] if b[1] > 3.0 and b[3] > 10.0]
    x_leg = min(b[0] for b in ring)       # leg P's ring (the control ring ends at y = 6 um)
    sym = layout.mirror_symmetry(built.gds, built.cell, x_leg, 3.2)
    assert sym["1/0"][0] > 100 and sym["8/0"][0] > 100 and sym["10/0"][0] > 100 and sym["30/0"][0] > 100
    for lay, (area, xor) in sym.items():
        assert xor == 0, f"layer {lay}: the IF+ and IF- halves differ by {xor} um2"
    # and the IF pins sit at mirrored places
    (xp, yp), (xn, yn) = texts["INP"][0], texts["INN"][0]
    assert (xp, yp) == pytest.approx((xn, -yn))
    (xp, yp), (xn, yn) = texts["OUTP"][0], texts["OUTN"][0]
    assert (xp, yp) == pytest.approx((xn, -yn))


def test_guard_rings_enclose_every_mos_group(built):
    r = layout.guard_ring_check(built.gds, built.cell)
    assert r.passed, r.summary()
    # leg P, leg N (171 + 184 + 216 switch fingers each) and the 12 inverter devices (24 fingers)
    assert sorted(g["gates"] for g in r.groups) == [24, 571, 571]


def test_lvs_clean(built, tmp_path):
    r = _lvs(built.gds, tmp_path / "lvs")
    assert r.passed, r.summary()
    assert r.devices == 56 and r.nets == 37
    assert r.status_line == "PASS"


@pytest.fixture(scope="module")
def drc_clean(built, tmp_path_factory):
    """The kit's full DRC deck on the built GDS, once per module: (result, sha256 of the GDS it checked)."""
    digest = damage.sha256(built.gds)
    return drc.run_drc(built.gds, built.cell, tmp_path_factory.mktemp("drc") / "run"), digest


@pytest.mark.slow
def test_drc_clean_with_the_full_deck(drc_clean):
    r, _ = drc_clean
    assert r.passed, r.summary()
    assert r.total == 0 and not r.reason
    assert r.rules_checked > 500
    assert "extra rules (sg13g2_maximal)" in r.groups_ran and "antenna" in r.groups_ran
    assert r.groups_skipped == ["density/fill (only on a finished tile)"]


# ---------------------------------------------------------------- planted faults
def _deck_rule(name: str) -> float:
    """A rule value as the kit's DRC deck uses it (ihp-sg13g2.drc get_drc_values: the tech JSON of the pycell
    library merged with the deck's own rule_decks/sg13g2_tech_default.json, whose values win)."""
    import json
    drc_dir = drc._drc_script().parent
    rules: dict = {}
    for f in (drc_dir / "../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json", drc_dir / "rule_decks/sg13g2_tech_default.json"):
        if f.is_file():
            rules.update(json.loads(f.read_text()).get("drc_rules", {}))
    return float(rules[name])


def _markers(lyrdb: Path, rule: str) -> list[list[float]]:
    """The numbers (um) of every marker of one rule in a result database (an edge pair: x, y of 4 points)."""
    import xml.etree.ElementTree as ET
    out = []
    for it in ET.parse(lyrdb).getroot().iter("item"):
        if (it.findtext("category") or "").strip().strip("'") == rule:
            out += [[float(v) for v in re.findall(r"-?\d+(?:\.\d+)?", val.text.split(":", 1)[1])]
                    for val in it.iter("value")]
    return out


def _metal1_beside_the_control_ring(built, texts, space: float, tmp_path: Path) -> tuple[Path, float, float]:
    """A copy of the layout with a 0.2 x 0.5 um Metal1 shape `space` um inside the control ring's left side
    (Metal1, 0.6 um wide), level with the VSS pin; returns (gds, ring edge x, y). 0.5 um of parallel run
    keeps the shape clear of M1.e (0.22 um beside wide Metal1 only for a parallel run of more than 1 um)."""
    x, y = min(texts["VSS"])          # the VSS pin on the control ring's left side
    ring = [b for b in layout.top_shapes(built.gds, built.cell, [M1])["8/0"] if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
    assert ring, "no Metal1 under the VSS pin"
    edge = ring[0][2]
    gds = tmp_path / f"m1_space_{space:g}.gds"
    layout.edit_gds(built.gds, gds, built.cell, [{"op": "add", "layer": list(M1), "box": [edge + space, y - 0.25, edge + space + 0.2, y + 0.25]}])
    return gds, edge, y


@pytest.mark.slow
def test_fault_a_metal1_spacing_fails_drc(built, texts, tmp_path):
    # a Metal1 shape 0.01 um closer to the control ring's Metal1 than rule M1.b allows (0.18 um in the kit's deck)
    rule = _deck_rule("M1_b")
    bad, edge, y = _metal1_beside_the_control_ring(built, texts, round(rule - 0.01, 3), tmp_path)
    r = drc.run_drc(bad, built.cell, tmp_path / "drc")
    assert not r.passed and not r.reason
    assert r.counts == {"M1.b": 1}, r.summary()
    # the one marker is that gap: the new shape's left edge and the ring's right edge, level with it
    (m,) = _markers(r.lyrdb, "M1.b")
    xs, ys = sorted({round(v, 4) for v in m[0::2]}), m[1::2]
    assert xs == [round(edge, 4), round(edge + rule - 0.01, 4)], m
    assert all(abs(v - y) < 0.5 for v in ys), m


@pytest.mark.slow
def test_metal1_at_the_spacing_rule_passes_drc(built, texts, tmp_path):
    # the same shape exactly at the rule's distance: no marker at all (the unchanged layout is
    # test_drc_clean_with_the_full_deck)
    ok, _edge, _y = _metal1_beside_the_control_ring(built, texts, _deck_rule("M1_b"), tmp_path)
    r = drc.run_drc(ok, built.cell, tmp_path / "drc")
    assert r.passed and r.total == 0 and not r.reason, r.summary()


def test_fault_b_outp_shorted_to_outn_fails_lvs(built, texts, tmp_path):
    (xp, yp), (xn, yn) = texts["OUTP"][0], texts["OUTN"][0]
    bad = tmp_path / "b.gds"
    layout.edit_gds(built.gds, bad, built.cell, [{"op": "add", "layer": list(M2), "box": [xp - 0.2, yn, xp + 0.2, yp]}])
    r = _lvs(bad, tmp_path / "lvs")
    assert not r.passed
    assert any("OUTP" in m or "OUTN" in m for m in r.mismatches), r.summary()
    assert all("\n" not in m for m in r.mismatches)


def test_fault_c_open_inp_fails_lvs(built, texts, tmp_path):
    x, y = texts["INP"][0]
    bad = tmp_path / "c.gds"
    cut = layout.edit_gds(built.gds, bad, built.cell, [{"op": "cut", "layer": list(M2), "box": [x + 1.0, y - 2.0, x + 2.0, y + 2.0]}])
    assert cut[0] > 1.0          # the rail was cut through
    r = _lvs(bad, tmp_path / "lvs")
    assert not r.passed
    assert any("INP" in m for m in r.mismatches), r.summary()


@pytest.mark.parametrize("fault, device, expect", [
    ("attenuator_ra0p_drawn_longer.patch", "RA0P", "l layout 3.2 vs schematic 2.8"),      # a shunt rppd drawn longer
    ("attenuator_mb1n_drawn_narrower.patch", "MB1N", "W layout 392 vs schematic 400"),    # a bypass switch drawn narrower
])
def test_fault_d_missized_device_fails_lvs(fault, device, expect, tmp_path):
    # deliberate test bug (tests/faults/<fault>): one device drawn at another size than the schematic's
    b = damage.patched_build(BLOCK, fault, tmp_path)
    assert b.magic_drc == 0                    # only the size changed
    r = _lvs(b.gds, tmp_path / "lvs")
    assert not r.passed
    line = [m for m in r.mismatches if m.startswith(f"device {device} ")]
    assert line and expect in line[0], r.summary()


def test_fault_d_finger_count_is_compared(tmp_path):
    # deliberate test bug (tests/faults/attenuator_mc2p_fewer_fingers.patch): same total W, other finger
    # count: the deck alone passes this, the finger comparison does not
    b = damage.patched_build(BLOCK, "attenuator_mc2p_fewer_fingers.patch", tmp_path)
    r = _lvs(b.gds, tmp_path / "lvs")
    assert not r.passed
    assert r.status_line == "PASS"           # the deck's own verdict misses it
    assert r.mismatches == ["device MC2P <-> layout " + r.mismatches[0].split("layout ")[1].split(" ")[0]
                            + " (sg13_lv_nmos): fingers layout 40 vs schematic ng=48 m=1"], r.summary()


def _leg_p_ring_window(built):
    # leg P's p+ ring: the top cell's Activ above the control bus that reaches above the control block
    ring = [b for b in layout.top_shapes(built.gds, built.cell, [ACTIV])["1/0"] if b[1] > 3.0 and b[3] > 10.0]
    return [min(b[0] for b in ring) - 0.1, min(b[1] for b in ring) - 0.1, max(b[2] for b in ring) + 0.1, max(b[3] for b in ring) + 0.1]


def test_fault_e_removed_guard_ring_fails_ring_check(built, tmp_path):
    win = _leg_p_ring_window(built)
    bad = tmp_path / "e.gds"
    layout.edit_gds(built.gds, bad, built.cell, [{"op": "cut", "layer": list(l), "box": win} for l in (ACTIV, PSD, CONT)])
    r = layout.guard_ring_check(bad, built.cell)
    assert not r.passed
    assert len(r.unringed) == 1 and r.unringed[0]["gates"] == 571 and r.unringed[0]["bbox_um"][1] > 0


def test_fault_e_broken_guard_ring_fails_ring_check(built, tmp_path):
    x0, y0, x1, y1 = _leg_p_ring_window(built)
    bad = tmp_path / "e2.gds"
    # a 2 um gap across the ring's right side: the ring is no longer a closed loop
    gap = [x1 - 3.0, (y0 + y1) / 2 - 1.0, x1 + 1.0, (y0 + y1) / 2 + 1.0]
    layout.edit_gds(built.gds, bad, built.cell, [{"op": "cut", "layer": list(ACTIV), "box": gap}])
    r = layout.guard_ring_check(bad, built.cell)
    assert not r.passed and len(r.unringed) == 1


def test_fault_e_script_drawn_without_ring(tmp_path):
    # deliberate test bug (tests/faults/attenuator_leg_n_without_ring.patch): leg N drawn without its p+ ring
    b = damage.patched_build(BLOCK, "attenuator_leg_n_without_ring.patch", tmp_path)
    r = layout.guard_ring_check(b.gds, b.cell)
    assert not r.passed
    assert len(r.unringed) == 1 and r.unringed[0]["bbox_um"][3] < 0     # leg N


# ---------------------------------------------------------------- the LVS reference damaged in a copy
# The block's own GDS against a copy of its LVS reference netlist, damaged two ways; the undamaged copy must
# pass. The size damage is on an rppd (the attenuator's kinds: nmos, pmos, rppd; the other blocks' tests
# damage other kinds), on both sides of the tolerance.
RESIZED = ("RRS0P", "w", "w")   # series resistor RS0P of the 0 dB section, w = 20 um (netlist name, key, line)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return damage.reference_copy(BLOCK, tmp_path_factory.mktemp("ref"))


def test_undamaged_reference_copy_passes_lvs(built, reference, tmp_path):
    damage.undamaged_copy_passes(built, reference, tmp_path, 56)


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_past_the_tolerance_fails_lvs(built, reference, side, tmp_path):
    damage.size_past_fails(built, reference, tmp_path, *RESIZED, side)


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_inside_the_tolerance_passes_lvs(built, reference, side, tmp_path):
    damage.size_inside_passes(built, reference, tmp_path, *RESIZED[:2], side)


def test_reference_with_inp_inn_swapped_fails_lvs(built, reference, tmp_path):
    # the P and N inputs of the differential pair: the swap that the block's symmetry would hide
    damage.swap_fails(built, reference, tmp_path, "INP", "INN")


@pytest.mark.slow
def test_damaged_references_are_checked_against_the_drc_clean_gds(built, drc_clean):
    damage.same_gds_as_drc(built, drc_clean)


# ---------------------------------------------------------------- the runners never pass by default
def _fake_runner(tmp_path: Path, body: str) -> Path:
    p = tmp_path / "fake_runner.py"
    p.write_text(body)
    return p


def test_drc_without_lyrdb_is_a_failure(built, tmp_path, monkeypatch):
    body = "".join(f"print('Running IHP-SG13G2 {d} checks')\n" for d in ("main", "sg13g2_maximal", "antenna"))
    monkeypatch.setattr(drc, "_drc_script", lambda: _fake_runner(tmp_path, body))
    r = drc.run_drc(built.gds, built.cell, tmp_path / "drc")
    assert not r.passed and "no .lyrdb" in r.reason


def test_drc_deck_that_did_not_run_is_a_failure(built, tmp_path, monkeypatch):
    monkeypatch.setattr(drc, "_drc_script", lambda: _fake_runner(tmp_path, "print('Running IHP-SG13G2 main checks')\n"))
    r = drc.run_drc(built.gds, built.cell, tmp_path / "drc")
    assert not r.passed and "sg13g2_maximal, antenna did not run" in r.reason


def test_drc_crash_is_a_failure(built, tmp_path, monkeypatch):
    monkeypatch.setattr(drc, "_drc_script", lambda: _fake_runner(tmp_path, "raise RuntimeError('deck broke')\n"))
    r = drc.run_drc(built.gds, built.cell, tmp_path / "drc")
    assert not r.passed and "crashed" in r.reason and "deck broke" in r.reason


def test_drc_missing_gds_is_a_failure(tmp_path):
    r = drc.run_drc(tmp_path / "none.gds", BLOCK, tmp_path / "drc")
    assert not r.passed and "no GDS" in r.reason


def test_lvs_without_lvsdb_is_a_failure(built, tmp_path, monkeypatch):
    monkeypatch.setattr(lvs, "_lvs_script", lambda: _fake_runner(tmp_path, "print('| Status | PASS |')\n"))
    r = _lvs(built.gds, tmp_path / "lvs")
    assert not r.passed and "wrote no" in r.mismatches[0]


def test_lyrdb_counts_per_rule(tmp_path):
    db = tmp_path / "x.lyrdb"
    db.write_text("""<?xml version="1.0" encoding="utf-8"?>
<report-database><categories>
<category><name>'M1.b'</name><description>'Min. Metal1 space = 0.18'</description></category>
<category><name>'Cnt.a'</name><description>'Min. Cont size'</description></category>
</categories><cells/><items>
<item><category>'M1.b'</category><cell>top</cell><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values></item>
<item><category>'M1.b'</category><cell>top</cell><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values></item>
</items></report-database>""")
    counts, ncat, desc = drc.parse_lyrdb(db)
    assert counts == {"M1.b": 2} and ncat == 2 and desc["M1.b"].startswith("Min. Metal1")


def test_reference_netlist_normalisation():
    text = ("RRA0P INP S0AP expr_eng( ( 70.0e-6 / 2u + 260.0 * ( 2.8u ) / ( 2u + 6.0e-9 ) ) /\n"
            "+ 1 ) $SUB=sub! $[rppd] w=2u l=2.8u b=0 m=1\n"
            "MMB0P INP B0N AP1 VSS sg13_lv_nmos w=400u l=0.13u ng=80 m=1\n")
    ref = lvs.reference_cdl(text)
    assert "RRA0P INP S0AP 0 $SUB=VSS $[rppd] w=2u l=2.8u b=0 m=1" in ref
    assert "MMB0P INP B0N AP1 VSS sg13_lv_nmos w=400u l=0.13u ng=80 m=1" in ref
    devs = lvs.parse_cdl(text)
    assert devs["RA0P"]["w"] == pytest.approx(2.0) and devs["RA0P"]["l"] == pytest.approx(2.8)
    assert devs["MB0P"]["ng"] == 80 and devs["MB0P"]["w"] == pytest.approx(400)
    with pytest.raises(KerfError):
        lvs.parse_cdl("CC1 a b 1p\n")
