"""Hand-over views: every block's symbol is its schematic (pins, order, direction), and the LEF abstract
Magic writes from the block's GDS has the symbol's pins, the GDS bounding box as its size, and
obstructions - for every block with a layout, the chain's top cell included. Planted faults (a symbol
without a pin, a LEF with a pin renamed, a size changed, no obstruction) must fail the same comparisons."""

from __future__ import annotations

import re

import pytest

from kerf import views
from kerf.errors import KerfError
from kerf.layout import build

SYM_BLOCKS = views.blocks_with_symbols()
# every block with a layout script, the chain's top cell included (`python -m kerf.views` writes all of them)
LAYOUT_BLOCKS = ["attenuator", "driver", "mixer", "chain"]


def _sym(b):
    return views.DESIGN / b / f"{b}.sym"


def _sch(b):
    return views.DESIGN / b / f"{b}.sch"


# ---------------------------------------------------------------- symbols

def test_blocks_found():
    assert {"attenuator", "driver"} <= set(SYM_BLOCKS)


@pytest.mark.parametrize("block", SYM_BLOCKS)
def test_symbol_pins_are_the_schematic_pins_in_order(block):
    sp, cp = views.symbol_pins(_sym(block)), views.schematic_pins(_sch(block))
    assert sp, f"{block}.sym has no pin"
    assert [p.name for p in sp] == [p.name for p in cp]
    assert views.check_symbol(_sym(block), _sch(block)) == []


def test_planted_symbol_without_a_pin_fails(tmp_path):
    src = _sym("attenuator").read_text()
    lines = src.splitlines(keepends=True)
    i = next(k for k, ln in enumerate(lines) if ln.startswith("B 5") and "name=B1 " in ln)
    bad = tmp_path / "attenuator.sym"
    bad.write_text("".join(lines[:i] + lines[i + 1:]))
    probs = views.check_symbol(bad, _sch("attenuator"))
    assert any("B1" in p and "missing" in p for p in probs), probs


def test_planted_symbol_with_pins_swapped_fails(tmp_path):
    src = _sym("driver").read_text()
    bad = tmp_path / "driver.sym"
    bad.write_text(src.replace("name=RFIN ", "name=TMP ").replace("name=RFOUT ", "name=RFIN ").replace("name=TMP ", "name=RFOUT "))
    probs = views.check_symbol(bad, _sch("driver"))
    assert any("order" in p for p in probs), probs


# ---------------------------------------------------------------- LEF

@pytest.fixture(scope="module")
def lefs(tmp_path_factory):
    """One LEF per layout block, written once for the module. The layouts come from kerf.layout.build,
    which reuses build/layout/<block>/ when its key matches: a few seconds when built (`make layout`),
    but about 1-2 minutes for the chain from scratch (it builds its three blocks first), then cached.
    Besides the view, each entry records how many layout builds write_lef started itself (none: it is
    given the built GDS) and whether asking for the same layout again reuses the cached build."""
    import kerf.layout

    out = {}
    for b in LAYOUT_BLOCKS:
        lb = build(b)
        calls = []

        def counting_build(*a, **k):
            calls.append((a, k))
            return build(*a, **k)

        with pytest.MonkeyPatch.context() as mp:
            mp.setattr(kerf.layout, "build", counting_build)
            v = views.write_lef(b, out_dir=tmp_path_factory.mktemp(f"lef_{b}"), gds=lb.gds, bbox_um=lb.bbox_um)
        again = build(b)
        out[b] = (v, views.read_lef(v.lef), {"builds_in_write_lef": len(calls), "rebuild_cached": again.cached,
                                             "same_gds": again.gds == lb.gds == v.gds})
    return out


@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_lef_is_the_block(lefs, block):
    v, lef, how = lefs[block]
    pins = views.symbol_pins(_sym(block))
    assert lef.macro == block
    assert set(lef.pins) == {p.name for p in pins}
    x0, y0, x1, y1 = v.bbox_um
    assert lef.size == pytest.approx((x1 - x0, y1 - y0), abs=0.006)
    assert lef.obs and any(lef.obs.values())
    for p in lef.pins.values():
        assert p.ports, f"pin {p.name} has no shape"
        assert all(re.match(r"^(Metal\d|TopMetal\d)$", layer) for layer in p.layers), p.layers
    assert views.check_lef(lef, block, pins, v.bbox_um) == []
    # written from the layout already built (no build of its own), and that layout is the cached one
    assert how == {"builds_in_write_lef": 0, "rebuild_cached": True, "same_gds": True}


