"""The mixer layout: built by Magic from design/mixer/layout/mixer.tcl (device sizes from the schematic,
the output spiral's geometry from design/spirals.yaml), checked with the kit's KLayout DRC (full deck
minus density), LVS against the xschem schematic (tied-off dummies recognised, kerf.lvs), the
guard-ring check, the common-centroid placement of the matched pairs and the mirror symmetry of the
two paths; plus planted faults made by each test on copies (GDS edits in a temporary folder, a patch of
tests/faults/ applied to a copy of design/, or a planted copy of design/ whose schematic has changed),
each of which must make its check fail (or, for the changed schematic, must still pass); and the
block's LVS reference damaged in a copy (one device's size just past / just inside the tolerance, two
ports swapped), which LVS alone must catch: the GDS is the block's own, whose DRC is clean in this module.

One DRC run of the real layout is shared by the module (about 35 s); each LVS run is two deck runs, the
mixer's layout having tied-off dummies (kerf.lvs runs the deck once more with them in the reference),
about 6 s in all (design/mixer/layout/README.md)."""

from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

import damage
from kerf import drc, layout, lvs
from hand.spiral import load_spirals

BLOCK = "mixer"
SCH = layout.DESIGN / BLOCK / f"{BLOCK}.sch"
SCRIPT = layout.DESIGN / BLOCK / "layout" / f"{BLOCK}.tcl"
PINS = {"VDD", "VSS", "IFP", "IFN", "LOP", "LON", "RFO", "IB"}
PAIRS = [("MPA", "MPB"), ("MNA", "MNB"), ("MSA", "MSB")]
M2, M4, TM2 = (10, 0), (50, 0), (134, 0)
# what a patched build copies of design/: the block and the spiral its schematic instantiates (spiral/spiral.sym)
COPY = [BLOCK, "spiral"]


@pytest.fixture(scope="module")
def built():
    return layout.build(BLOCK)


@pytest.fixture(scope="module")
def info(built):
    return layout.script_info(built)


@pytest.fixture(scope="module")
def schematic(built):
    """The schematic's devices as they are now (sizes may be tuned; nothing below retypes them)."""
    return lvs.parse_cdl(lvs.lvs_netlist(SCH, built.params.parent / "xschem-check"), str(SCH),
                         lvs.load_spiral_table())


@pytest.fixture(scope="module")
def texts(built):
    out: dict[str, list[tuple[int, float, float]]] = {}
    for name, l, _d, x, y in layout.top_shapes(built.gds, built.cell, [])["texts"]:
        out.setdefault(name, []).append((l, x, y))
    return out


@pytest.fixture(scope="module")
def drc_run(built, tmp_path_factory):
    """The kit's full DRC deck on the built GDS, once per module: (result, sha256 of the GDS it checked)."""
    digest = damage.sha256(built.gds)
    return drc.run_drc(built.gds, built.cell, tmp_path_factory.mktemp("drc") / "run"), digest


@pytest.fixture(scope="module")
def drc_result(drc_run):
    return drc_run[0]


@pytest.fixture(scope="module")
def lvs_result(built, tmp_path_factory):
    return lvs.run_lvs(built.gds, BLOCK, SCH, tmp_path_factory.mktemp("lvs") / "run")


def _lvs(gds: Path, run: Path) -> lvs.LvsResult:
    return lvs.run_lvs(gds, BLOCK, SCH, run)


def _instances(gds: Path) -> list[tuple[str, float, float]]:
    """(instance name, x, y) of the top cell's instances (Magic writes each name as GDS property 61)."""
    code = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
out = []
for inst in ly.cell(sys.argv[2]).each_inst():
    d = inst.dcplx_trans.disp
    out.append([str(inst.property(61)), d.x, d.y])
