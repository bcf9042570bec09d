"""Batch ngspice runs through spicelib: one folder per run, cached by the deck's hash, run in parallel.

A run is a complete deck text (netlist + model sections + conditions + control block).
Its folder is runs/<name>-<hash12>/; a run whose folder holds `done` is not run again,
so an interrupted job resumes. A run that dies, does not converge, times out or writes
no data is a failed RunResult carrying the reason from the ngspice log.

One run folder belongs to one worker at a time: run_deck holds an exclusive flock on
runs/<name>-<hash12>.lock (beside the folder, never deleted) while it checks, (re)creates and
runs the folder. A second process or thread asking for the same deck waits on the lock and then
finds `done` (a cached result); only the lock holder may delete a folder left without `done`.
"""

from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
import signal
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from kerf import env

RAW_NAME = "out.raw"

# ngspice log lines that mean the analysis did not produce trustworthy data
_FATAL = [
    r"timestep too small",
    r"no convergence",
    r"solution failed",
    r"iteration limit",
    r"singular matrix",
    r"gmin stepping failed",
    r"source stepping failed",
    r"simulation\(s\) aborted",
    r"could not find a valid modelname",
    r"unknown model",
    r"unknown subckt",
    r"error[: ]",
    r"fatal",
    r"cannot open",
    r"could not find include file",
    r"no such vector",
    r"can't find",
    r"killed",
]
_FATAL_RE = re.compile("|".join(_FATAL), re.IGNORECASE)
# lines that look like errors but are harmless
_BENIGN_RE = re.compile(r"(warning|note:|errors? in|reset the|\.option|Error on line 0)", re.IGNORECASE)


@dataclass
class RunResult:
    name: str
    key: str
    dir: Path
    ok: bool
    reason: str = ""
    seconds: float = 0.0
    cached: bool = False
    meta: dict = field(default_factory=dict)

    @property
    def raw(self) -> Path:
        return self.dir / RAW_NAME

    @property
    def log(self) -> Path:
        return self.dir / "deck.log"

    def read(self):
        """The run's waveforms as a spicelib RawRead (raises KerfError for a failed run)."""
        from kerf.errors import KerfError
        from spicelib import RawRead

        if not self.ok:
            raise KerfError(f"run {self.name} ({self.dir})", f"failed: {self.reason}")
        return RawRead(str(self.raw), verbose=False)

    def read_all(self) -> list:
        """Every raw file of the run (out.raw, out2.raw, ...: one per noise analysis of the deck)."""
        from spicelib import RawRead

        self.read()  # raises for a failed run
        files = sorted(self.dir.glob("out*.raw"), key=lambda f: (len(f.name), f.name))
        return [RawRead(str(f), verbose=False) for f in files]


def deck_key(deck: str) -> str:
    return hashlib.sha256(deck.encode()).hexdigest()[:12]


_PATH_RE = re.compile(r"\S*/\S*")


def _reason_from_log(log: str) -> str:
    for line in log.splitlines():
        # paths are masked before matching: a run folder or bench under a path that happens to hold
        # 'killed', 'fatal' or 'error ' (ngspice echoes both) is no failure
        bare = _PATH_RE.sub("<path>", line)
        if _FATAL_RE.search(bare) and not _BENIGN_RE.search(bare):
            return line.strip()[:200]
    return ""


