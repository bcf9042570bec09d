"""The 24 GHz driver layout: built by Magic from design/driver/layout/driver.tcl (device sizes from the
schematic, spiral geometry from design/spirals.yaml), checked with the kit's KLayout DRC (full deck
minus density), LVS against the xschem schematic (spirals as the deck's inductor device), and the
guard-ring check; planted faults made by each test on copies (a patch of tests/faults/ applied to a copy of
design/, or a copy whose spirals.yaml has drifted), each of which must fail its check; and the block's LVS
reference damaged in a copy (one device's size just past / just inside the tolerance, two ports swapped),
which LVS alone must catch: the GDS is the block's own, whose DRC is clean in this module.

One DRC run is shared by the module (about 30 s); each LVS run takes about 6 s."""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest
import yaml

import damage
from kerf import drc, layout, lvs
from hand.spiral import load_spirals

BLOCK = "driver"
SCH = layout.DESIGN / BLOCK / f"{BLOCK}.sch"
SPIRALS = load_spirals(layout.DESIGN / "spirals.yaml")
# schematic instance -> spirals.yaml entry (driver.sch)
SPIRAL_OF = {"LIN": "L_DRV_IN", "LD2": "L_DRV_D2", "LX2": "L_DRV_X2", "LRES": "L_RES", "LO": "L_DRV_OUT"}
# a copy of design/ for a planted layout fault holds these blocks: the driver and the spiral symbol that
# driver.sch instantiates (without it xschem netlists no spiral and the script stops on LIN)
COPY = [BLOCK, "spiral"]


@pytest.fixture(scope="module")
def built():
    return layout.build(BLOCK)


@pytest.fixture(scope="module")
def drc_result(built, tmp_path_factory):
    """The kit's full DRC deck on the built GDS, once per module: (result, sha256 of the GDS it checked)."""
    digest = damage.sha256(built.gds)
    return drc.run_drc(built.gds, built.cell, tmp_path_factory.mktemp("drc") / "run"), digest


@pytest.fixture(scope="module")
def lvs_result(built, tmp_path_factory):
    return lvs.run_lvs(built.gds, BLOCK, SCH, tmp_path_factory.mktemp("lvs") / "run")


def _patched_lvs(tmp_path: Path, fault: str) -> lvs.LvsResult:
    """LVS against the schematic of the layout drawn from a copy of design/ with tests/faults/<fault>."""
    b = damage.patched_build(BLOCK, fault, tmp_path, blocks=COPY)
    return lvs.run_lvs(b.gds, BLOCK, SCH, tmp_path / "lvs")


# ---------------------------------------------------------------- the real block
def test_layout_is_built_from_the_schematic_and_the_spiral_yaml(built):
    text = built.params.read_text()
    assert built.devices == 21
    assert "set DEV(M4) {kind nmos model sg13_lv_nmos w 250 l 0.13 m 1 ng 100 nets {OD X2 VSS VSS}}" in text
    assert "set DEV(CX2) {kind cap_cmim model cap_cmim w 44.7 l 44.7 m 1 nets {NX2 VSS}}" in text
    for inst, model in SPIRAL_OF.items():
        g = SPIRALS[model]
        line = next(ln for ln in text.splitlines() if ln.startswith(f"set DEV({inst}) "))
        assert f"model {model} " in line
        assert f" w {g.width_um:g} s {g.space_um:g} d {round(g.d_in_um, 4):g} dout {g.d_out_um:g} turns {g.turns} " in line


def test_area_and_pins(built):
    x0, y0, x1, y1 = built.bbox_um
    assert built.area_mm2 == pytest.approx((x1 - x0) * (y1 - y0) * 1e-6)
    assert built.area_mm2 < 0.25
    texts = {t[0] for t in layout.top_shapes(built.gds, built.cell, [])["texts"]}
    assert {"VDD", "VSS", "RFIN", "RFOUT", "IBIAS"} <= texts
    # the port order the layout states (driver.tcl's PORTS, Magic's indices read back) is the symbol's
    assert built.ports == ["VDD", "VSS", "RFIN", "RFOUT", "IBIAS"]


def test_guard_rings_enclose_every_mos_group(built):
    r = layout.guard_ring_check(built.gds, built.cell)
    assert r.passed, r.summary()
    # stage 1, stage 2 (M4, M3), MP2, and the bias nmos and pmos stacks
    assert len(r.groups) >= 4


def test_drc_clean_with_the_full_deck(drc_result):
    r, _ = drc_result
    assert r.passed, r.summary()
    assert r.total == 0 and r.rules_checked > 800
    assert "antenna" in r.groups_ran


def test_lvs_clean(lvs_result):
    assert lvs_result.passed, lvs_result.summary()
    assert lvs_result.devices == 21 and lvs_result.status_line == "PASS"
    assert lvs_result.ports == ["VDD", "VSS", "RFIN", "RFOUT", "IBIAS"]


