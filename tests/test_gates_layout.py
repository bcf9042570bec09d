"""Every layout gate at its limit: for each check a case just past its limit, which must fail, and one just
inside it, which must pass, so that loosening a limit (or dropping a condition) makes a test fail.

- LVS size comparison (kerf.lvs.compare, SIZE_REL, the kit deck's own 1e-6 of the mean): MOS W and L, rppd w
  and l, on a synthetic LVS database of the shape read_lvsdb returns, each side; the same edge on the real
  deck is in each block's layout tests (its LVS reference damaged just past and just inside); and the
  attenuator with one device drawn the smallest step the generator can draw off its size (a patch of
  tests/faults/ applied to a copy of design/).
- Spiral comparison (kerf.lvs.spiral_problems, SPIRAL_REL, SPIRAL_S_REL, turns exact): width, outer diameter,
  space and turns, each side.
- Guard rings (kerf.layout.guard_ring_check): the attenuator's leg P ring without its contacts, without its
  Metal1, with a contact-free stretch just longer / just shorter than RING_CONT_GAP_UM, with its Metal1 cut
  through / only narrowed; the edits are boxes on the ring's own four sides (top-cell Activ/pSD), nothing else.
- DRC (M1.b) is in tests/test_layout.py (test_fault_a_metal1_spacing_fails_drc at 0.17 um,
  test_metal1_at_the_spacing_rule_passes_drc at 0.18 um).

The cases are built from the named limits; test_gate_limits_are_the_stated_ones pins their values, so that
loosening a limit is a visible change of this file.
"""

from __future__ import annotations

from pathlib import Path

import pytest

import damage
from kerf import layout, lvs

BLOCK = "attenuator"
SCH = layout.DESIGN / BLOCK / f"{BLOCK}.sch"
M1, ACTIV, PSD, CONT = (8, 0), (1, 0), (14, 0), (6, 0)

OVER, UNDER = 1.2, 0.8          # just past / just inside a relative limit: 1.2 and 0.8 times it
SIDES = [+1, -1]                # layout larger / smaller than the reference


def test_gate_limits_are_the_stated_ones():
    # the limits as agreed: W/L 1e-6 of the mean (the kit deck's own, KLayout's default: a tolerance of ours
    # looser than it would never act), spiral width and outer diameter 0.5 %, spiral space 5 % (the kit deck's
    # own), turns exact, at most 2 um of guard ring without a contact
    assert lvs.SIZE_REL == 1e-6 and not hasattr(lvs, "SIZE_ABS_UM")
    assert lvs.SPIRAL_REL == 0.005 and lvs.SPIRAL_S_REL == 0.05
    assert layout.RING_CONT_GAP_UM == 2.0


# ---------------------------------------------------------------- LVS: W/L of a matched device pair
def _db(dev: dict) -> dict:
    """A matched one-device, one-net circuit as read_lvsdb returns it."""
    return {"circuits": [["blk", "BLK", "Match"]], "pins": [["A", "A", "Match"]],
            "nets": [["A", "A", "Match"]], "devices": [dev]}


def _mos(W: float, L: float) -> tuple[dict, dict]:
    """(LVS database, reference devices) of an 80-finger nmos W=400 L=0.13 drawn with W, L."""
    dev = {"layout": "$1", "ref": "M1", "status": "Match", "class": "sg13_lv_nmos", "fingers": 80,
           "lp": {"L": L, "W": W, "AS": 76.9, "AD": 76.9, "PS": 436.5, "PD": 436.5, "rfmode": 0.0},
           "rp": {"L": 0.13, "W": 400.0, "AS": 0.0, "AD": 0.0, "PS": 0.0, "PD": 0.0, "rfmode": 0.0}}
    ref = {"M1": {"kind": "nmos", "model": "sg13_lv_nmos", "nets": ["A", "A", "A", "A"], "w": 400.0, "l": 0.13,
                  "m": 1, "ng": 80}}
    return _db(dev), ref


def _rppd(w: float, l: float) -> tuple[dict, dict]:
    """(LVS database, reference devices) of an rppd w=2 l=2.8 drawn with w, l."""
    dev = {"layout": "$2", "ref": "R1", "status": "Match", "class": "rppd", "fingers": 1,
           "lp": {"w": w, "l": l, "ps": 0.0, "b": 0.0, "m": 1.0},
           "rp": {"w": 2.0, "l": 2.8, "ps": 0.0, "b": 0.0, "m": 1.0}}
    ref = {"R1": {"kind": "rppd", "model": "rppd", "nets": ["A", "A"], "w": 2.0, "l": 2.8, "m": 1}}
    return _db(dev), ref


