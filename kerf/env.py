"""Where the tools and the IHP kit are, and the environment every tool is started with.

Facts used here are in ../shared/TOOLCHAIN.md: PDK must be ihp-sg13g2 for the kit's
.spiceinit to load the PSP OSDI models, and .spiceinit must sit in the working
directory of the ngspice process.
"""

from __future__ import annotations

import os
import shutil
from pathlib import Path

from kerf.errors import KerfError

PDK_NAME = "ihp-sg13g2"
REPO = Path(__file__).resolve().parent.parent
RUNS = Path(os.environ.get("KERF_RUNS", REPO / "runs"))


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KerfError("environment PDK_ROOT", "is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(root) / PDK_NAME
    if not Path(root).is_dir():
        raise KerfError("environment PDK_ROOT", f"PDK_ROOT={root} is not a folder; it must name the folder that holds {PDK_NAME}")
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        held = sorted(p.name for p in Path(root).iterdir() if p.is_dir())
        what = f"it holds {', '.join(held[:8])}{' ...' if len(held) > 8 else ''}" if held else "it holds no kit folder"
        raise KerfError("environment PDK_ROOT",
                        f"PDK_ROOT={root} holds no {PDK_NAME} kit ({kit}/libs.tech/ngspice/.spiceinit missing; {what})")
    return Path(root)


def kit() -> Path:
    return pdk_root() / PDK_NAME


def setup() -> Path:
    """Check the kit and set PDK for every tool started from this process. Returns the kit path."""
    k = kit()
    os.environ["PDK"] = PDK_NAME
    return k


def models_dir() -> Path:
    return kit() / "libs.tech" / "ngspice" / "models"


def xschemrc() -> Path:
    return kit() / "libs.tech" / "xschem" / "xschemrc"


def place_spiceinit(run_dir: Path) -> Path:
    """Copy the kit's .spiceinit into a run folder (outside the repository's sources)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    dst = run_dir / ".spiceinit"
    if not dst.exists():
        # one OpenMP thread per ngspice: the engine runs one ngspice per core, and ngspice's default
        # (2 threads, spin-waiting) made parallel chain transients up to ten times slower
        kit_init = (kit() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        dst.write_text("set num_threads=1\n" + kit_init)
    return dst


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise KerfError(f"tool {name}", "is not on PATH")
    return path