json.dump(out, sys.stdout)
"""
    return [tuple(r) for r in layout._kpy(code, gds, BLOCK)]


# ---------------------------------------------------------------- the real block
def test_layout_is_built_from_the_schematic_and_the_spiral_yaml(built, schematic):
    params = built.params.read_text()
    assert built.devices == len(schematic) == 46
    for name, d in schematic.items():
        m = re.search(r"^set DEV\(" + name + r"\) \{(.*)\}$", params, re.M)
        assert m, name
        if d["kind"] == "spiral":
            g = load_spirals(layout.DESIGN / "spirals.yaml")[d["model"]]
            assert d["model"] == "L_MIX_OUT" and f" d {round(g.d_in_um, 4):g} " in m.group(1)
        else:
            assert f"w {d['w']:.6g}" in m.group(1) and f"l {d['l']:.6g}" in m.group(1)
    # the script types no size: none of the schematic's distinctive sizes appears in it as a literal
    script = SCRIPT.read_text()
    for name, key in [("MPA", "w"), ("MNA", "w"), ("MSA", "w"), ("CIA", "w"), ("CLA", "w"), ("CBP", "w"),
                      ("RBA", "l"), ("RFA", "l"), ("RR1", "l"), ("LM", "d")]:
        lit = f"{schematic[name][key]:g}"
        if re.fullmatch(r"\d{1,3}", lit) and int(lit) <= 100:
            continue                  # small integers occur as generator arguments (viagate 100, nf 2)
        assert not re.search(r"(?<![\d.])" + re.escape(lit) + r"(?![\d.])", script), (name, lit)


def test_area_and_pins(built, texts):
    x0, y0, x1, y1 = built.bbox_um
    assert built.area_mm2 == pytest.approx((x1 - x0) * (y1 - y0) * 1e-6)
    assert built.area_mm2 < 0.09          # the driver is 0.21; the chain's budget 0.8 mm2 without pads
    assert PINS <= set(texts)
    for p in PINS:                        # every pin on TopMetal2 (134), as the driver's
        assert any(l == TM2[0] for l, _x, _y in texts[p]), p
    # path A's inputs on the left edge, path B's on the right, at mirrored heights
    for a, b in [("IFP", "IFN"), ("LOP", "LON")]:
        (_, xa, ya), (_, xb, yb) = texts[a][0], texts[b][0]
        assert xa < x0 + 3 and xb > x1 - 3 and (xa, ya) == pytest.approx((-xb, yb))


def test_matched_pairs_are_common_centroid_with_dummies(built, info, schematic):
    inst = _instances(built.gds)
    for a, b in PAIRS:
        rows, nf = info[f"rows_{a}"]
        assert rows % 2 == 0 and rows * nf == schematic[a]["ng"] == schematic[b]["ng"]
        pa = [(x, y) for n, x, y in inst if n.startswith(f"{a}_r")]
        pb = [(x, y) for n, x, y in inst if n.startswith(f"{b}_r")]
        assert len(pa) == len(pb) == rows
        ca = (sum(x for x, _ in pa) / rows, sum(y for _, y in pa) / rows)
        cb = (sum(x for x, _ in pb) / rows, sum(y for _, y in pb) / rows)
        assert ca == pytest.approx(cb, abs=1e-3) and ca[0] == pytest.approx(0.0, abs=1e-3)
        # each row holds one unit of each device, A left in even rows, right in odd ones
        for y in sorted({y for _, y in pa}):
            xa = [x for x, yy in pa if yy == y]
            xb = [x for x, yy in pb if yy == y]
            assert len(xa) == len(xb) == 1 and xa[0] == pytest.approx(-xb[0])
        # and a dummy at both ends of every row
        tag = {"MPA": "P", "MNA": "N", "MSA": "S"}[a]
        dl = [n for n, _, _ in inst if n.startswith(f"DUM{tag}_L")]
        dr = [n for n, _, _ in inst if n.startswith(f"DUM{tag}_R")]
        assert len(dl) == len(dr) == rows


def test_paths_are_mirror_images(built, info):
    """Everything beside the core (caps, resistors, OTA, the IF/LO and gate routes) of path B is the exact
    mirror of path A's; the only differences: the A1/A2 exits on their join tracks (Metal4, Via3, inside
    the join band) and TopMetal2 (power straps and the one-sided VDD/VSS/IB/RFO pins)."""
    x0 = info["core_half_width"][0]
    ych, ytop, uE = info["side_window"]
    j0, j1 = info["join_band"]
    sym = layout.mirror_symmetry_x(built.gds, built.cell, x0, uE, ych, ytop)
    assert sym["126/0"][0] > 1000 and sym["67/0"][0] > 1000 and sym["8/0"][0] > 50 and sym["5/0"][0] > 5
    for lay, (area, xor, bb) in sym.items():
        if lay == "134/0":
            continue
        if lay in ("50/0", "49/0"):
            assert xor == 0 or (bb[1] >= j0 - 1e-6 and bb[3] <= j1 + 1e-6), (lay, bb)
            continue
        assert xor == 0, f"layer {lay}: the two paths differ by {xor} um2 at {bb}"


def test_guard_rings_enclose_every_mos_group(built):
    r = layout.guard_ring_check(built.gds, built.cell)
    assert r.passed, r.summary()
    assert len(r.groups) >= 4           # the core arrays, both OTA rows, the bias row


def test_drc_clean_with_the_full_deck(drc_result):
    assert drc_result.passed, drc_result.summary()
    assert drc_result.total == 0 and not drc_result.reason and drc_result.rules_checked > 800
    assert "extra rules (sg13g2_maximal)" in drc_result.groups_ran and "antenna" in drc_result.groups_ran
    assert drc_result.groups_skipped == ["density/fill (only on a finished tile)"]


def test_lvs_clean(lvs_result, schematic):
    assert lvs_result.passed, lvs_result.summary()
    assert lvs_result.devices == len(schematic) and lvs_result.status_line == "PASS"
    # the dummies: one nmos group on VSS (LO pair and switches), one pmos group on VDD (IF pair)
    assert {(d.model, d.net) for d in lvs_result.dummies} == {("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")}
    assert any("tied-off dummies" in n for n in lvs_result.notes)


def test_only_tied_off_dummies_are_accepted():
    text = ("M$1 VSS VSS VSS VSS sg13_lv_nmos L=0.13u W=40u AS=1p\n"
            "M$2 VDD VDD VDD VDD sg13_lv_pmos L=0.13u W=60u\n+ PS=1u\n"
            "M$3 OUT OUT OUT OUT sg13_lv_nmos L=0.13u W=5u\n"          # on a signal net: not a dummy
            "M$4 VSS VSS A1 VSS sg13_lv_nmos L=0.13u W=5u\n"           # one terminal elsewhere
            "M$5 \\$7 \\$7 \\$7 \\$7 sg13_lv_nmos L=0.13u W=5u\n")      # an unnamed net
    d = lvs.tied_dummies(text, {"VSS", "VDD"})
    assert [(x.name, x.net, x.w_um, x.l_um) for x in d] == [("M$1", "VSS", 40, 0.13), ("M$2", "VDD", 60, 0.13)]
    assert d[0].cdl(1) == "MKERF_DUMMY1 VSS VSS VSS VSS sg13_lv_nmos w=40u l=0.13u ng=1 m=1"


# ---------------------------------------------------------------- planted faults
def test_fault_if_inputs_shorted_fails_lvs(built, texts, tmp_path):
    """IFP and IFN joined by a TopMetal2 loop outside the block (so that nothing else is touched)."""
    x0, y0, x1, y1 = built.bbox_um
    (_, xp, yp), (_, xn, yn) = texts["IFP"][0], texts["IFN"][0]
    ops = [{"op": "add", "layer": list(TM2), "box": b} for b in (
        [x0 - 5.0, yp - 1.0, xp + 0.5, yp + 1.0],          # stub from the IFP pin route out of the block
        [x1 + 5.0, yn - 1.0, xn - 0.5, yn + 1.0],
        [x0 - 5.0, y0 - 5.0, x0 - 3.0, yp + 1.0],          # down the left side, under, up the right side
        [x0 - 5.0, y0 - 5.0, x1 + 5.0, y0 - 3.0],
        [x1 + 3.0, y0 - 5.0, x1 + 5.0, yn + 1.0])]
    bad = tmp_path / "short.gds"
    layout.edit_gds(built.gds, bad, built.cell, ops)
    r = _lvs(bad, tmp_path / "lvs")
    assert not r.passed
    assert any("IFP" in m or "IFN" in m for m in r.mismatches), r.summary()


def test_fault_metal_spacing_cut_below_its_rule_fails_drc(built, info, drc_result, tmp_path):
    """A 0.10 um slit cut 1 um deep into path A's inner bus (Metal2; rule M2.b: 0.21 um)."""
    assert drc_result.passed
    u0, u1, y = info["bus_pin_left"]        # y: beside the rung between the LO and IF pairs, no stripe there
    bad = tmp_path / "slit.gds"
    cut = layout.edit_gds(built.gds, bad, built.cell, [{"op": "cut", "layer": list(M2), "box": [u0 - 0.5, y, u0 + 1.0, y + 0.10]}])
    assert cut[0] == pytest.approx(0.10, abs=0.02)
    r = drc.run_drc(bad, built.cell, tmp_path / "drc")
    assert not r.passed and not r.reason
    assert r.counts.get("M2.b", 0) >= 1, r.summary()
    assert set(r.counts) == {"M2.b"}, r.summary()


