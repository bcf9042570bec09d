"""xschem batch netlisting of benches and blocks (no hand-written copy of a schematic's netlist)."""

from __future__ import annotations

import fcntl
import re
import subprocess
from pathlib import Path

from kerf import env
from kerf.errors import KerfError

DESIGN = env.REPO / "design"


def netlist_sch(sch: Path, out_dir: Path, design_root: Path = DESIGN) -> str:
    """Netlist an xschem schematic; returns the SPICE text. design_root goes on XSCHEM_LIBRARY_PATH."""
    env.setup()
    xschem = env.require_tool("xschem")
    sch = Path(sch)
    if not sch.is_file():
        raise KerfError(str(sch), "schematic not found")
    out_dir.mkdir(parents=True, exist_ok=True)
    # one netlister per folder at a time (parallel test workers netlist the same benches into one folder)
    with open(out_dir / f".{sch.stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _netlist_locked(sch, out_dir, design_root, xschem)


def _netlist_locked(sch: Path, out_dir: Path, design_root: Path, xschem: str) -> str:
    out = out_dir / (sch.stem + ".spice")
    if out.exists():
        out.unlink()
    cmd = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(env.xschemrc()),
           "--tcl", f"append XSCHEM_LIBRARY_PATH :{Path(design_root).resolve()}",
           "-o", str(out_dir), str(sch)]
    p = subprocess.run(cmd, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    if not out.exists():
        msg = (p.stderr or p.stdout).strip().splitlines()
        raise KerfError(str(sch), f"xschem wrote no netlist (exit {p.returncode}): {msg[-1] if msg else ''}")
    text = out.read_text()
    missing = re.findall(r"^\*\s+(\S+)\s+-\s+(\S+)\s+IS MISSING", text, re.M)
    if missing:
        inst, sym = missing[0]
        m = re.search(r"^C \{([^}]+)\}[^{]*\{[^}]*\bname=" + re.escape(inst) + r"\b", sch.read_text(), re.M)
        sym = m.group(1) if m else sym
        raise KerfError(str(sch), f"instance {inst}: symbol {sym} not found on the xschem library path")
    if p.returncode not in (0,):
        # xschem returns 10 for unconnected pins: a bench or block with a floating pin is an error
        hint = " ".join((p.stderr + p.stdout).split())[:200]
        raise KerfError(str(sch), f"xschem exit code {p.returncode} (unconnected pin?): {hint}")
    return text