SIZE_CASES = [  # (builder, key, schematic value, head of the mismatch line)
    (_mos, "W", 400.0, "device M1 <-> layout $1 (sg13_lv_nmos): "),
    (_mos, "L", 0.13, "device M1 <-> layout $1 (sg13_lv_nmos): "),
    (_rppd, "w", 2.0, "device R1 <-> layout $2 (rppd): "),
    (_rppd, "l", 2.8, "device R1 <-> layout $2 (rppd): "),
]


def _drawn(make, key: str, value: float):
    nominal = {"W": 400.0, "L": 0.13} if make is _mos else {"w": 2.0, "l": 2.8}
    nominal[key] = value
    return make(*nominal.values())


@pytest.mark.parametrize("side", SIDES, ids=["larger", "smaller"])
@pytest.mark.parametrize("make, key, ref, head", SIZE_CASES, ids=[f"{c[0].__name__[1:]}-{c[1]}" for c in SIZE_CASES])
def test_size_just_past_the_tolerance_is_a_mismatch(make, key, ref, head, side):
    v = ref * (1 + side * OVER * lvs.SIZE_REL)
    mm, ndev, nnet = lvs.compare(*_drawn(make, key, v))
    assert mm == [f"{head}{key} layout {v:.10g} vs schematic {ref:.10g}"]
    assert (ndev, nnet) == (0, 1)


@pytest.mark.parametrize("side", SIDES, ids=["larger", "smaller"])
@pytest.mark.parametrize("make, key, ref, head", SIZE_CASES, ids=[f"{c[0].__name__[1:]}-{c[1]}" for c in SIZE_CASES])
def test_size_just_inside_the_tolerance_matches(make, key, ref, head, side):
    v = ref * (1 + side * UNDER * lvs.SIZE_REL)
    mm, ndev, nnet = lvs.compare(*_drawn(make, key, v))
    assert mm == [] and (ndev, nnet) == (1, 1)


def test_exact_sizes_match():
    for make in (_mos, _rppd):
        db, ref = make(*((400.0, 0.13) if make is _mos else (2.0, 2.8)))
        assert lvs.compare(db, ref) == ([], 1, 1)


# The attenuator's switches are drawn by the kit generator with a per-finger width w/ng = 5 um. Magic's
# grid is 0.005 um, but the generator centres every finger on its origin, so the drawn finger width moves
# in steps of 0.01 um: asked for w=400.4 (5.005 per finger) it draws 400.8. The smallest mis-size the grid
# allows is therefore one such step, 80 x 0.01 = 0.8 um = 0.2 % of MB1N's 400 um. An rppd's width is centred
# too (edges at +-w/2 on the 0.005 grid): steps of 0.01 um, 0.05 % of RS0P's 20 um. Both are far past the
# tolerance (1e-6): a layout cannot be drawn inside it and off its size. Each fault is a patch of
# tests/faults/ applied to a copy of design/; the device line must name the device and both sizes.
@pytest.mark.parametrize("fault, device, key, drawn, schematic, step", [
    ("attenuator_mb1n_one_step_wide.patch", "MB1N", "W", 400.8, 400.0, 80 * 0.01),      # 80 fingers, 0.01 um each
    ("attenuator_rs0p_one_step_wide.patch", "RS0P", "w", 20.01, 20.0, 0.01),
])
def test_real_layout_one_grid_step_off_fails_lvs(fault, device, key, drawn, schematic, step, tmp_path):
    # deliberate test bug (tests/faults/<fault>): the device drawn one step of the generator's grid wide
    assert drawn - schematic == pytest.approx(step) and step / schematic > lvs.SIZE_REL
    expect = f"{key} layout {drawn:.10g} vs schematic {schematic:.10g}"
    b = damage.patched_build(BLOCK, fault, tmp_path)
    assert b.magic_drc == 0
    r = lvs.run_lvs(b.gds, BLOCK, SCH, tmp_path / "lvs")
    assert not r.passed
    line = [m for m in r.mismatches if m.startswith(f"device {device} ")]
    assert len(line) == 1 and line[0].endswith(expect), r.summary()