def test_fault_open_net_fails_lvs(built, info, tmp_path):
    """Path A's net A1 opened: its join under the core (Metal4) cut at the axis; the left bus (IF/LO/
    switch units of the even rows) and the right bus (odd rows) become two nets."""
    x0, x1, y0, y1 = info["join_a"]
    bad = tmp_path / "open.gds"
    cut = layout.edit_gds(built.gds, bad, built.cell, [{"op": "cut", "layer": list(M4), "box": [-0.5, y0 - 0.1, 0.5, y1 + 0.1]}])
    assert cut[0] == pytest.approx(1.0 * (y1 - y0), rel=0.01)
    r = _lvs(bad, tmp_path / "lvs")
    assert not r.passed
    assert any(re.search(r"\bA1\b", m) for m in r.mismatches), r.summary()


MISSIZED = "mixer_switch_pair_drawn_narrower.patch"


def test_fault_missized_key_device_fails_lvs(schematic, tmp_path):
    """The switch pair drawn 10 % narrower than the schematic (both units of a common-centroid pair
    must match, so the fault sizes both)."""
    w = schematic["MSA"]["w"]
    # the width the patch draws, read from the patch: 90 % of the schematic's, the same for both devices
    drawn = dict(re.findall(r"^\+dict set DEV\((MS[AB])\) w (\S+)$", damage.fault_file(MISSIZED).read_text(), re.M))
    assert sorted(drawn) == ["MSA", "MSB"] and drawn["MSA"] == drawn["MSB"], drawn
    bad_w = float(drawn["MSA"])
    assert bad_w == pytest.approx(0.9 * w, rel=1e-9), f"the patch draws {bad_w}, 90 % of the schematic's {w} is {0.9 * w:g}"
    # deliberate test bug (tests/faults/mixer_switch_pair_drawn_narrower.patch): MSA and MSB drawn narrower
    b = damage.patched_build(BLOCK, MISSIZED, tmp_path, blocks=COPY)
    r = _lvs(b.gds, tmp_path / "lvs")
    assert not r.passed
    for dev in ("MSA", "MSB"):
        line = [m for m in r.mismatches if m.startswith(f"device {dev} ")]
        assert line and f"W layout {bad_w:g} vs schematic {w:g}" in line[0], r.summary()


