"""Damaged copies for the layout tests: planted layout faults and damaged LVS references, never the product.

- patched_build: a copy of design/ (kerf.plant.copy_design) with one fault of tests/faults/ applied
  (kerf.plant.apply_patch: a unified diff of a layout script that opens with its deliberate-test-bug line),
  built by kerf.layout from that copy;
- reference_copy: the block's LVS reference netlist (xschem in LVS mode, exactly what kerf.lvs.run_lvs
  compares with) written to a file, which run_lvs takes in place of the schematic;
- resized / swapped: that copy with one device's w or l scaled (by a factor just past or just inside the
  LVS size tolerance kerf.lvs.SIZE_REL) or with two ports swapped in the block's .subckt line;
- the checks each block's layout tests make on those copies (undamaged_copy_passes, size_past_fails,
  size_inside_passes, swap_fails, same_gds_as_drc), one body for the four laid-out blocks.

The GDS stays the block's own in every damaged-reference case, so DRC of it is the block's own DRC run.
"""

from __future__ import annotations

import hashlib
import re
from pathlib import Path

from kerf import layout, lvs, plant

FAULTS = Path(__file__).parent / "faults"

# a damaged size: just past the tolerance (1.5 x SIZE_REL off) must fail, just inside (0.5 x) must pass
PAST, INSIDE = 1.5, 0.5


def fault_file(name: str) -> Path:
    p = FAULTS / name
    assert p.is_file(), f"no fault file {p}"
    return p


def patched_build(block: str, fault: str, tmp_path: Path, blocks: list[str] | None = None) -> layout.LayoutBuild:
    """`block` built from a copy of design/ (the named blocks, default all of them: a block's schematic uses
    the symbols of others, e.g. spiral/spiral.sym) with tests/faults/<fault>."""
    root = plant.copy_design(tmp_path / "copy", blocks)
    changed = plant.apply_patch(root, fault_file(fault))
    assert changed, fault
    return layout.build(block, out_dir=tmp_path / "build", design_root=root)


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def reference_copy(block: str, out_dir: Path, design_root: Path | None = None) -> Path:
    """The block's xschem LVS netlist written to out_dir/<block>.ref.spice (a copy to damage)."""
    root = Path(design_root) if design_root else layout.DESIGN
    text = lvs.lvs_netlist(root / block / f"{block}.sch", out_dir / "xschem", design_root)
    out = out_dir / f"{block}.ref.spice"
    out.write_text(text)
    return out


def resized(ref: Path, dst: Path, subckt: str, device: str, key: str, factor: float) -> tuple[float, float]:
    """Copy ref to dst with `key` (w or l) of the instance line `device` (its netlist name, e.g. MMB1N,
    RRS0P, CCC) in .subckt `subckt` multiplied by factor; returns (old, new) in um."""
    out, inside, hits, old_new = [], False, 0, (0.0, 0.0)
    for ln in lvs.joined_lines(ref.read_text()):
        s = ln.strip()
        if s.lower().startswith(".subckt"):
            inside = s.split()[1] == subckt
        elif s.lower().startswith(".ends"):
            inside = False
        elif inside and s.split() and s.split()[0] == device:
            m = re.search(r"(?<=\s)" + key + r"=(\S+)", ln)
            assert m, f"{device} has no {key}= in {ref}"
            old = lvs.spice_number(m.group(1)) * 1e6
            new = old * factor
            ln = ln[:m.start(1)] + f"{new:.12g}u" + ln[m.end(1):]
            old_new, hits = (old, new), hits + 1
        out.append(ln)
    assert hits == 1, f"{device} found {hits} times in .subckt {subckt} of {ref}"
    dst.write_text("\n".join(out) + "\n")
    return old_new


def swapped(ref: Path, dst: Path, subckt: str, a: str, b: str) -> list[str]:
    """Copy ref to dst with ports a and b swapped in the .subckt line of `subckt`; returns the new port list."""
    text = ref.read_text()
    m = re.search(r"^\.subckt\s+" + re.escape(subckt) + r"\s+(.*)$", text, re.M)
    assert m and "\n+" not in text[m.end():m.end() + 2], f"no one-line .subckt {subckt} in {ref}"
    ports = m.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    dst.write_text(text[:m.start(1)] + " ".join(ports) + text[m.end(1):])
    return ports


# ---------------------------------------------------------------- the checks on damaged references
def lvs_with(built: layout.LayoutBuild, ref: Path, tmp_path: Path) -> lvs.LvsResult:
    """LVS of the block's own GDS against the reference netlist `ref`."""
    return lvs.run_lvs(built.gds, built.cell, ref, tmp_path / "lvs")


def undamaged_copy_passes(built, reference: Path, tmp_path: Path, devices: int) -> lvs.LvsResult:
    r = lvs_with(built, reference, tmp_path)
    assert r.passed, r.summary()
    assert r.devices == devices, r.summary()
    assert r.ports == built.ports == lvs.subckt_line_ports(reference.read_text())
    return r


def size_past_fails(built, reference: Path, tmp_path: Path, device: str, key: str, shown: str, side: int) -> None:
    """`key` of `device` (netlist name) 1.5 x SIZE_REL off on `side`: LVS fails with the device's line, whose
    parameter is named `shown` (W/L for a MOS, w/l otherwise) and which gives both sizes."""
    old, new = resized(reference, tmp_path / "ref.spice", built.cell, device, key, 1 + side * PAST * lvs.SIZE_REL)
    r = lvs_with(built, tmp_path / "ref.spice", tmp_path)
    assert not r.passed
    line = [m for m in r.mismatches if m.startswith(f"device {device[1:]} ")]
    assert len(line) == 1 and line[0].endswith(f"{shown} layout {old:.10g} vs schematic {new:.10g}"), r.summary()


def size_inside_passes(built, reference: Path, tmp_path: Path, device: str, key: str, side: int) -> None:
    """`key` of `device` 0.5 x SIZE_REL off on `side`: LVS passes."""
    old, new = resized(reference, tmp_path / "ref.spice", built.cell, device, key, 1 + side * INSIDE * lvs.SIZE_REL)
    assert new != old
    r = lvs_with(built, tmp_path / "ref.spice", tmp_path)
    assert r.passed, r.summary()


def swap_fails(built, reference: Path, tmp_path: Path, a: str, b: str) -> None:
    """Ports a and b swapped in the .subckt line: LVS fails with exactly one line, naming the two in the damaged
    reference's order, while the deck's own verdict (pins paired by name) is PASS."""
    ports = swapped(reference, tmp_path / "ref.spice", built.cell, a, b)
    first, second = sorted((a, b), key=ports.index)
    r = lvs_with(built, tmp_path / "ref.spice", tmp_path)
    assert not r.passed
    assert len(r.mismatches) == 1 and r.mismatches[0].startswith(f"port order: {first} and {second} swapped"), r.summary()
    assert r.status_line == "PASS"          # the deck pairs pins by name: its own verdict misses the swap


def same_gds_as_drc(built, drc_run) -> None:
    """The damage is in the reference alone: the GDS of the damaged-reference cases is the one the module's full
    DRC run passed (drc_run: (DRC result, sha256 of the GDS when it ran))."""
    r, digest = drc_run
    assert r.passed and r.total == 0, r.summary()
    assert sha256(built.gds) == digest
