"""Run folders, ngspice, the raw cache, the worker pool, progress.

A deck's key is sha256 of its text, of every file it reads (the cell netlist, cornerMOSlv.lib and the
model files its section includes, .spiceinit, the OSDI binaries) and of `ngspice -v`. Each attempt has
its own folder build/runs/<key>.<unique>/ and holds a lock on its key. A run that exits non-zero,
prints an error, lacks a vector or leaves a short or garbled raw file fails with its folder's path and
is never cached. A good raw file is published into build/cache/<key>.raw by an exclusive link; a cache
hit is read back and checked, and a garbled entry is evicted and run again.
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import Executor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import raw as rawmod

# Far above any measured run (the longest deck here takes seconds); a stuck run fails loudly
# with its folder. No result depends on it.
HANG_GUARD_S = 1800

RAW_NAME = "out.raw"
_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|doAnalyses:|timestep too small|singular matrix"
                         r"|no convergence|gmin stepping failed|source stepping failed"
                         r"|no such command|nodeset on non-existent node", re.I)


class RunError(Exception):
    """An ngspice run that failed; the message names its folder."""


@dataclass
class Deck:
    text: str
    label: str                         # progress: "sg13g2_dlhq_1 state 0x01 settle"
    needs: list[str]                   # vectors the raw file must hold
    files: list[Path] = field(default_factory=list)   # every file the deck reads, besides the kit's
    plots: int | None = 1


def cores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def ngspice_version(ngspice: str = "ngspice") -> str:
    exe = shutil.which(ngspice)
    if exe is None:
        raise RunError(f"{ngspice} is not on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60)
    if out.returncode != 0 or "ngspice" not in out.stdout:
        raise RunError(f"`{ngspice} -v` failed: {out.stdout}{out.stderr}")
    return out.stdout


def log_errors(text: str) -> list[str]:
    """Lines of an ngspice log that report an error."""
    return [ln for ln in text.splitlines() if _ERROR_LINE.search(ln)]


class Runner:
    def __init__(self, kit: kitmod.Kit, build: Path, section: str, jobs: int | None = None,
                 executor: Executor | None = None, ngspice: str = "ngspice", quiet: bool = False):
        self.kit = kit
        self.build = Path(build)
        self.section = section
        self.jobs = jobs or cores()
        self.executor = executor or ThreadPoolExecutor(max_workers=self.jobs)
        self.ngspice = ngspice
        self.quiet = quiet
        self.cache = self.build / "cache"
        self.runs = self.build / "runs"
        self.cache.mkdir(parents=True, exist_ok=True)
        self.runs.mkdir(parents=True, exist_ok=True)
        self._version = ngspice_version(ngspice)
        self._base_files = ([kit.stdcell_spice] + kitmod.model_files(kit, section)
                            + [kit.spiceinit] + kitmod.osdi_files(kit))
        self._digest_cache: dict[Path, str] = {}
        self._lock = threading.Lock()
        self.done = 0
        self.total = 0
        self.fresh = 0

    # -- keys
    def _file_digest(self, p: Path) -> str:
        p = Path(p)
        with self._lock:
            if p in self._digest_cache:
                return self._digest_cache[p]
        try:
            d = hashlib.sha256(p.read_bytes()).hexdigest()
        except OSError as e:
            raise RunError(f"cannot read {p}, which a deck reads: {e}") from e
        with self._lock:
            self._digest_cache[p] = d
        return d

    def key(self, deck: Deck) -> str:
        h = hashlib.sha256()
        h.update(deck.text.encode())
        for p in self._base_files + list(deck.files):
            h.update(b"\0" + Path(p).name.encode() + b"\0" + self._file_digest(p).encode())
        h.update(self._version.encode())
        return h.hexdigest()

    # -- progress
    def plan(self, n: int) -> None:
        with self._lock:
            self.total += n

    def _progress(self, label: str, how: str) -> None:
        with self._lock:
            self.done += 1
            if self.done > self.total:
                self.total = self.done
            line = f"[{self.done}/{self.total}] {label}" + ("" if how == "run" else f" ({how})")
        if not self.quiet:
            print(line, file=sys.stderr, flush=True)

    # -- one deck
    def run(self, deck: Deck) -> list[rawmod.Plot]:
        key = self.key(deck)
        cached = self.cache / f"{key}.raw"
        with open(self.runs / f"{key}.lock", "w") as lockf:
            fcntl.flock(lockf, fcntl.LOCK_EX)
            if cached.exists():
                try:
                    plots = rawmod.check_raw(cached, deck.needs, deck.plots)
                    self._progress(deck.label, "cached")
                    return plots
                except rawmod.RawError:
                    cached.unlink()            # garbled entry: evict and run again
            folder = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=self.runs))
            plots = self._attempt(deck, folder)
            try:
                os.link(folder / RAW_NAME, cached)
            except FileExistsError:
                pass                            # the first writer wins
            self.fresh += 1
            self._progress(deck.label, "run")
            return plots

    def _attempt(self, deck: Deck, folder: Path) -> list[rawmod.Plot]:
        (folder / "deck.sp").write_text(deck.text)
        shutil.copy(self.kit.spiceinit, folder / ".spiceinit")
        log = folder / "run.log"
        try:
            with open(log, "w") as lf:
                proc = subprocess.run([self.ngspice, "-b", "deck.sp"], cwd=folder, env=self.kit.env(),
                                      stdout=lf, stderr=subprocess.STDOUT, timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired as e:
            raise RunError(f"{deck.label}: ngspice ran past the hang guard ({HANG_GUARD_S} s): {folder}") from e
        text = log.read_text(errors="replace")
        if proc.returncode != 0:
            raise RunError(f"{deck.label}: ngspice exited {proc.returncode}: {folder}\n"
                           + "\n".join(text.splitlines()[-15:]))
        errs = log_errors(text)
        if errs:
            raise RunError(f"{deck.label}: ngspice printed an error: {folder}\n" + "\n".join(errs[:10]))
        try:
            return rawmod.check_raw(folder / RAW_NAME, deck.needs, deck.plots)
        except rawmod.RawError as e:
            raise RunError(f"{deck.label}: {e}: {folder}") from e

    # -- many
    def map(self, fn, items):
        """fn(item) for each item on the pool; results in order; the first failure is raised."""
        futures = [self.executor.submit(fn, it) for it in items]
        results, first = [], None
        for f in futures:
            try:
                results.append(f.result())
            except Exception as e:     # collect, then raise the first, after all have finished
                results.append(None)
                first = first or e
        if first is not None:
            raise first
        return results