def test_fault_core_without_guard_ring_fails_ring_check(info, tmp_path):
    # deliberate test bug (tests/faults/mixer_core_without_ring.patch): the core's p+ ladder drawn as Metal1 only
    b = damage.patched_build(BLOCK, "mixer_core_without_ring.patch", tmp_path, blocks=COPY)
    r = layout.guard_ring_check(b.gds, b.cell)
    assert not r.passed
    # the IF pair's two halves (pmos: their own rings are n+, not substrate ties), unit and dummy fingers
    # of every row, are the groups left without a p+ ring; the nmos arrays keep their generator rings
    rows, nf = info["rows_MPA"]
    assert sorted(g["gates"] for g in r.unringed) == [rows * (nf + 2)] * 2
    left, right = sorted(r.unringed, key=lambda g: g["bbox_um"][0])
    assert left["bbox_um"][0] == pytest.approx(-right["bbox_um"][2]) and left["bbox_um"][1] == pytest.approx(right["bbox_um"][1])


def test_layout_follows_a_changed_schematic(schematic, tmp_path):
    """A planted copy of design/ whose switch pair has 8 more fingers (same finger width): the script
    re-plans the rows from the new netlist, and the layout still passes LVS."""
    root = tmp_path / "design"
    shutil.copytree(layout.DESIGN, root, ignore=shutil.ignore_patterns("benches"))
    sch = root / BLOCK / f"{BLOCK}.sch"
    ng = schematic["MSA"]["ng"] + 8
    w = schematic["MSA"]["w"] / schematic["MSA"]["ng"] * ng
    text = sch.read_text()
    for dev in ("MSA", "MSB"):
        text, n = re.subn(r"(name=" + dev + r"\n(?:[^}]*?\n)?)w=[^\n]*\n(ng=)[^\n]*\n", rf"\g<1>w={w:g}u\n\g<2>{ng}\n", text)
        assert n == 1, dev
    sch.write_text(text)
    b = layout.build(BLOCK, out_dir=tmp_path / "build", design_root=root)
    assert f"set DEV(MSA) {{kind nmos model sg13_lv_nmos w {w:.6g} l" in b.params.read_text()
    r = lvs.run_lvs(b.gds, BLOCK, sch, tmp_path / "lvs", design_root=root)
    assert r.passed, r.summary()


