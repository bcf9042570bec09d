"""Planted faults: a test copies design/ and damages the copy, never the product.

- schematic faults: set_attr / remove_instance edit one instance of a schematic in the copy;
- layout faults: apply_patch applies a unified diff from tests/faults/ (a layout script drawn wrong) to
  the copy; each such file opens with a line saying that it is a deliberate test bug, and apply_patch
  refuses one that does not.
The committed block is never duplicated; the copy lives in the test's temporary folder and is netlisted,
laid out and extracted by the same code (Engine(design_root=copy), kerf.layout.build(design_root=copy)).
"""

from __future__ import annotations

import re
import shutil
from pathlib import Path

from kerf.errors import KerfError
from kerf.netlist import DESIGN


def copy_design(dst: Path, blocks: list[str] | None = None, src: Path = DESIGN) -> Path:
    """Copy design/ (or only the named blocks) into dst/design and return that root."""
    root = Path(dst) / "design"
    root.mkdir(parents=True, exist_ok=True)
    for b in blocks or [p.name for p in src.iterdir() if p.is_dir()]:
        shutil.copytree(src / b, root / b, dirs_exist_ok=True)
    for f in src.iterdir():          # design-wide sources (spirals.yaml: the spiral models and layouts)
        if f.is_file():
            shutil.copy2(f, root / f.name)
    return root


def set_attr(sch: Path, instance: str, attr: str, value: str) -> str:
    """Set attribute `attr` of instance `instance` in an xschem schematic; returns the old value."""
    text = sch.read_text()
    m = re.search(r"^C \{[^}]+\} [-\d.e ]+ \{name=" + re.escape(instance) + r"\b(.*?)\}\s*$", text, re.M | re.S)
    if not m:
        raise KerfError(str(sch), f"no instance named {instance}")
    body = m.group(0)
    am = re.search(r"(^|\s)" + re.escape(attr) + r"=(\S+)", body)
    if not am:
        raise KerfError(str(sch), f"instance {instance} has no attribute {attr}")
    new = body[:am.start(2)] + value + body[am.end(2):]
    sch.write_text(text[:m.start()] + new + text[m.end():])
    return am.group(2)


def remove_instance(sch: Path, instance: str) -> None:
    """Delete an instance from an xschem schematic (its net labels stay, now dangling)."""
    text = sch.read_text()
    m = re.search(r"^C \{[^}]+\} [-\d.e ]+ \{name=" + re.escape(instance) + r"\b.*?\}\s*$\n?", text, re.M | re.S)
    if not m:
        raise KerfError(str(sch), f"no instance named {instance}")
    sch.write_text(text[:m.start()] + text[m.end():])


MARK = "deliberate test bug"


def apply_patch(root: Path, patch: Path) -> list[Path]:
    """Apply the unified diff `patch` to the copy whose design/ folder is `root` (as copy_design returns it).
    The diff's paths are the repository's (`a/design/<block>/...`). Each hunk must find its old lines (context
    and removed lines) exactly once in the file; otherwise nothing is written and a one-line KerfError names
    the patch and the hunk. The patch's first line must say that it is a deliberate test bug.
    Returns the files changed."""
    patch = Path(patch)
    lines = patch.read_text().splitlines()
    if not lines or MARK not in lines[0].lower():
        raise KerfError(str(patch), f"first line must say that it is a {MARK} (it reads '{lines[0] if lines else ''}')")
    base = Path(root).parent
    files: dict[Path, list[list[str]]] = {}
    i, cur = 0, None
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("--- ") and i + 1 < len(lines) and lines[i + 1].startswith("+++ "):
            name = lines[i + 1][4:].split("\t")[0].strip()
            name = name[2:] if name.startswith(("a/", "b/")) else name
            cur = base / name
            if not cur.is_file():
                raise KerfError(str(patch), f"file {name} is not in the copy {base}")
            files.setdefault(cur, [])
            i += 2
            continue
        if ln.startswith("@@"):
            if cur is None:
                raise KerfError(str(patch), f"line {i + 1}: a hunk before any file header")
            hunk = [ln]
            i += 1
            while i < len(lines) and lines[i][:1] in (" ", "-", "+", "\\", "") and not lines[i].startswith(("--- ", "@@")):
                hunk.append(lines[i])
                i += 1
            files[cur].append(hunk)
            continue
        i += 1
    if not files or not any(files.values()):
        raise KerfError(str(patch), "no hunk found (not a unified diff?)")
    out: dict[Path, str] = {}
    for path, hunks in files.items():
        text = path.read_text().split("\n")
        for hunk in hunks:
            old = [h[1:] for h in hunk[1:] if h[:1] in (" ", "-") or h == ""]
            new = [h[1:] for h in hunk[1:] if h[:1] in (" ", "+") or h == ""]
            at = [k for k in range(len(text) - len(old) + 1) if text[k:k + len(old)] == old]
            if len(at) != 1:
                raise KerfError(str(patch), f"hunk '{hunk[0]}' of {path.name}: its old lines are found "
                                            f"{len(at)} times in the copy (must be once): the patch no longer applies")
            text[at[0]:at[0] + len(old)] = new
        out[path] = "\n".join(text)
    for path, text in out.items():
        path.write_text(text)
    return list(out)
