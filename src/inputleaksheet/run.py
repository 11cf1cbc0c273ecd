"""Run folders, ngspice, the raw cache, the worker pool, progress.

A deck's key is sha256 of its text, of every file it reads (the cell netlist, cornerMOSlv.lib and the
model files its section includes, .spiceinit, the OSDI binaries) and of `ngspice -v`. A deck whose raw
file is in build/cache is read back and checked there, without a lock. Otherwise the run takes the
key's lock (build/runs/<key>.lock), looks in the cache again, and makes its own folder
build/runs/<key>.<unique>/. A run that exits non-zero, prints an error, lacks a vector or leaves a
short, garbled or bad raw file (raw.check_raw: values not finite; a transient's time not from 0 to the
deck's stop time, rising strictly) fails with its folder's path, keeps its folder with the error in its
file `failed`, and is never cached. A good raw file is published into build/cache/<key>.raw by an
exclusive link, and then its run folder is removed; a bad cache entry is evicted and run again. The
lock file is removed when the run ends, whatever its end.

Each ngspice process is started in its own session (process group), tracked by its process id, and
killed by the kernel when the thread that started it ends (a parent-death signal), so a `sim` killed
with SIGKILL leaves no ngspice running. An interrupt (Ctrl-C) during Runner.map starts no more decks,
ends every ngspice process the runner started, removes their run folders, waits for the pool, and
then raises KeyboardInterrupt to the caller. Publishing is one link, so the cache never holds a
partial entry.

sweep() removes the abandoned run folders of a build: those without `failed` whose key lock it can
take, so that no live attempt holds them (a process killed mid-run leaves such a folder and its lock
file). A new Runner and every `check` call it.
"""
from __future__ import annotations

import ctypes
import fcntl
import functools
import hashlib
import json
import os
import re
import select
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import Executor, ThreadPoolExecutor
from concurrent.futures import wait as wait_futures
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import raw as rawmod

# Far above any measured run (the longest deck here takes seconds); a stuck run fails loudly
# with its folder. No result depends on it.
HANG_GUARD_S = 1800

RAW_NAME = "out.raw"

# A failed run's folder holds this file, with the error; a later Runner keeps such a folder.
FAILED_NAME = "failed"

# An attempt's folder: build/runs/<key>.<unique>, the unique part from tempfile.mkdtemp.
_RUN_FOLDER = re.compile(r"([0-9a-f]{64})\.\w+")
_LOCK_FILE = re.compile(r"[0-9a-f]{64}\.lock")

# prctl option of Linux (linux/prctl.h)
_PR_SET_PDEATHSIG = 1
_SIGKILL = int(signal.SIGKILL)


def _libc_prctl():
    try:
        return ctypes.CDLL(None, use_errno=True).prctl
    except (OSError, AttributeError):
        return None


_PRCTL = _libc_prctl()


def _die_with_parent(parent: int) -> None:
    """Between fork and exec of an ngspice process: ask for SIGKILL when the thread that forked it
    ends, and end at once when the parent has already gone.

    This runs in the child of a process with threads, so it calls prctl (looked up before the fork)
    and getppid and nothing that takes a lock. The kernel sends the signal when the forking thread
    ends, not the process: the runner starts each ngspice in the thread that then waits for it.
    """
    if _PRCTL(_PR_SET_PDEATHSIG, _SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)

# The deck templates set ngspice's strict_errorhandling before the circuit is parsed: `pre_set
# strict_errorhandling` in .control. Run with ngspice 45 (test_run.py, test_strict_errorhandling_*):
# on a device line naming an unknown model it prints "ERROR: fatal error in ngspice, exit(1)" and
# exits 1 at parse, before .control runs; without it, or with a plain `set` in .control (which runs
# after parsing), it prints "Simulation interrupted due to error!" and goes on to the batch-mode
# check. On a B-source expression out of range (ln of -2 V) it exits 1 at the first evaluation error
# instead of stepping gmin and sources first. An unknown .control command is no error to it: the run
# exits 0, so the log check below stays as a second net.
_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:|doAnalyses:|timestep too small|singular matrix"
                         r"|no convergence|gmin stepping failed|source stepping failed"
                         r"|no such command|nodeset on non-existent node", re.I)