# ---------------------------------------------------------------- LVS: spirals
@pytest.fixture(scope="module")
def spiral():
    """L_RES as the reference side sees it (parse_cdl of a spiral call with design/spirals.yaml)."""
    text = ".subckt t LA LB VSS\nXL1 LA LB VSS L_RES\n.ends t\n"
    sd = lvs.parse_cdl(text, "test", lvs.load_spiral_table())["L1"]
    assert sd["kind"] == "spiral" and sd["turns"] >= 2
    return sd


def _extracted(sd: dict, w: float | None = None, s: float | None = None, dout: float | None = None,
               turns: int | None = None) -> dict:
    """Deck parameters (w, s, d inner, nr_r) of a spiral drawn with the given width, space, outer diameter
    and turns (the others as in sd): d = dout - 2(n-1)s - 2nw, so that each one changes alone."""
    w = sd["w"] if w is None else w
    s = sd["s"] if s is None else s
    dout = sd["dout"] if dout is None else dout
    n = sd["turns"] if turns is None else turns
    return {"w": w, "s": s, "d": dout - 2 * (n - 1) * s - 2 * n * w, "nr_r": float(n)}


def test_spiral_as_drawn_has_no_problem(spiral):
    assert lvs.spiral_problems(_extracted(spiral), spiral) == []


SPIRAL_CASES = [  # (parameter, limit name, head of the problem line)
    ("w", "SPIRAL_REL", "width layout "),
    ("dout", "SPIRAL_REL", "outer diameter layout "),
    ("s", "SPIRAL_S_REL", "space layout "),
]


@pytest.mark.parametrize("side", SIDES, ids=["larger", "smaller"])
@pytest.mark.parametrize("key, limit, head", SPIRAL_CASES, ids=[c[0] for c in SPIRAL_CASES])
def test_spiral_just_past_the_tolerance_is_a_problem(spiral, key, limit, head, side):
    v = spiral[key] * (1 + side * OVER * getattr(lvs, limit))
    p = lvs.spiral_problems(_extracted(spiral, **{key: v}), spiral)
    assert len(p) == 1 and p[0].startswith(head), p
    assert f"{v:.3f}" in p[0]


@pytest.mark.parametrize("side", SIDES, ids=["larger", "smaller"])
@pytest.mark.parametrize("key, limit, head", SPIRAL_CASES, ids=[c[0] for c in SPIRAL_CASES])
def test_spiral_just_inside_the_tolerance_has_no_problem(spiral, key, limit, head, side):
    v = spiral[key] * (1 + side * UNDER * getattr(lvs, limit))
    assert lvs.spiral_problems(_extracted(spiral, **{key: v}), spiral) == []


@pytest.mark.parametrize("side", SIDES, ids=["one_more", "one_less"])
def test_spiral_turns_off_by_one_is_a_problem(spiral, side):
    n = spiral["turns"] + side
    p = lvs.spiral_problems(_extracted(spiral, turns=n), spiral)
    assert p == [f"turns layout {n} vs spirals.yaml {spiral['turns']}"]


def test_spiral_problem_reaches_the_lvs_verdict(spiral):
    # compare() routes a spiral pair to spiral_problems: past the width limit is a mismatch line, inside is a match
    ref = {"L1": spiral}
    for f, want in ((OVER, 1), (UNDER, 0)):
        lp = _extracted(spiral, w=spiral["w"] * (1 + f * lvs.SPIRAL_REL))
        dev = {"layout": "$3", "ref": "L1", "status": "Match", "class": "inductor", "fingers": 1,
               "lp": lp, "rp": _extracted(spiral)}
        mm, ndev, _ = lvs.compare(_db(dev), ref)
        assert len(mm) == want and ndev == 1 - want, mm
        if want:
            assert mm[0].startswith("device L1 <-> layout $3 (spiral L_RES): width layout ")


# ---------------------------------------------------------------- guard rings on the real attenuator
@pytest.fixture(scope="module")
def built():
    return layout.build(BLOCK)