def run_deck(deck: str, name: str, timeout: float = 900.0, runs_dir: Path | None = None, force: bool = False) -> RunResult:
    """Run one deck; returns the cached result if the same deck already finished.

    The run folder is locked (runs/<name>-<key>.lock, fcntl.flock) while it is checked, (re)created
    and run, so two workers never share or delete one folder: the second waits and gets the cached
    result. `timeout` (s) is a safety guard against a hung ngspice, not a way to fail a run.
    """
    env.setup()
    key = deck_key(deck)
    root = Path(runs_dir or env.RUNS)
    root.mkdir(parents=True, exist_ok=True)
    with open(root / f"{name}-{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)  # released when the file closes, or by the kernel if we die
        return _run_locked(deck, name, key, root / f"{name}-{key}", timeout, force)


def _run_locked(deck: str, name: str, key: str, d: Path, timeout: float, force: bool) -> RunResult:
    """run_deck's work, done only by the holder of the folder's lock."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    done = d / "done"
    if done.exists() and not force:
        status = done.read_text().split("\n", 1)
        return RunResult(name, key, d, status[0] == "ok", status[1].strip() if len(status) > 1 else "", 0.0, True)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    env.place_spiceinit(d)
    (d / "deck.cir").write_text(deck)
    NGspiceSimulator.set_compatibility_mode("")  # 'kiltpsa' breaks .lib sections (TOOLCHAIN.md)
    t0 = time.time()
    reason = ""
    try:
        with open(d / "stdout.log", "w") as out:
            rc = NGspiceSimulator.run(d / "deck.cir", timeout=timeout, stdout=out, stderr=out, cwd=d)
    except Exception as exc:  # timeout or killed
        rc = -1
        reason = f"ngspice did not finish: {type(exc).__name__}: {' '.join(str(exc).split())[:160]}"
    dt = time.time() - t0
    log = ""
    for f in ("deck.log", "stdout.log"):
        if (d / f).exists():
            log += (d / f).read_text(errors="replace")
    if not reason and isinstance(rc, int) and rc < 0:  # subprocess: -N = ended by signal N
        try:
            sig = f"{signal.Signals(-rc).name} (signal {-rc})"
        except ValueError:
            sig = f"signal {-rc}"
        reason = f"ngspice was killed by {sig}"
    if not reason:
        reason = _reason_from_log(log)
    if not reason and rc != 0:
        reason = f"ngspice exited with code {rc}"
    if not reason and (not (d / RAW_NAME).exists() or (d / RAW_NAME).stat().st_size == 0):
        reason = "ngspice wrote no data (no out.raw)"
    if not reason:
        try:
            from spicelib import RawRead

            r = RawRead(str(d / RAW_NAME), verbose=False)
            if r.nPoints == 0:
                reason = "out.raw holds no points"
        except Exception as exc:
            reason = f"out.raw unreadable: {' '.join(str(exc).split())[:160]}"
    ok = not reason
    done.write_text(("ok" if ok else "failed") + "\n" + reason + "\n")
    return RunResult(name, key, d, ok, reason, dt, False)


def cores() -> int:
    """The cores this process may run on (its CPU affinity, e.g. under taskset or a container's limit)."""
    try:
        return len(os.sched_getaffinity(0)) or 2
    except (AttributeError, OSError):
        return os.cpu_count() or 2


def run_many(decks: list[tuple[str, str]], jobs: int | None = None, progress: str | None = None,
             timeout: float = 900.0, runs_dir: Path | None = None) -> list[RunResult]:
    """Run (name, deck) pairs in parallel over the machine's cores; order of results = order of decks.
    Run folders go to `runs_dir` (default env.RUNS).

    ngspice is a separate process, so threads are enough to keep every core busy.
    Progress goes to stderr as 'label: k/n done (f failed)'.
    """
    jobs = jobs or int(os.environ.get("KERF_JOBS", 0)) or cores()
    results: list[RunResult | None] = [None] * len(decks)
    # the same deck asked for twice (two figures sharing a run) is run once: one folder, one result
    unique: dict[tuple[str, str], list[int]] = {}
    for i, (name, deck) in enumerate(decks):
        unique.setdefault((name, deck_key(deck)), []).append(i)
    n = len(unique)
    nfail = 0
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(run_deck, decks[idx[0]][1], decks[idx[0]][0], timeout, runs_dir): idx
                for idx in unique.values()}
        for k, fut in enumerate(as_completed(futs), 1):
            rr = fut.result()
            for i in futs[fut]:
                results[i] = rr
            nfail += 0 if rr.ok else 1
            if progress and (n <= 20 or k % max(1, n // 20) == 0 or k == n):
                print(f"  {progress}: {k}/{n} runs done, {nfail} failed, {time.time() - t0:.0f} s",
                      file=sys.stderr, flush=True)
    return results  # type: ignore[return-value]