class RunError(Exception):
    """An ngspice run that failed; the message names its folder."""


class Interrupted(RunError):
    """A deck not started, or ended, because its runner was interrupted."""


@dataclass
class Deck:
    text: str
    label: str                         # progress: "sg13g2_dlhq_1 state 0x01 settle"
    needs: list[str]                   # vectors the raw file must hold
    files: list[Path] = field(default_factory=list)   # every file the deck reads, besides the kit's
    plots: int | None = 1
    tstop: float | list[float] | None = None   # a transient's stop time (s) as the deck prints it, or one a
                                               # plot; None for .op
    kind: str = ""                     # the template: settle, bank, pincap, arc, path (the CPU tally's key)
    parts: dict[str, str] = field(default_factory=dict)   # further netlists the deck sources, by file name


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


def _wait(proc: subprocess.Popen, timeout: float) -> float:
    """Wait for an ngspice process at most `timeout` seconds; its CPU seconds, user and system, from
    wait4. Sets proc.returncode; raises subprocess.TimeoutExpired and leaves the process running."""
    deadline = time.monotonic() + timeout
    delay = 0.0005
    while True:
        pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
        if pid:
            proc.returncode = os.waitstatus_to_exitcode(status)
            return usage.ru_utime + usage.ru_stime
        left = deadline - time.monotonic()
        if left <= 0:
            raise subprocess.TimeoutExpired(proc.args, timeout)
        time.sleep(min(delay, left, 0.05))
        delay *= 2


def log_errors(text: str) -> list[str]:
    """Lines of an ngspice log that report an error."""
    return [ln for ln in text.splitlines() if _ERROR_LINE.search(ln)]