@pytest.fixture(scope="module")
def ring_sides(built):
    """Leg P's p+ guard ring as drawn in the top cell: its four sides (Activ boxes, um), bottom, top,
    left, right. Leg P's ring is the top cell's Activ above the control bus (y > 3 um) within the x range
    of the sides that reach above the control block (y > 10 um), with pSD over it."""
    shapes = layout.top_shapes(built.gds, built.cell, [ACTIV, PSD])
    upper = [b for b in shapes["1/0"] if b[1] > 3.0]
    tall = [b for b in upper if b[3] > 10.0]
    x0, x1 = min(b[0] for b in tall), max(b[2] for b in tall)
    sides = [b for b in upper if b[0] >= x0 - 1e-6 and b[2] <= x1 + 1e-6]
    horiz = sorted((b for b in sides if b[2] - b[0] > b[3] - b[1]), key=lambda b: b[1])
    vert = sorted((b for b in sides if b[2] - b[0] < b[3] - b[1]), key=lambda b: b[0])
    assert len(sides) == 4 and len(horiz) == 2 and len(vert) == 2, sides
    bottom, top = horiz
    left, right = vert
    # a closed band: the horizontal sides span the ring, the vertical ones join them
    assert bottom[0] == left[0] == top[0] and bottom[2] == right[2] == top[2]
    assert left[1] == right[1] == bottom[3] and left[3] == right[3] == top[1]
    # and pSD over it (its corners and centre, the pSD boxes being split otherwise at the corners)
    for b in sides:
        for x, y in ((b[0], b[1]), (b[0], b[3]), (b[2], b[1]), (b[2], b[3]), ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)):
            assert any(p[0] <= x <= p[2] and p[1] <= y <= p[3] for p in shapes["14/0"]), (b, x, y)
    return {"bottom": bottom, "top": top, "left": left, "right": right}


def _ring_check_after(built, tmp_path, ops: list[dict], name: str):
    gds = tmp_path / f"{name}.gds"
    done = layout.edit_gds(built.gds, gds, built.cell, ops)
    return layout.guard_ring_check(gds, built.cell), done


def _only_leg_p_unringed(r) -> str:
    """The check failed on leg P's group alone (571 gate fingers, y > 0); returns the reason it gives."""
    assert not r.passed
    assert len(r.unringed) == 1, r.unringed
    g = r.unringed[0]
    assert g["gates"] == 571 and g["bbox_um"][1] > 0
    assert len(g["why"]) == 1, g
    return g["why"][0]


def test_unchanged_ring_passes(built, ring_sides):
    r = layout.guard_ring_check(built.gds, built.cell)
    assert r.passed, r.summary()


def test_ring_without_contacts_fails(built, ring_sides, tmp_path):
    # every Cont of leg P's ring (top-cell Cont on its four sides) removed; the devices' own contacts
    # (in their generator cells) and the ring's Activ, pSD and Metal1 stay
    ops = [{"op": "cut", "layer": list(CONT), "box": b} for b in ring_sides.values()]
    r, done = _ring_check_after(built, tmp_path, ops, "nocont")
    assert all(a > 0 for a in done), done          # contacts on every side were removed
    why = _only_leg_p_unringed(r)
    assert why.endswith(": no Cont on it"), why


def test_ring_without_metal1_fails(built, ring_sides, tmp_path):
    # the Metal1 over leg P's ring removed (cut on its four sides), nothing else
    ops = [{"op": "cut", "layer": list(M1), "box": b} for b in ring_sides.values()]
    r, done = _ring_check_after(built, tmp_path, ops, "nom1")
    assert all(a > 0 for a in done), done
    why = _only_leg_p_unringed(r)
    assert why.endswith(": no Metal1 on it"), why


def _across_top(ring_sides, length: float, y_from: float | None = None) -> list[float]:
    """A box across the ring's top side (its whole width, or from y_from up), `length` um long, at the
    middle of the side (far from the corners)."""
    x0, y0, x1, y1 = ring_sides["top"]
    xm = round((x0 + x1) / 2, 2)
    return [xm - length / 2, y0 if y_from is None else y_from, xm + length / 2, y1]


def test_ring_with_a_contact_free_stretch_just_past_the_limit_fails(built, ring_sides, tmp_path):
    # the contacts cut over RING_CONT_GAP_UM + 0.1 um of the top side (one row, 0.34 um pitch)
    cut = _across_top(ring_sides, layout.RING_CONT_GAP_UM + 0.1)
    r, done = _ring_check_after(built, tmp_path, [{"op": "cut", "layer": list(CONT), "box": cut}], "contgap_over")
    assert done[0] > 0
    why = _only_leg_p_unringed(r)
    assert why.endswith(f": a stretch longer than {layout.RING_CONT_GAP_UM:g} um without Cont"), why


