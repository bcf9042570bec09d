"""The planted faults of tests/faults/: each a unified diff of a layout script (or, for the corners' RC
extraction pairing, of kerf/corners.py), opening with its deliberate-test-bug line, applied by a test to a
copy (kerf.plant.apply_patch); the product knows none of them (no switch, variant or fault name in design/
or kerf/)."""

from __future__ import annotations

import hashlib
import re
from pathlib import Path

import pytest

from kerf import env, plant
from kerf.errors import KerfError

FAULTS = Path(__file__).parent / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def test_there_are_fault_files_of_every_laid_out_block():
    blocks = {p.name.split("_")[0] for p in PATCHES}
    assert {"attenuator", "driver", "mixer", "chain"} <= blocks, sorted(blocks)
    assert sorted(FAULTS.iterdir()) == PATCHES, "tests/faults/ holds only .patch files"


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_file_opens_with_its_deliberate_test_bug_line_and_is_applied_by_a_test(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("# Deliberate test bug: "), first
    users = [t.name for t in Path(__file__).parent.glob("test_*.py") if t != Path(__file__) and patch.name in t.read_text()]
    assert users, f"no test applies {patch.name}"


def _target(patch: Path) -> str:
    """The one file a fault patch changes, as the repository names it (design/..., kerf/...)."""
    names = [ln[4:].split("\t")[0].strip()[2:] for ln in patch.read_text().splitlines() if ln.startswith("+++ b/")]
    assert len(names) == 1, names
    return names[0]


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_applies_to_a_copy_and_leaves_the_product_untouched(patch, tmp_path):
    """A layout fault changes a copy of its block's layout script (design/<block>/layout/<block>.tcl); the
    corner fault a copy of kerf/corners.py. The repository's file is unchanged."""
    name = _target(patch)
    block = patch.name.split("_")[0]
    assert name == (f"design/{block}/layout/{block}.tcl" if block != "corners" else "kerf/corners.py")
    original = env.REPO / name
    before = hashlib.sha256(original.read_bytes()).hexdigest()
    if name.startswith("design/"):
        root = plant.copy_design(tmp_path, [block])
    else:
        root = tmp_path / "design"
        (tmp_path / name).parent.mkdir(parents=True)
        (tmp_path / name).write_bytes(original.read_bytes())
    changed = plant.apply_patch(root, patch)
    assert changed == [tmp_path / name]
    assert changed[0].read_text() != original.read_text()
    assert "deliberate test bug" in changed[0].read_text().lower()       # the damaged copy says what it is
    assert hashlib.sha256(original.read_bytes()).hexdigest() == before


def test_patch_without_its_deliberate_test_bug_line_is_refused(tmp_path):
    text = (FAULTS / "attenuator_mb1n_drawn_narrower.patch").read_text()
    bad = tmp_path / "bad.patch"
    bad.write_text("# MB1N drawn narrower\n" + text.split("\n", 1)[1])
    root = plant.copy_design(tmp_path, ["attenuator"])
    with pytest.raises(KerfError, match="first line must say that it is a deliberate test bug"):
        plant.apply_patch(root, bad)


def test_patch_that_no_longer_applies_is_an_error_and_writes_nothing(tmp_path):
    text = (FAULTS / "attenuator_mb1n_drawn_narrower.patch").read_text()
    bad = tmp_path / "stale.patch"
    bad.write_text(text.replace(" source $KERF_PARAMS", " source $KERF_PARAMETERS"))
    root = plant.copy_design(tmp_path, ["attenuator"])
    script = root / "attenuator" / "layout" / "attenuator.tcl"
    before = script.read_text()
    with pytest.raises(KerfError) as e:
        plant.apply_patch(root, bad)
    assert "found 0 times in the copy" in str(e.value) and "\n" not in str(e.value) and str(bad) in str(e.value)
    assert script.read_text() == before


def test_the_product_knows_no_planted_fault():
    hits = []
    for d in ("design", "kerf"):
        for f in (env.REPO / d).rglob("*"):
            if f.is_file() and f.suffix in (".tcl", ".py", ".sch", ".sym", ".yaml", ".md", ".va"):
                for n, ln in enumerate(f.read_text(errors="replace").splitlines(), 1):
                    if re.search(r"KERF_VARIANT|\bvariant\s*=|\bproc variant\b|\[variant ", ln):
                        hits.append(f"{f.relative_to(env.REPO)}:{n}: {ln.strip()}")
    assert hits == []
