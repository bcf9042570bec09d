"""Damaged copies for the layout tests: planted layout faults and damaged LVS references, never the product.

- patched_build: a copy of design/ (kerf.plant.copy_design) with one fault of tests/faults/ applied
  (kerf.plant.apply_patch: a unified diff of a layout script that opens with its deliberate-test-bug line),
  built by kerf.layout from that copy;
- reference_copy: the block's LVS reference netlist (xschem in LVS mode, exactly what kerf.lvs.run_lvs
  compares with) written to a file, which run_lvs takes in place of the schematic;
- resized / swapped: that copy with one device's w or l scaled (by a factor just past or just inside the
  LVS size tolerance kerf.lvs.SIZE_REL) or with two ports swapped in the block's .subckt line.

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


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def resized(ref: Path, dst: Path, subckt: str, device: str, key: str, factor: float) -> tuple[float, float]:
    """Copy ref to dst with `key` (w or l) of the instance line `device` (its netlist name, e.g. MMB1N,
    RRS0P, CCC) in .subckt `subckt` multiplied by factor; returns (old, new) in um."""
    out, inside, hits, old_new = [], False, 0, (0.0, 0.0)
    for ln in _joined(ref.read_text()):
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