def test_ring_with_a_contact_free_stretch_just_inside_the_limit_passes(built, ring_sides, tmp_path):
    # RING_CONT_GAP_UM - 0.5 um cut: with the 0.18 um spaces beside it the stretch stays below the limit
    cut = _across_top(ring_sides, layout.RING_CONT_GAP_UM - 0.5)
    r, done = _ring_check_after(built, tmp_path, [{"op": "cut", "layer": list(CONT), "box": cut}], "contgap_under")
    assert done[0] > 0
    assert r.passed, (r.summary(), r.unringed)


def test_ring_with_its_metal1_cut_through_fails(built, ring_sides, tmp_path):
    # Metal1 cut across the whole width of the top side over 0.5 um: Metal1 covers 99.9 % of the ring
    # but no longer runs round it
    cut = _across_top(ring_sides, 0.5)
    r, done = _ring_check_after(built, tmp_path, [{"op": "cut", "layer": list(M1), "box": cut}], "m1cut")
    assert done[0] > 0
    why = _only_leg_p_unringed(r)
    assert why.endswith(": Metal1 on it is no closed loop"), why


def test_ring_with_its_metal1_narrowed_passes(built, ring_sides, tmp_path):
    # the same cut, but a 0.16 um (M1.a) strip left along the side's lower edge: still a closed loop
    cut = _across_top(ring_sides, 0.5, y_from=ring_sides["top"][1] + 0.16)
    r, done = _ring_check_after(built, tmp_path, [{"op": "cut", "layer": list(M1), "box": cut}], "m1narrow")
    assert done[0] > 0
    assert r.passed, (r.summary(), r.unringed)


# ---------------------------------------------------------------- LVS: the port order
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "B0", "B1", "B2"]


def test_same_port_order_has_no_problem():
    assert lvs.port_order_problems(PORTS, list(PORTS)) == []


@pytest.mark.parametrize("a, b", [("INP", "INN"), ("VDD", "B2"), ("INP", "OUTP")])
def test_one_pair_swapped_among_the_ports_is_one_line_naming_both(a, b):
    lay = [b if p == a else a if p == b else p for p in PORTS]
    for ref, other in ((PORTS, lay), (lay, PORTS)):          # either side may hold the swap
        mm = lvs.port_order_problems(ref, other)
        i, j = sorted((ref.index(a), ref.index(b)))
        assert mm == [f"port order: {ref[i]} and {ref[j]} swapped (the schematic's .subckt line has {ref[i]} at "
                      f"position {i + 1} and {ref[j]} at {j + 1}; the layout has {other[i]} at {i + 1} and "
                      f"{other[j]} at {j + 1})"]


def test_three_ports_rotated_name_the_positions():
    lay = PORTS[:2] + [PORTS[3], PORTS[4], PORTS[2]] + PORTS[5:]
    assert lvs.port_order_problems(PORTS, lay) == [
        f"port order: the schematic's .subckt line ({' '.join(PORTS)}) and the ports of the layout ({' '.join(lay)}) "
        "differ at positions 3, 4, 5"]


def test_missing_extra_and_repeated_ports_are_problems():
    assert lvs.port_order_problems(PORTS, PORTS[:-1]) == [
        "port B2 (position 9 of the schematic's .subckt line): not a port of the layout"]
    assert lvs.port_order_problems(PORTS[:-1], PORTS) == [
        "port B2 (position 9 of the ports of the layout): not in the schematic's .subckt line"]
    mm = lvs.port_order_problems(PORTS, PORTS + ["VSS"])
    assert mm == [f"ports of the layout name a port twice: {' '.join(PORTS + ['VSS'])}"]


# the attenuator's GDS with its port-index properties (kerf.lvs.PORT_PROP) edited in a copy
_PROPS = r"""
import json, sys
import klayout.db as db
src, dst, cell, attr, ops = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]), json.loads(sys.argv[5])
ly = db.Layout(); ly.read(src)
top = ly.cell(cell)
seen = {}
for li in ly.layer_indexes():
    for s in top.shapes(li).each():
        if not s.is_text() or s.property(attr) is None:
            continue
        name = s.text.string
        k = seen[name] = seen.get(name, -1) + 1
        for op in ops:
            if op[0] == "strip":
                s.delete_property(attr)
            elif op[0] == "set" and op[1] == name and op[2] == k:
                s.set_property(attr, op[3])
ly.write(dst)
"""


