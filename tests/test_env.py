"""A wrong kit and a wrong environment give one clear line, from kerf.env and from `make check-pdk`.

The wrong kit is PDK_ROOT pointing at a folder that holds only a made-up kit folder, `nokit`; the wrong
KLayout Python is a small script that exits 1 (or fails only on docopt); a missing tool is a PATH
without openvaf. Every check must fail with exactly one line on output naming what to fix.
"""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kerf import env
from kerf.errors import KerfError

REPO = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


@pytest.fixture
def nokit_root(tmp_path):
    """A PDK_ROOT that holds only a kit folder named `nokit` (shaped like a kit, but not ihp-sg13g2)."""
    root = tmp_path / "pdk"
    (root / "nokit" / "libs.tech" / "ngspice").mkdir(parents=True)
    (root / "nokit" / "libs.tech" / "ngspice" / ".spiceinit").write_text("* not the kit\n")
    return root


def _make_env(**kw) -> dict:
    e = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    e.update(kw)
    return e


def _check_pdk(**kw) -> subprocess.CompletedProcess:
    assert MAKE, "make is not on PATH"
    return subprocess.run([MAKE, "-s", "--no-print-directory", "-C", str(REPO), "check-pdk"], capture_output=True,
                          text=True, env=_make_env(**kw), stdin=subprocess.DEVNULL, timeout=120)


def _one_make_error(r: subprocess.CompletedProcess) -> str:
    """check-pdk failed with exactly one line of its own on stdout (make adds only its '***' line)."""
    assert r.returncode != 0, r.stdout + r.stderr
    lines = r.stdout.strip().splitlines()
    assert len(lines) == 1, r.stdout
    assert lines[0].startswith("make: error: ")
    assert all("***" in ln and "check-pdk" in ln for ln in r.stderr.strip().splitlines()), r.stderr
    return lines[0]


# ---------------------------------------------------------------- kerf.env

def test_wrong_kit_is_one_line_from_env(nokit_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(nokit_root))
    for f in (env.pdk_root, env.kit, env.setup, env.models_dir):
        with pytest.raises(KerfError) as ei:
            f()
        msg = str(ei.value)
        assert "\n" not in msg
        assert "PDK_ROOT" in msg and str(nokit_root) in msg and "ihp-sg13g2" in msg
        assert "nokit" in msg  # says what the folder holds instead


def test_pdk_root_unset_or_not_a_folder_is_one_line(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KerfError, match=r"^environment PDK_ROOT: is not set") as ei:
        env.pdk_root()
    assert "\n" not in str(ei.value)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(KerfError, match=r"PDK_ROOT=.*nowhere is not a folder") as ei:
        env.pdk_root()
    assert "\n" not in str(ei.value)


def test_wrong_kit_is_one_line_from_the_cli(nokit_root):
    r = subprocess.run([sys.executable, "-m", "kerf", "check", "--block", "attenuator"], capture_output=True,
                       text=True, env={**os.environ, "PDK_ROOT": str(nokit_root)}, cwd=REPO, timeout=120)
    assert r.returncode == 2
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT" in lines[0] and "nokit" in lines[0], r.stderr


# ---------------------------------------------------------------- make check-pdk

def test_check_pdk_passes_here():
    r = _check_pdk()
    assert r.returncode == 0 and r.stdout == "", r.stdout + r.stderr


def test_wrong_kit_is_one_line_from_make(nokit_root):
    line = _one_make_error(_check_pdk(PDK_ROOT=str(nokit_root)))
    assert f"PDK_ROOT={nokit_root}" in line and "ihp-sg13g2" in line


def _fake_python(tmp_path: Path, body: str) -> Path:
    p = tmp_path / "fake_python"
    p.write_text("#!/bin/sh\n" + body)
    p.chmod(0o755)
    return p


def test_python_exe_without_klayout_is_one_line_from_make(tmp_path):
    fake = _fake_python(tmp_path, "exit 1\n")
    line = _one_make_error(_check_pdk(PYTHON_EXE=str(fake)))
    assert f"PYTHON_EXE={fake}" in line and "cannot import klayout" in line


def test_python_exe_without_docopt_is_one_line_from_make(tmp_path):
    # imports klayout (through the real kit Python), refuses only docopt
    real = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    fake = _fake_python(tmp_path, f'case "$*" in *docopt*) exit 1;; esac\nexec "{real}" "$@"\n')
    line = _one_make_error(_check_pdk(PYTHON_EXE=str(fake)))
    assert f"PYTHON_EXE={fake}" in line and "cannot import docopt" in line


def test_openvaf_missing_is_one_line_from_make(tmp_path):
    # a PATH with every other tool check-pdk asks for, but no openvaf
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in ("ngspice", "xschem", "magic", "klayout"):
        w = shutil.which(t)
        assert w, f"{t} is not on PATH"
        (bin_ / t).symlink_to(w)
    line = _one_make_error(_check_pdk(PATH=str(bin_)))
    assert line == "make: error: openvaf is not on PATH"