def _take_key(path: Path, wait: bool) -> int | None:
    """Open and lock a key's lock file; its descriptor, or None when another holds it and wait is False.

    The holder removes the file at the end of its run. A process that opened the file before that gets
    the lock only then, on a file no longer under build/runs, so it lets that one go and locks the file
    now at the path: two holders of one key never both return from here.
    """
    while True:
        fd = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(fd, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
            held = os.fstat(fd)
            try:
                now = os.stat(path)
            except FileNotFoundError:
                now = None
        except BlockingIOError:
            os.close(fd)
            return None
        except BaseException:
            os.close(fd)
            raise
        if now is not None and (now.st_dev, now.st_ino) == (held.st_dev, held.st_ino):
            return fd
        os.close(fd)


def _drop_key(fd: int, path: Path) -> None:
    """Remove a key's lock file while it is held, then let the lock go."""
    try:
        os.unlink(path)
    except FileNotFoundError:
        pass
    finally:
        os.close(fd)


def sweep(build: Path, quiet: bool = False) -> list[Path]:
    """Remove the abandoned run folders of a build and the lock files no process holds.

    A run folder without FAILED_NAME is abandoned when its key lock can be taken at once: no attempt
    holds it, so its process has died. A folder whose lock is held belongs to a live run. A build
    without build/runs is left as it is.
    """
    runs = Path(build) / "runs"
    if not runs.is_dir():
        return []
    removed = []
    for folder in sorted(runs.iterdir()):
        m = _RUN_FOLDER.fullmatch(folder.name)
        if not m or not folder.is_dir() or (folder / FAILED_NAME).exists():
            continue
        lock = runs / f"{m.group(1)}.lock"
        fd = _take_key(lock, wait=False)
        if fd is None:
            continue
        try:
            if folder.is_dir() and not (folder / FAILED_NAME).exists():
                shutil.rmtree(folder, ignore_errors=True)
                removed.append(folder)
        finally:
            _drop_key(fd, lock)

    # lock files left by a killed process
    for lock in sorted(runs.glob("*.lock")):
        if _LOCK_FILE.fullmatch(lock.name):
            fd = _take_key(lock, wait=False)
            if fd is not None:
                _drop_key(fd, lock)
    if removed and not quiet:
        sys.stderr.write(f"removed {len(removed)} abandoned run folder{'s' if len(removed) > 1 else ''} "
                         f"from {runs} (no process held their key)\n")
        sys.stderr.flush()
    return removed


class _Miss(BaseException):
    """A deck not in the cache, met while a job is tried in the calling thread. It derives from
    BaseException so that no `except Exception` of a deck procedure can take it."""


class _Trial:
    """What a job tried in the calling thread has planned and read from the cache, made known only
    when the job ends there."""

    def __init__(self):
        self.planned = 0
        self.hits: list[str] = []


class Runner:
    def __init__(self, kit: kitmod.Kit, build: Path, section: str, jobs: int | None = None,
                 executor: Executor | None = None, ngspice: str = "ngspice", quiet: bool = False):
        self.kit = kit
        self.build = Path(build)
        self.section = section
        self.jobs = jobs or cores()
        self._own_executor = executor is None
        self.executor = executor or ThreadPoolExecutor(max_workers=self.jobs)
        self.ngspice = ngspice
        self.quiet = quiet
        self.cache = self.build / "cache"
        self.runs = self.build / "runs"
        if _PRCTL is None:
            raise RunError("this system has no prctl, which ends ngspice with its parent (Linux only)")
        self._version = ngspice_version(ngspice)     # before any folder is made: a missing ngspice leaves none
        self.cache.mkdir(parents=True, exist_ok=True)
        self.runs.mkdir(parents=True, exist_ok=True)
        self._base_files = ([kit.stdcell_spice] + kitmod.model_files(kit, section)
                            + [kit.spiceinit] + kitmod.osdi_files(kit))
        self._digest_cache: dict[Path, str] = {}
        self._base_part: bytes | None = None
        self._lock = threading.Lock()
        self._local = threading.local()          # .trial: the _Trial of a job tried in this thread
        self._stop = threading.Event()           # set by interrupt(): no more decks start
        self._live: dict[int, subprocess.Popen] = {}   # pid -> ngspice process still running
        self._started: list[int] = []            # pid of every ngspice process started, in order
        self.done = 0
        self.total = 0
        self.fresh = 0
        self.cpu: dict[str, list] = {}           # deck kind -> [decks run, CPU seconds], fresh runs only
        self.evaluations: dict[str, int] = {}    # search kind -> evaluations of its fresh searches
        self.ended: list[Path] = []              # run folders of the decks an interrupt ended
        self.failed: list[Path] = []             # run folders of failed decks, kept
        self.swept = sweep(self.build, quiet)    # abandoned run folders removed

    def left_on_disk(self) -> str:
        """What this runner's interrupted or failed decks left under build/runs."""
        gone = [f for f in self.ended if not f.exists()]
        stayed = [f for f in self.ended if f.exists()]
        parts = []
        if gone:
            parts.append(f"ended {len(gone)} ngspice run{'s' if len(gone) > 1 else ''} and removed "
                         f"{'their folders' if len(gone) > 1 else 'its folder'}")
        if stayed:
            parts.append(f"left {', '.join(str(f) for f in stayed)} (a later run removes it)")
        if self.failed:
            parts.append(f"kept {', '.join(str(f) for f in self.failed)} of a failed deck")
        return "; ".join(parts) or f"no run folder left in {self.runs}"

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

    def _file_part(self, p: Path) -> bytes:
        return b"\0" + Path(p).name.encode() + b"\0" + self._file_digest(p).encode()

    def key(self, deck: Deck) -> str:
        # join the kit files' names and digests once a runner: every deck reads them
        if self._base_part is None:
            self._base_part = b"".join(self._file_part(p) for p in self._base_files)
        h = hashlib.sha256()
        h.update(deck.text.encode())
        for name, text in sorted(deck.parts.items()):
            h.update(b"\0" + name.encode() + b"\0" + text.encode())
        h.update(self._base_part)
        for p in deck.files:
            h.update(self._file_part(p))
        h.update(self._version.encode())
        return h.hexdigest()

    # -- progress
    def plan(self, n: int) -> None:
        if self._trying():
            self._local.trial.planned += n
            return
        with self._lock:
            self.total += n

    def _progress(self, label: str, how: str) -> None:
        with self._lock:
            self.done += 1
            if self.done > self.total:
                self.total = self.done
            line = f"[{self.done}/{self.total}] {label}" + ("" if how == "run" else f" ({how})")
            if not self.quiet:                  # one write under the lock: lines of two workers never mix
                sys.stderr.write(line + "\n")
                sys.stderr.flush()

    # -- processes
    def pids(self) -> list[int]:
        """Process ids of every ngspice process this runner started, in the order started."""
        with self._lock:
            return list(self._started)

    def _end(self, proc: subprocess.Popen) -> None:
        """End an ngspice process and its process group by its id (SIGKILL); one already gone is skipped."""
        if proc.poll() is not None:
            return
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def interrupt(self, futures=()) -> None:
        """Start no more decks, end every ngspice process still running, cancel the futures not
        started and wait for the others. The runner starts no deck after this."""
        with self._lock:
            self._stop.set()
            live = list(self._live.values())
        for f in futures:
            f.cancel()
        for proc in live:
            self._end(proc)
        while True:
            try:
                wait_futures(list(futures))
                break
            except KeyboardInterrupt:          # a second Ctrl-C: end what runs again, keep waiting
                with self._lock:
                    live = list(self._live.values())
                for proc in live:
                    self._end(proc)
        if self._own_executor:
            self.executor.shutdown(wait=True, cancel_futures=True)

    # -- one deck
    def run(self, deck: Deck) -> list[rawmod.Plot]:
        if self._stop.is_set():
            raise Interrupted(f"{deck.label}: not started: the run was interrupted")
        key = self.key(deck)
        cached = self.cache / f"{key}.raw"

        # read a published entry without the lock: it is whole from its first link on
        plots = self._read_cached(deck, cached)
        if plots is not None:
            return plots
        if self._trying():
            raise _Miss()
        lock = self.runs / f"{key}.lock"
        fd = _take_key(lock, wait=True)
        try:
            return self._run_locked(deck, key, cached)
        finally:
            _drop_key(fd, lock)

    def _read_cached(self, deck: Deck, cached: Path) -> list[rawmod.Plot] | None:
        """The checked plots of a cache entry, or None when there is none or it fails its check."""
        if not cached.exists():
            return None
        try:
            plots = rawmod.check_raw(cached, deck.needs, deck.plots, deck.tstop)
        except rawmod.RawError:
            return None
        self._hit(deck.label)
        return plots

    def _trying(self) -> bool:
        """A job is being tried in this thread from the cache alone."""
        return getattr(self._local, "trial", None) is not None

    def _hit(self, label: str) -> None:
        """The progress line of a cache hit, held back while a job is tried."""
        if self._trying():
            self._local.trial.hits.append(label)
        else:
            self._progress(label, "cached")

    def _run_locked(self, deck: Deck, key: str, cached: Path) -> list[rawmod.Plot]:
        # look again: the lock's last holder may have published the key
        if cached.exists():
            try:
                plots = rawmod.check_raw(cached, deck.needs, deck.plots, deck.tstop)
                self._progress(deck.label, "cached")
                return plots
            except rawmod.RawError:
                cached.unlink()                # bad entry: evict and run again
        folder = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=self.runs))
        try:
            plots = self._attempt(deck, folder)
        except Interrupted:
            raise
        except RunError as e:
            # mark the folder while the key is locked: a later sweep keeps it
            (folder / FAILED_NAME).write_text(f"{e}\n")
            with self._lock:
                self.failed.append(folder)
            raise
        try:
            os.link(folder / RAW_NAME, cached)
        except FileExistsError:
            pass                                # the first writer wins
        shutil.rmtree(folder)                   # published: the cache entry holds the raw file
        with self._lock:
            self.fresh += 1
        self._progress(deck.label, "run")
        return plots

    def _attempt(self, deck: Deck, folder: Path) -> list[rawmod.Plot]:
        (folder / "deck.sp").write_text(deck.text)
        for name, text in deck.parts.items():
            if Path(name).name != name or name in ("deck.sp", RAW_NAME, ".spiceinit"):
                raise RunError(f"{deck.label}: part {name!r} is not a plain file name of its own")
            (folder / name).write_text(text)
        shutil.copy(self.kit.spiceinit, folder / ".spiceinit")
        log = folder / "run.log"
        with open(log, "w") as lf:
            with self._lock:                   # no process starts once interrupt() has taken the lock
                if self._stop.is_set():
                    shutil.rmtree(folder)      # nothing ran in it
                    raise Interrupted(f"{deck.label}: not started: the run was interrupted")
                proc = subprocess.Popen([self.ngspice, "-b", "deck.sp"], cwd=folder, env=self.kit.env(),
                                        stdout=lf, stderr=subprocess.STDOUT, start_new_session=True,
                                        preexec_fn=functools.partial(_die_with_parent, os.getpid()))
                self._live[proc.pid] = proc
                self._started.append(proc.pid)
            try:
                cpu = _wait(proc, HANG_GUARD_S)
            except subprocess.TimeoutExpired as e:
                self._end(proc)
                proc.wait()
                raise RunError(f"{deck.label}: ngspice ran past the hang guard ({HANG_GUARD_S} s): "
                               f"{folder}") from e
            except BaseException:              # an interrupt in the thread that waits: end the process
                self._end(proc)
                proc.wait()
                self._drop(folder)
                raise
            finally:
                with self._lock:
                    self._live.pop(proc.pid, None)
        if self._stop.is_set():
            self._drop(folder)
            raise Interrupted(f"{deck.label}: ended by an interrupt (exit {proc.returncode})")
        text = log.read_text(errors="replace")
        if proc.returncode != 0:
            raise RunError(f"{deck.label}: ngspice exited {proc.returncode}: {folder}\n"
                           + "\n".join(text.splitlines()[-15:]))
        errs = log_errors(text)
        if errs:
            raise RunError(f"{deck.label}: ngspice printed an error: {folder}\n" + "\n".join(errs[:10]))
        try:
            plots = rawmod.check_raw(folder / RAW_NAME, deck.needs, deck.plots, deck.tstop)
        except rawmod.RawError as e:
            raise RunError(f"{deck.label}: {e}: {folder}") from e
        with self._lock:
            tally = self.cpu.setdefault(deck.kind or "other", [0, 0.0])
            tally[0] += 1
            tally[1] += cpu
        return plots

    def _drop(self, folder: Path) -> None:
        """Remove the folder of a run an interrupt ended; it holds nothing worth keeping."""
        shutil.rmtree(folder, ignore_errors=True)
        with self._lock:
            self.ended.append(folder)

    def cpu_lines(self) -> list[str]:
        """One line a deck kind run here: its count and CPU seconds (user + system, from the kernel). A
        search kind counts its searches and their evaluations."""
        with self._lock:
            items = sorted(self.cpu.items())
            evals = dict(self.evaluations)
        return [f"{kind}: {n} searches run, {evals[kind]} evaluations, {sec:.1f} s CPU" if kind in evals
                else f"{kind}: {n} decks run, {sec:.1f} s CPU" for kind, (n, sec) in items]

    # -- many
    def map(self, fn, items):
        """fn(item) for each item; results in order; the first failure is raised, after all have ended.

        Each item is first tried in the calling thread, where every deck it runs must come from the
        cache. At its first deck that does not, the try is dropped, with its progress lines and plans,
        and the item goes to the pool, which runs it again from its start. A warm build so reads its
        cache without waiting on the workers, and gives the same results.

        KeyboardInterrupt in the calling thread: interrupt() (no more decks start, every ngspice
        process still running is ended, the pool stops), then KeyboardInterrupt is raised again.
        """
        if self._trying():
            return [fn(it) for it in items]      # inside a try: a miss ends the outer one
        outcomes: list = []                      # (passed, result or error) of each item
        futures: dict[int, object] = {}
        try:
            for k, it in enumerate(items):
                outcome = self._try_cached(fn, it)
                if outcome is None:
                    futures[k] = self.executor.submit(fn, it)
                outcomes.append(outcome)
            for k, f in futures.items():
                try:
                    outcomes[k] = (True, f.result())
                except Exception as e:     # collect, then raise the first, after all have finished
                    outcomes[k] = (False, e)
        except KeyboardInterrupt:
            self.interrupt(list(futures.values()))
            raise
        for passed, value in outcomes:
            if not passed:
                raise value
        return [value for _, value in outcomes]

    def _try_cached(self, fn, item):
        """(passed, result or error) of fn(item) run in this thread from the cache alone, or None when
        it needs a deck the cache does not hold."""
        trial = self._local.trial = _Trial()
        try:
            outcome = (True, fn(item))
        except _Miss:
            return None
        except Exception as e:
            outcome = (False, e)
        finally:
            self._local.trial = None
        self.plan(trial.planned)
        for label in trial.hits:
            self._progress(label, "cached")
        return outcome


