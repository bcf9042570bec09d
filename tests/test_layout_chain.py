"""The chain's top cell laid out whole (design/chain/layout/chain.tcl): the three block layouts, each built
by kerf.layout from its own script and reused as built, placed and routed with the IREF splitter; area
measured from the layout (also through the engine's `layout` bench: spec figure area_mm2), pins on
TopMetal2 at the edge, the kit's full DRC deck (density/fill excluded), LVS against chain.sch through the
hierarchy (every device of every block compared) and the port order, the guard-ring check, the RF and IF
routing; a planted fault (the mixer RFO -> driver RFIN line left out, a patch of tests/faults/ applied to a
copy of design/) that LVS must catch; and the chain's LVS reference damaged in a copy (the splitter's MN1
just past / just inside the size tolerance, IFP and IFN swapped), which LVS alone must catch: the GDS is the
chain's own, whose DRC is clean in this module.

One DRC run and one LVS run are shared by the module; the planted fault is built from a copy of design/
(the three blocks built again there) and runs LVS once more; the damaged references run LVS six times
(undamaged, two sizes past, two inside, the swap)."""

from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

import damage
from kerf import drc, layout, lvs
from kerf import spec as S
from kerf.engine import Engine

BLOCK = "chain"
SCH = layout.DESIGN / BLOCK / f"{BLOCK}.sch"
PORTS = ["VDD", "VSS", "IFP", "IFN", "LOP", "LON", "RFOUT", "B0", "B1", "B2", "IREF"]     # chain.sym's order
PINS = set(PORTS)
INSTANCES = {"xatt": "attenuator", "xmix": "mixer", "xdrv": "driver"}


@pytest.fixture(scope="module")
def built():
    return layout.build(BLOCK)


@pytest.fixture(scope="module")
def info(built):
    return layout.script_info(built)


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


# ---------------------------------------------------------------- built from the blocks
_CELLS = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell(sys.argv[2])
insts = [[ly.cell(i.cell_index).name, i.property(61)] for i in top.each_inst()]
diff = {}
for b, src in json.loads(sys.argv[3]).items():
    o = db.Layout(); o.read(src)
    for li in o.layer_indexes():
        info = o.get_info(li)
        l2 = ly.find_layer(info)
        r1 = db.Region(o.cell(b).begin_shapes_rec(li))
        r2 = db.Region(ly.cell(b).begin_shapes_rec(l2)) if l2 is not None else db.Region()
        x = r1 ^ r2
        if not x.is_empty():
            diff.setdefault(b, []).append(str(info))
json.dump({"insts": insts, "diff": diff}, sys.stdout)
"""


def test_built_from_the_blocks_own_layouts(built):
    text = built.params.read_text()
    for inst, blk in INSTANCES.items():
        assert f"set DEV({inst}) {{kind block model {blk} " in text
        assert f"set BLK({blk}) " in text and f"set PINS({blk}) " in text
    # the splitter's sizes come from the schematic too
    assert "set DEV(MP1) {kind pmos model sg13_lv_pmos w 40 l 1 m 1 ng 4 nets {IB_MIX PB VDD VDD}}" in text
    # each block is its own build, reused (cached) and placed unchanged
    blocks = {b: layout.build(b) for b in INSTANCES.values()}
    assert all(b.cached for b in blocks.values())
    r = layout._kpy(_CELLS, built.gds, BLOCK, json.dumps({b: str(x.gds) for b, x in blocks.items()}))
    assert {i: c for c, i in r["insts"] if i in INSTANCES} == INSTANCES
    assert r["diff"] == {}, r["diff"]


def test_area_is_the_bounding_box(built):
    """The area row's value (whether it meets its limit is the list of what is not met)."""
    x0, y0, x1, y1 = built.bbox_um
    assert built.area_mm2 == pytest.approx((x1 - x0) * (y1 - y0) * 1e-6)
    # it holds the three blocks (their areas alone are about 0.31 mm2)
    assert built.area_mm2 > sum(layout.build(b).area_mm2 for b in INSTANCES.values())


def test_engine_measures_the_area_figure_from_the_layout(built):
    fig = S.load().figure("area_mm2")
    r = Engine(progress=False).evaluate([fig])[0]
    assert r.corners["tt"].ok, r.reason
    assert r.corners["tt"].value == pytest.approx(built.area_mm2, rel=1e-9)
    assert r.passed == fig.limit.passes(built.area_mm2)


def test_engine_says_why_a_layout_cannot_be_built(tmp_path):
    root = tmp_path / "design"
    shutil.copytree(layout.DESIGN, root, ignore=shutil.ignore_patterns("layout"))
    fig = S.load().figure("area_mm2")
    r = Engine(design_root=root, progress=False).evaluate([fig])[0]
    assert not r.passed
    assert "the layout of block 'chain' cannot be built" in r.error and "layout script not found" in r.error, r.error


def test_pins_on_topmetal2_at_the_edge(built):
    x0, y0, x1, y1 = built.bbox_um
    got = layout.top_shapes(built.gds, BLOCK, [(134, 0)])
    texts = [t for t in got["texts"] if t[1:3] == [134, 25]]
    assert {t[0] for t in texts} == PINS
    boxes = got["134/0"]
    for name, _, _, x, y in texts:
        assert min(x - x0, x1 - x, y - y0, y1 - y) <= 1.5, (name, x, y)
        assert any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in boxes), f"{name} is not on a TopMetal2 shape"