def test_spirals_are_extracted_as_inductors_with_the_yaml_geometry(lvs_result):
    db = lvs.read_lvsdb(lvs_result.run_dir / f"{BLOCK}.lvsdb")
    found = {}
    for d in db["devices"]:
        if d["class"].lower() == "inductor":
            assert d.get("layout") and d.get("ref"), d
            found[d["ref"].upper()] = d["lp"]
    assert set(found) == set(SPIRAL_OF)
    for inst, lp in found.items():
        g = SPIRALS[SPIRAL_OF[inst]]
        assert int(round(lp["nr_r"])) == g.turns
        assert lp["w"] == pytest.approx(g.width_um, rel=5e-3)
        n = g.turns
        assert lp["d"] + 2 * (n - 1) * lp["s"] + 2 * n * lp["w"] == pytest.approx(g.d_out_um, rel=5e-3)
        assert lp["s"] == pytest.approx(g.space_um, rel=0.05)


# ---------------------------------------------------------------- planted faults
def test_fault_m4_with_fewer_fingers_fails_lvs(tmp_path):
    # deliberate test bug (tests/faults/driver_m4_fewer_fingers.patch): M4 drawn with 90 fingers, W 225 um
    r = _patched_lvs(tmp_path, "driver_m4_fewer_fingers.patch")
    assert not r.passed
    bad = [m for m in r.mismatches if m.startswith("device M4 ")]
    assert bad and "fingers layout 90 vs schematic ng=100" in bad[0] and "W layout 225" in bad[0]


def test_fault_m4_with_another_width_fails_lvs(tmp_path):
    # deliberate test bug (tests/faults/driver_m4_drawn_narrower.patch): M4 drawn 240 um wide
    r = _patched_lvs(tmp_path, "driver_m4_drawn_narrower.patch")
    assert not r.passed
    assert any(m.startswith("device M4 ") and "W layout 240 vs schematic 250" in m for m in r.mismatches)


def test_fault_spiral_with_another_diameter_fails_lvs(tmp_path):
    # deliberate test bug (tests/faults/driver_lres_smaller_diameter.patch): LRES drawn with inner diameter 50 um
    r = _patched_lvs(tmp_path, "driver_lres_smaller_diameter.patch")
    assert not r.passed
    bad = [m for m in r.mismatches if m.startswith("device LRES ")]
    assert bad and "outer diameter layout 86.2" in bad[0]
    # the deck's own 5 % comparison of d catches this one too
    assert r.status_line == "FAIL"


def test_fault_spiral_with_another_turn_count_fails_lvs(tmp_path):
    # deliberate test bug (tests/faults/driver_lres_one_turn.patch): LRES drawn with 1 turn
    r = _patched_lvs(tmp_path, "driver_lres_one_turn.patch")
    assert not r.passed
    assert any(m.startswith("device LRES ") and "turns layout 1 vs spirals.yaml 2" in m for m in r.mismatches)


def test_fault_spiral_yaml_drifted_from_the_layout_fails_lvs(built, tmp_path):
    """The model side moves (spirals.yaml edited) while the layout stays: LVS of the real GDS fails."""
    root = tmp_path / "design"
    shutil.copytree(layout.DESIGN, root)
    doc = yaml.safe_load((root / "spirals.yaml").read_text())
    for e in doc["spirals"]:
        if e["name"] == "L_DRV_OUT":
            e["d_out_um"] = 120
    (root / "spirals.yaml").write_text(yaml.safe_dump(doc))
    r = lvs.run_lvs(built.gds, BLOCK, root / BLOCK / f"{BLOCK}.sch", tmp_path / "lvs", design_root=root)
    assert not r.passed
    assert any(m.startswith("device LO ") and "vs spirals.yaml 120" in m for m in r.mismatches)


def test_fault_stage2_without_guard_ring_fails_ring_check(tmp_path):
    # deliberate test bug (tests/faults/driver_stage2_without_ring.patch): stage 2 drawn without its p+ ring
    b = damage.patched_build(BLOCK, "driver_stage2_without_ring.patch", tmp_path, blocks=COPY)
    r = layout.guard_ring_check(b.gds, b.cell)
    assert not r.passed and len(r.unringed) >= 1


# ---------------------------------------------------------------- the LVS reference damaged in a copy
# The block's own GDS against a copy of its LVS reference netlist, damaged two ways; the undamaged copy must
# pass. The size damage is on a MIM capacitor (the attenuator's tests damage an rppd), on both sides of the
# tolerance.
RESIZED = ("CCC", "w", "w")     # coupling capacitor CC (D2 - X2), w = 37.4 um (netlist name, key, line)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return damage.reference_copy(BLOCK, tmp_path_factory.mktemp("ref"))


def test_undamaged_reference_copy_passes_lvs(built, reference, tmp_path):
    damage.undamaged_copy_passes(built, reference, tmp_path, 21)


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_past_the_tolerance_fails_lvs(built, reference, side, tmp_path):
    damage.size_past_fails(built, reference, tmp_path, *RESIZED, side)


@pytest.mark.parametrize("side", [+1, -1], ids=["larger", "smaller"])
def test_reference_size_just_inside_the_tolerance_passes_lvs(built, reference, side, tmp_path):
    damage.size_inside_passes(built, reference, tmp_path, *RESIZED[:2], side)


def test_reference_with_rfin_rfout_swapped_fails_lvs(built, reference, tmp_path):
    # the block's input and output (it is single-ended: the one pair of signal ports)
    damage.swap_fails(built, reference, tmp_path, "RFIN", "RFOUT")


def test_damaged_references_are_checked_against_the_drc_clean_gds(built, drc_result):
    damage.same_gds_as_drc(built, drc_result)