# ---------------------------------------------------------------- searches: ngspice driven command by command

# A line ngspice's pipe mode prints after each batch of commands, so that the reader knows the batch
# has ended; the counter makes every marker its own.
_MARK = "inputleaksheet-batch-end"
SESSION_RAW = "eval.raw"
QUIT_S = 5                  # a session's process has this long to quit before it is killed (a hung one never does)
SEARCH_SUFFIX = ".search.json"


class Session:
    """One ngspice process in pipe mode (`ngspice -p deck.sp`) in a run folder: the deck's models and
    netlist are loaded once, and each evaluation sends its commands (alter, tran), writes the raw file
    and reads it back. An error line, a missing vector, a garbled raw file, a process that ends or an
    evaluation that runs past the hang guard fails with the folder's path."""

    def __init__(self, runner: "Runner", deck: Deck, folder: Path):
        self.runner = runner
        self.deck = deck
        self.folder = folder
        self.evaluations = 0
        self.cpu = 0.0
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck.text)
        shutil.copy(runner.kit.spiceinit, folder / ".spiceinit")
        with runner._lock:
            if runner._stop.is_set():
                raise Interrupted(f"{deck.label}: not started: the run was interrupted")
            self._log = open(folder / "run.log", "w")
            self.proc = subprocess.Popen([runner.ngspice, "-p", "deck.sp"], cwd=folder, env=runner.kit.env(),
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                         start_new_session=True, bufsize=0,
                                         preexec_fn=functools.partial(_die_with_parent, os.getpid()))
            runner._live[self.proc.pid] = self.proc
            runner._started.append(self.proc.pid)
        self._buffer = b""

        # wait until the deck is loaded and its .control part has run
        self.batch([])

    def _fail(self, what: str) -> RunError:
        return RunError(f"{self.deck.label}: {what}: {self.folder}")

    def batch(self, commands: list[str]) -> list[str]:
        """Send commands and the end marker; the lines ngspice printed for them. A line that reports an
        error fails the session."""
        mark = f"{_MARK}-{self.evaluations}-{len(commands)}"
        text = "".join(c + "\n" for c in commands) + f"echo {mark}\n"
        self._log.write(text)
        try:
            self.proc.stdin.write(text.encode())
        except (BrokenPipeError, OSError) as e:
            raise self._fail(f"ngspice ended before the commands were sent ({e})") from None
        deadline = time.monotonic() + HANG_GUARD_S
        lines = []
        while True:
            while b"\n" in self._buffer:
                raw, self._buffer = self._buffer.split(b"\n", 1)
                line = raw.decode(errors="replace")
                self._log.write(line + "\n")
                if line.strip() == mark:
                    self._log.flush()
                    errs = log_errors("\n".join(lines))
                    if errs:
                        raise self._fail("ngspice printed an error\n" + "\n".join(errs[:10]))
                    return lines
                lines.append(line)
            if self.runner._stop.is_set():
                raise Interrupted(f"{self.deck.label}: ended by an interrupt")
            left = deadline - time.monotonic()
            if left <= 0:
                raise self._fail(f"an evaluation ran past the hang guard ({HANG_GUARD_S} s)")
            ready, _, _ = select.select([self.proc.stdout], [], [], min(left, 0.5))
            if ready:
                chunk = os.read(self.proc.stdout.fileno(), 65536)
                if not chunk:
                    self._log.flush()
                    raise self._fail("ngspice ended in the middle of an evaluation\n"
                                     + "\n".join(lines[-15:]))
                self._buffer += chunk

    def evaluate(self, commands: list[str], saves: list[str], tstop: float) -> rawmod.Plot:
        """Run the commands (their last a `tran` to tstop), write the saved vectors and read them back."""
        self.evaluations += 1
        out = self.folder / SESSION_RAW
        out.unlink(missing_ok=True)
        self.batch(commands + [f"write {SESSION_RAW} {' '.join(saves)}"])
        try:
            [plot] = rawmod.check_raw(out, ["time"] + [s.lower() for s in saves], 1, tstop)
        except rawmod.RawError as e:
            raise self._fail(f"evaluation {self.evaluations}: {e}") from None
        return plot

    def close(self) -> float:
        """End the process (quit, then SIGKILL if it stays); its CPU seconds. The process is reaped by
        wait4 alone (never poll), so that its CPU seconds are read even when it has already ended."""
        try:
            self.proc.stdin.write(b"quit\n")
            self.proc.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        try:
            self.cpu = _wait(self.proc, QUIT_S)
        except subprocess.TimeoutExpired:
            self.runner._end(self.proc)
            self.cpu = _wait(self.proc, QUIT_S)
        finally:
            with self.runner._lock:
                self.runner._live.pop(self.proc.pid, None)
            self._log.close()
        return self.cpu