def _edited_ports(built, tmp_path, ops: list) -> Path:
    import json
    import subprocess
    dst = tmp_path / "ports.gds"
    p = subprocess.run([lvs.klayout_python(), "-c", _PROPS, str(built.gds), str(dst), built.cell, str(lvs.PORT_PROP),
                        json.dumps(ops)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return dst


def test_layout_ports_read_back_in_the_order_drawn(built):
    assert lvs.layout_ports(built.gds, built.cell) == (PORTS, [])
    assert built.ports == PORTS


def test_layout_without_port_indices_fails_lvs(built, tmp_path):
    gds = _edited_ports(built, tmp_path, [["strip"]])
    ports, problems = lvs.layout_ports(gds, built.cell)
    assert ports == [] and len(problems) == 1 and "states no port order" in problems[0]
    r = lvs.run_lvs(gds, BLOCK, SCH, tmp_path / "lvs")
    assert not r.passed and r.mismatches == problems, r.summary()


@pytest.mark.parametrize("ops, expect", [
    ([["set", "INP", 0, "three"]], "port order: pin text INP carries port index 'three', not an integer"),
    ([["set", "VSS", 1, "8"]], "port order: pin VSS carries two port indices (2, 8)"),
    ([["set", "B0", 0, "9"]], "port order: port index 9 is carried by B0 and B2"),
])
def test_garbled_port_indices_are_problems(built, tmp_path, ops, expect):
    _ports, problems = lvs.layout_ports(_edited_ports(built, tmp_path, ops), built.cell)
    assert expect in problems, problems


def test_layout_with_inp_inn_stated_swapped_fails_lvs(tmp_path):
    # deliberate test bug (tests/faults/attenuator_ports_inp_inn_swapped.patch): the layout states INN before INP
    b = damage.patched_build(BLOCK, "attenuator_ports_inp_inn_swapped.patch", tmp_path)
    assert b.ports[2:4] == ["INN", "INP"]
    r = lvs.run_lvs(b.gds, BLOCK, SCH, tmp_path / "lvs")
    assert r.status_line == "PASS"          # the deck pairs pins by name
    assert not r.passed and len(r.mismatches) == 1 and r.mismatches[0].startswith("port order: INP and INN swapped"), r.summary()


@pytest.mark.parametrize("fault, expect", [
    ("attenuator_no_port_readback.patch", "the script printed no KERF_PORT line: the layout states no port order"),
    ("attenuator_b2_not_in_ports.patch", "pin B2 is not in PORTS"),
])
def test_layout_that_states_no_port_order_is_not_built(fault, expect, tmp_path):
    # deliberate test bug (tests/faults/<fault>): the script's port statement broken
    from kerf.errors import KerfError
    with pytest.raises(KerfError) as e:
        damage.patched_build(BLOCK, fault, tmp_path)
    assert str(e.value).endswith(expect) and "\n" not in str(e.value), str(e.value)


def test_lvs_reference_with_a_missing_symbol_is_an_error(tmp_path):
    # a copy of design/ without the spiral symbol: xschem writes "IS MISSING" comments instead of the five
    # spirals; the LVS netlist must not be taken as the reference
    from kerf import plant
    from kerf.errors import KerfError
    root = plant.copy_design(tmp_path, ["driver"])
    with pytest.raises(KerfError) as e:
        lvs.lvs_netlist(root / "driver" / "driver.sch", tmp_path / "xschem", root)
    assert "symbol spiral not found on the xschem library path" in str(e.value) and "\n" not in str(e.value)


@pytest.mark.parametrize("log, expect", [
    ("KERF_PORT 1 VDD\nKERF_PORT x VSS\n", "unreadable port line 'KERF_PORT x VSS'"),
    ("KERF_PORT 1 VDD\nKERF_PORT 2\n", "unreadable port line 'KERF_PORT 2'"),
    ("KERF_PORT 1 VDD\nKERF_PORT 1 VSS\n", "Magic port index 1 is both VDD and VSS"),
    ("KERF_PORT 1 VDD\nKERF_PORT 2 VDD\n", "pin VDD has two Magic port indices"),
    ("MAGIC_DRC_TOTAL 0\n", "the script printed no KERF_PORT line"),
])
def test_garbled_port_read_back_is_an_error(log, expect):
    from kerf.errors import KerfError
    with pytest.raises(KerfError) as e:
        layout.script_ports(log, "x.tcl")
    assert expect in str(e.value), str(e.value)


def test_port_read_back_in_index_order():
    assert layout.script_ports("KERF_PORT 2 VSS\nKERF_PORT 1 VDD\nother line\n", "x.tcl") == {2: "VSS", 1: "VDD"}