def test_guard_rings(built):
    r = layout.guard_ring_check(built.gds, BLOCK)
    assert r.passed, r.summary()


def test_drc_clean_with_the_full_deck(drc_result):
    assert drc_result.passed, drc_result.summary()
    assert drc_result.total == 0 and drc_result.rules_checked > 800
    assert "antenna" in drc_result.groups_ran
    assert drc_result.groups_skipped == ["density/fill (only on a finished tile)"]


def test_lvs_clean_through_the_hierarchy(lvs_result):
    r = lvs_result
    assert r.passed, r.summary()
    # every device of every block and the splitter's five: nothing is a black box
    ref = lvs.parse_cdl(lvs.flatten_cdl(lvs.lvs_netlist(SCH, r.run_dir / "xschem2")), str(SCH),
                        lvs.load_spiral_table())
    assert r.devices == len(ref) == 128
    assert sum(1 for n in ref if n.upper().startswith(("XATT/", "XMIX/", "XDRV/"))) == 123
    db = lvs.read_lvsdb(r.run_dir / f"{BLOCK}.lvsdb")
    assert [c for c in db["circuits"]] == [[BLOCK, BLOCK.upper(), "Match"]]      # flat: no sub-circuit left
    assert {p[1] for p in db["pins"] if p[2] == "Match"} == PINS
    assert any("hierarchy" in n for n in r.notes)
    assert len(r.dummies) == 2                                                   # the mixer's tied-off dummies


_COVERED = r"""
import json, sys
import klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
top = ly.cell(sys.argv[2])
l, d = json.loads(sys.argv[3])
box = db.Region(db.DBox(*json.loads(sys.argv[4])).to_itype(ly.dbu))
r = db.Region(top.shapes(ly.find_layer(l, d))).merged()
json.dump((box - r).is_empty(), sys.stdout)
"""


def test_rf_line_is_short_and_on_topmetal2(built, info):
    mx1, dx0, y0, y1 = info["rf_line"]
    assert 0 < dx0 - mx1 < 50                        # the gap between mixer and driver, um
    # the whole span between the two blocks is covered by the top cell's TopMetal2 (merged)
    assert layout._kpy(_COVERED, built.gds, BLOCK, json.dumps([134, 0]), json.dumps([mx1, y0, dx0, y1]))


def test_if_and_lo_routes_are_mirror_images(info):
    a, b = info["if_IFP"], info["if_IFN"]
    assert a[0] == pytest.approx(-b[0]) and a[2] == pytest.approx(-b[2])
    assert a[1] == pytest.approx(b[1]) and a[3] == pytest.approx(b[3])
    # the mixer sits on the axis, the attenuator's outputs at mirrored x
    mx0, _, mx1, _ = info["mixer_bbox"]
    ax0, _, ax1, _ = info["attenuator_bbox"]
    assert mx0 == pytest.approx(-mx1) and ax0 == pytest.approx(-ax1)


# ---------------------------------------------------------------- planted fault
# The copy of design/ holds what the chain's build reads: the chain, its three blocks (built again from the
# copy) and the spiral symbol their schematics call (spiral/spiral.sym; kerf.plant.copy_design copies only
# design/'s own files besides the folders named).
COPY = ["attenuator", "mixer", "driver", "chain", "spiral"]


def test_planted_open_rf_line_fails_lvs(tmp_path):
    # deliberate test bug (tests/faults/chain_rf_line_open.patch): the mixer RFO -> driver RFIN line left out
    b = damage.patched_build(BLOCK, "chain_rf_line_open.patch", tmp_path, blocks=COPY)
    r = lvs.run_lvs(b.gds, BLOCK, SCH, tmp_path / "lvs")
    assert not r.passed
    assert any("RFI" in m for m in r.mismatches), r.mismatches


# ---------------------------------------------------------------- the LVS reference damaged in a copy
# The chain's own GDS against a copy of its LVS reference netlist (hierarchical: .subckt chain calling the
# attenuator, mixer and driver subcircuits, flattened by kerf.lvs), damaged two ways; the undamaged copy must
# pass. The size damage is on the nmos of the chain's own IREF splitter (the blocks' tests damage their own
# devices), on both sides of the tolerance.
RESIZED = ("MMN1", "w", "W")    # splitter nmos MN1, w = 8 um, ng = 2 (netlist name, key, line)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return damage.reference_copy(BLOCK, tmp_path_factory.mktemp("ref"))


def test_undamaged_reference_copy_passes_lvs(built, reference, tmp_path):
    r = damage.undamaged_copy_passes(built, reference, tmp_path, 128)
    assert r.ports == PORTS


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_past_the_tolerance_fails_lvs(built, reference, side, tmp_path):
    damage.size_past_fails(built, reference, tmp_path, *RESIZED, side)


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_inside_the_tolerance_passes_lvs(built, reference, side, tmp_path):
    damage.size_inside_passes(built, reference, tmp_path, *RESIZED[:2], side)


def test_reference_with_ifp_ifn_swapped_fails_lvs(built, reference, tmp_path):
    # the P and N of the IF input pair, two pins drawn as mirror images
    damage.swap_fails(built, reference, tmp_path, "IFP", "IFN")


def test_damaged_references_are_checked_against_the_drc_clean_gds(built, drc_run):
    damage.same_gds_as_drc(built, drc_run)