def search_key(runner: "Runner", decks: list[Deck], params: dict) -> str:
    """A search's key: its decks' keys and its parameters (JSON, keys sorted)."""
    h = hashlib.sha256()
    for d in decks:
        h.update(runner.key(d).encode() + b"\0")
    h.update(json.dumps(params, sort_keys=True).encode())
    return h.hexdigest()


def _read_search(cached: Path, key: str) -> dict | None:
    """A cached search record, or None when there is none or it is not a record of this key."""
    try:
        rec = json.loads(cached.read_text())
    except (OSError, UnicodeDecodeError, ValueError):
        return None
    return rec if isinstance(rec, dict) and rec.get("key") == key else None


def run_search(runner: "Runner", label: str, decks: list[Deck], params: dict, fn, kind: str = "search") -> dict:
    """A search over sessions of `decks` (opened as fn asks for them: fn(open) with open(i) -> Session),
    whose record (a dict that JSON holds) is cached under search_key. A cached record is read back
    without ngspice, and without the key's lock. A search that fails keeps its folder with the error in
    `failed`."""
    if runner._stop.is_set():
        raise Interrupted(f"{label}: not started: the run was interrupted")
    key = search_key(runner, decks, params)
    cached = runner.cache / f"{key}{SEARCH_SUFFIX}"
    rec = _read_search(cached, key)
    if rec is not None:
        runner._hit(label)
        return rec
    if runner._trying():
        raise _Miss()
    lock = runner.runs / f"{key}.lock"
    fd = _take_key(lock, wait=True)
    try:
        return _search_locked(runner, label, decks, fn, kind, key, cached)
    finally:
        _drop_key(fd, lock)