def test_views_writes_every_layout_block():
    assert views.blocks_with_layout() == sorted(LAYOUT_BLOCKS)


def test_chain_lef_is_the_chain(lefs):
    """The chain's abstract: the 11 pins a user bonds (chain.sym), its size the GDS bounding box of the
    top cell, obstructions over the routing layers, and every pin shape on the top metals."""
    v, lef, _ = lefs["chain"]
    pins = views.symbol_pins(_sym("chain"))
    assert [p.name for p in pins] == ["VDD", "VSS", "IFP", "IFN", "LOP", "LON", "RFOUT", "B0", "B1", "B2", "IREF"]
    assert set(lef.pins) == {p.name for p in pins}
    x0, y0, x1, y1 = v.bbox_um
    assert lef.size == pytest.approx((x1 - x0, y1 - y0), abs=0.006)
    assert lef.origin == pytest.approx((-x0, -y0), abs=0.006)
    # the chain is bigger than each block it places
    for b in ("attenuator", "mixer", "driver"):
        assert lef.size[0] * lef.size[1] > lefs[b][1].size[0] * lefs[b][1].size[1]
    assert {"Metal1", "TopMetal2"} <= set(lef.obs)
    assert all(set(p.layers) <= {"TopMetal1", "TopMetal2"} for p in lef.pins.values())
    assert lef.pins["VDD"].use == "POWER" and lef.pins["VSS"].use == "GROUND" and lef.pins["RFOUT"].use == "SIGNAL"


def test_lef_directions_follow_the_symbol(lefs):
    _, lef, _ = lefs["attenuator"]
    assert lef.pins["INP"].direction == "INPUT"
    assert lef.pins["OUTN"].direction == "OUTPUT"
    assert lef.pins["VDD"].use == "POWER" and lef.pins["VSS"].use == "GROUND"


def _planted(tmp_path, v, edit) -> views.Lef:
    bad = tmp_path / v.lef.name
    text = v.lef.read_text()
    new = edit(text)
    assert new != text, "the planted edit changed nothing"
    bad.write_text(new)
    return views.read_lef(bad)


@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_planted_lef_pin_renamed_fails(lefs, tmp_path, block):
    v, lef, _ = lefs[block]
    pins = views.symbol_pins(_sym(block))
    victim = pins[-1].name
    bad = _planted(tmp_path, v, lambda t: re.sub(rf"\b(PIN|END) {victim}\b", rf"\1 {victim}_X", t))
    probs = views.check_lef(bad, block, pins, v.bbox_um)
    assert any(f"pin {victim} of the symbol is not in the LEF" in p for p in probs), probs
    assert any(f"LEF pin {victim}_X" in p for p in probs), probs


@pytest.mark.parametrize("block", LAYOUT_BLOCKS)
def test_planted_lef_size_changed_fails(lefs, tmp_path, block):
    v, lef, _ = lefs[block]
    pins = views.symbol_pins(_sym(block))
    w, h = lef.size
    bad = _planted(tmp_path, v, lambda t: re.sub(r"SIZE \S+ BY \S+ ;", f"SIZE {w + 0.5:.3f} BY {h:.3f} ;", t))
    probs = views.check_lef(bad, block, pins, v.bbox_um)
    assert any(p.startswith("SIZE") for p in probs), probs


def test_planted_lef_without_obstructions_fails(lefs, tmp_path):
    v, lef, _ = lefs["driver"]
    pins = views.symbol_pins(_sym("driver"))
    bad = _planted(tmp_path, v, lambda t: re.sub(r"\n  OBS\n.*?\n  END\n", "\n", t, flags=re.S))
    assert not bad.obs
    probs = views.check_lef(bad, "driver", pins, v.bbox_um)
    assert any("OBS" in p for p in probs), probs


def test_lef_reader_rejects_malformed(tmp_path):
    p = tmp_path / "x.lef"
    p.write_text("VERSION 5.7 ;\nMACRO x\n  CLASS BLOCK ;\nEND x\nEND LIBRARY\n")
    with pytest.raises(KerfError, match="SIZE"):
        views.read_lef(p)
    p.write_text("MACRO x\n SIZE 1 BY 2 ;\n OBS\n RECT 0 0 1 1 ;\n END\nEND x\n")
    with pytest.raises(KerfError, match="LAYER"):
        views.read_lef(p)