# ---------------------------------------------------------------- the LVS reference damaged in a copy
# The block's own GDS against a copy of its LVS reference netlist, damaged two ways; the undamaged copy must
# pass. The size damage is on a pmos (the attenuator's test damages an rppd), on both sides of the
# tolerance. Each run is two deck runs: the tied-off dummies are added to the reference after the first.
RESIZED = ("MMPA", "l", "L")    # IF-pair device MPA, w = 450 um, l = 0.2 um (netlist name, key, line)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return damage.reference_copy(BLOCK, tmp_path_factory.mktemp("ref"))


def test_undamaged_reference_copy_passes_lvs(built, reference, schematic, tmp_path):
    damage.undamaged_copy_passes(built, reference, tmp_path, len(schematic))
    assert len(schematic) == 46


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_past_the_tolerance_fails_lvs(built, reference, side, tmp_path):
    damage.size_past_fails(built, reference, tmp_path, *RESIZED, side)


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_inside_the_tolerance_passes_lvs(built, reference, side, tmp_path):
    damage.size_inside_passes(built, reference, tmp_path, *RESIZED[:2], side)


def test_reference_with_lop_lon_swapped_fails_lvs(built, reference, tmp_path):
    # the P and N of the LO pair: the swap that the block's symmetry would hide
    damage.swap_fails(built, reference, tmp_path, "LOP", "LON")


def test_damaged_references_are_checked_against_the_drc_clean_gds(built, drc_run):
    damage.same_gds_as_drc(built, drc_run)