def _search_locked(runner: "Runner", label: str, decks: list[Deck], fn, kind: str, key: str, cached: Path) -> dict:
    # look again: the lock's last holder may have published the key
    if cached.exists():
        rec = _read_search(cached, key)
        if rec is not None:
            runner._progress(label, "cached")
            return rec
        cached.unlink()                         # bad entry: evict and search again
    folder = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=runner.runs))
    sessions: dict[int, Session] = {}

    def open_session(i: int) -> Session:
        if i not in sessions:
            sessions[i] = Session(runner, decks[i], folder / f"deck{i}")
        return sessions[i]

    cpu = 0.0
    try:
        try:
            rec = fn(open_session)
        finally:
            for s in sessions.values():
                cpu += s.close()
    except Interrupted:
        runner._drop(folder)
        raise
    except BaseException as e:
        if isinstance(e, KeyboardInterrupt):
            runner._drop(folder)
            raise
        (folder / FAILED_NAME).write_text(f"{e}\n")
        with runner._lock:
            runner.failed.append(folder)
        if isinstance(e, RunError):
            raise
        raise RunError(f"{label}: {e}: {folder}") from e
    rec = {**rec, "key": key, "evaluations": sum(s.evaluations for s in sessions.values())}
    (folder / "search.json").write_text(json.dumps(rec, indent=1) + "\n")
    try:
        os.link(folder / "search.json", cached)
    except FileExistsError:
        pass                                    # the first writer wins
    shutil.rmtree(folder)
    with runner._lock:
        runner.fresh += 1
        tally = runner.cpu.setdefault(kind, [0, 0.0])
        tally[0] += 1
        tally[1] += cpu
        runner.evaluations[kind] = runner.evaluations.get(kind, 0) + rec["evaluations"]
    runner._progress(label, "run")
    return rec
