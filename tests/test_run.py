"""run.py: deck keys, run folders, the raw cache, failures, two runs at once, key locks and their
removal, the hang guard, strict_errorhandling, an interrupt, the cache read in the calling thread.

Design review findings 6 (concurrent runs and a stale cache) and 10 (no bound on a stuck run).
Every test has its own build folder under tmp_path; at most two ngspice processes run at once.
"""
from __future__ import annotations

import fcntl
import functools
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import decks
from inputleaksheet import kit as kitmod
from inputleaksheet import run
from inputleaksheet.check import CHECKS
from inputleaksheet.run import Deck, Runner, RunError, log_errors

CASES = Path(__file__).resolve().parent / "cases"
REPO = CASES.parents[1]
CELLS_FILE = None   # the package's cells file

# 1 V across 1 kOhm: V(a) = 1 V, and the source's branch current is -1 mA (ngspice reports the
# current into the + terminal, and the source delivers 1 mA). Its .control block starts as the
# templates' does.
OP_DECK = """* inputleaksheet test deck: 1 V across 1 kOhm
V1 a 0 1
R1 a 0 1k
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
op
write out.raw
.endc
.end
"""
OP_NEEDS = ["v(a)", "i(v1)"]


@pytest.fixture(scope="module")
def sg13g2() -> kitmod.Kit:
    return kitmod.open_kit("ihp-sg13g2")


@pytest.fixture
def runner(sg13g2, tmp_path) -> Runner:
    return Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=1, quiet=True)


def op_deck(text: str = OP_DECK, needs=None, **kw) -> Deck:
    return Deck(text, "1 V across 1 kOhm .op", list(OP_NEEDS if needs is None else needs), **kw)


def folders(r: Runner, key: str) -> list[Path]:
    """Run folders of a key: build/runs/<key>.<unique>/."""
    return sorted(p for p in r.runs.glob(f"{key}.*") if p.is_dir())


def check_op(plots) -> None:
    assert len(plots) == 1
    assert plots[0]["v(a)"][0] == pytest.approx(1.0, rel=1e-9)
    assert plots[0]["i(v1)"][0] == pytest.approx(-1e-3, rel=1e-9)


def executable_copy(name: str, tmp_path: Path) -> str:
    dst = tmp_path / name
    shutil.copy(CASES / name, dst)
    dst.chmod(0o755)
    return str(dst)


# ---------------------------------------------------------------- keys

def test_key_follows_deck_text(runner):
    k0 = runner.key(op_deck())
    assert re.fullmatch(r"[0-9a-f]{64}", k0)
    assert runner.key(op_deck()) == k0
    assert runner.key(op_deck(OP_DECK.replace("R1 a 0 1k", "R1 a 0 2k"))) != k0
    assert runner.key(op_deck(OP_DECK + "\n")) != k0


def test_key_follows_every_file_a_deck_reads(sg13g2, tmp_path):
    build = tmp_path / "build"
    extra = tmp_path / "stimulus.inc"
    extra.write_text("* stimulus, first version\n")
    deck = op_deck(files=[extra])
    k_plain = Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True).key(op_deck())
    k1 = Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True).key(deck)
    assert k1 != k_plain
    extra.write_text("* stimulus, second version\n")
    k2 = Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True).key(deck)
    assert k2 != k1
    extra.write_text("* stimulus, first version\n")
    assert Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True).key(deck) == k1


def test_key_of_a_missing_file_is_a_run_error(runner, tmp_path):
    with pytest.raises(RunError, match="nosuch.inc"):
        runner.key(op_deck(files=[tmp_path / "nosuch.inc"]))


def test_key_follows_ngspice_version(runner, monkeypatch):
    k0 = runner.key(op_deck())
    assert "ngspice" in runner._version
    monkeypatch.setattr(runner, "_version", runner._version.replace("ngspice", "ngspice-other"))
    assert runner.key(op_deck()) != k0


def test_base_files_are_the_kit_files_a_deck_reads(runner, sg13g2):
    base = [Path(p) for p in runner._base_files]
    names = [p.name for p in base]
    assert len(set(base)) == len(base)
    assert all(p.is_file() for p in base)
    assert sg13g2.stdcell_spice in base
    assert sg13g2.corner_lib in base
    assert sg13g2.spiceinit in base
    # mos_tt of cornerMOSlv.lib includes sg13g2_moslv_mod.lib, which includes sg13g2_moslv_parm.lib
    for name in ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        assert sg13g2.models_dir / name in base
    # every OSDI binary that .spiceinit loads
    loaded = re.findall(r"^\s*osdi\s+'[^']*/([^/']+\.osdi)'", sg13g2.spiceinit.read_text(), flags=re.M)
    assert len(loaded) >= 1
    assert sorted(n for n in names if n.endswith(".osdi")) == sorted(loaded)
    # nothing else: no model file of another section
    assert "sg13g2_moslv_mismatch.lib" not in names
    assert "sg13g2_moslv_stat.lib" not in names


def _link_kit(real: kitmod.Kit, root: Path) -> kitmod.Kit:
    """A kit under root whose files are symbolic links to the real kit's: the ones open_kit checks
    and the ones a deck reads."""
    dst = root / real.name
    for sub in ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi"):
        (dst / sub).mkdir(parents=True)
        for p in (real.root / sub).iterdir():
            if p.is_file():
                (dst / sub / p.name).symlink_to(p)
    (dst / "libs.tech/ngspice/.spiceinit").symlink_to(real.spiceinit)
    for sub, p in (("spice", real.stdcell_spice), ("lef", real.lef)):
        (dst / "libs.ref/sg13g2_stdcell" / sub).mkdir(parents=True)
        (dst / "libs.ref/sg13g2_stdcell" / sub / p.name).symlink_to(p)
    (dst / "libs.ref/sg13g2_stdcell/lib").mkdir()
    return kitmod.open_kit(real.name, root)


def test_key_follows_each_kit_file(sg13g2, tmp_path):
    kit = _link_kit(sg13g2, tmp_path / "pdk")
    build = tmp_path / "build"
    base = Runner(kit, build, "mos_tt", jobs=1, quiet=True)._base_files
    assert len(base) == 9
    k0 = Runner(kit, build, "mos_tt", jobs=1, quiet=True).key(op_deck())
    for p in base:
        target = p.resolve()
        p.unlink()
        p.write_bytes(target.read_bytes() + b"\n")
        try:
            k = Runner(kit, build, "mos_tt", jobs=1, quiet=True).key(op_deck())
        finally:
            p.unlink()
            p.symlink_to(target)
        assert k != k0, f"the key does not change when {p.name} changes"
    assert Runner(kit, build, "mos_tt", jobs=1, quiet=True).key(op_deck()) == k0


# ---------------------------------------------------------------- a good deck and the cache

def attempt_spy(monkeypatch) -> list[dict]:
    """Wraps Runner._attempt: records each run folder as the attempt left it, before publishing."""
    seen: list[dict] = []
    real_attempt = Runner._attempt

    def attempt(self, deck, folder):
        plots = real_attempt(self, deck, folder)
        seen.append({"folder": folder, "deck": (folder / "deck.sp").read_text(),
                     "spiceinit": (folder / ".spiceinit").read_bytes(), "log": (folder / "run.log").read_text(),
                     "raw_inode": (folder / run.RAW_NAME).stat().st_ino})
        return plots

    monkeypatch.setattr(Runner, "_attempt", attempt)
    return seen


def test_good_deck_runs_once_then_hits_cache(runner, sg13g2, monkeypatch):
    seen = attempt_spy(monkeypatch)
    deck = op_deck()
    key = runner.key(deck)
    check_op(runner.run(deck))
    assert runner.fresh == 1
    cached = runner.cache / f"{key}.raw"
    assert cached.is_file()
    [att] = seen
    folder = att["folder"]
    assert folder.name.startswith(key + ".") and len(folder.name) > len(key) + 1
    assert att["deck"] == OP_DECK
    assert att["spiceinit"] == sg13g2.spiceinit.read_bytes()
    assert "binary raw file" in att["log"]
    assert cached.stat().st_ino == att["raw_inode"]         # published by a link, not a copy
    assert not folder.exists() and folders(runner, key) == []   # then the run folder is removed
    assert cached.stat().st_nlink == 1

    check_op(runner.run(deck))
    assert runner.fresh == 1
    assert runner.done == 2
    assert folders(runner, key) == []

    # a second runner on the same build folder (a second `sim`) hits the same entry
    again = Runner(sg13g2, runner.build, "mos_tt", jobs=1, quiet=True)
    check_op(again.run(deck))
    assert again.fresh == 0
    assert len(seen) == 1


def test_garbled_cache_entry_is_evicted_and_run_again(runner):
    deck = op_deck()
    key = runner.key(deck)
    runner.run(deck)
    cached = runner.cache / f"{key}.raw"
    size = cached.stat().st_size
    with open(cached, "r+b") as f:
        f.truncate(size - 8)
    check_op(runner.run(deck))
    assert runner.fresh == 2
    assert cached.stat().st_size == size
    assert folders(runner, key) == []          # both runs published, both folders removed
    check_op(runner.run(deck))
    assert runner.fresh == 2


def test_cache_entry_without_a_needed_vector_is_run_again(runner):
    """A cache entry is checked against the deck's needs, not only read."""
    deck = op_deck()
    key = runner.key(deck)
    runner.run(deck)
    other = Deck(OP_DECK.replace("V1 a 0 1", "V2 b 0 1").replace("R1 a 0", "R2 b 0"), "other .op",
                 ["v(b)", "i(v2)"])
    runner.run(other)
    (runner.cache / f"{key}.raw").unlink()
    os.link(runner.cache / f"{runner.key(other)}.raw", runner.cache / f"{key}.raw")
    check_op(runner.run(deck))
    assert runner.fresh == 3


# ---------------------------------------------------------------- failures

def test_unknown_model_fails_with_its_folder(runner):
    text = OP_DECK.replace("R1 a 0 1k", "R1 a 0 1k\nM1 a a 0 0 nosuchmodel w=1u l=1u")
    deck = op_deck(text)
    key = runner.key(deck)
    with pytest.raises(RunError) as e:
        runner.run(deck)
    [folder] = folders(runner, key)
    assert str(folder) in str(e.value)
    assert not (runner.cache / f"{key}.raw").exists()
    assert runner.fresh == 0


def test_unknown_control_command_fails_with_its_folder(runner):
    deck = op_deck(OP_DECK.replace("op\n", "op\nbogus_cmd 3\n"))
    key = runner.key(deck)
    with pytest.raises(RunError) as e:
        runner.run(deck)
    [folder] = folders(runner, key)
    assert str(folder) in str(e.value)
    assert not (runner.cache / f"{key}.raw").exists()


def test_missing_vector_fails_and_caches_nothing(runner):
    deck = op_deck(needs=["v(a)", "v(nosuch)"])
    key = runner.key(deck)
    with pytest.raises(RunError, match=r"v\(nosuch\)") as e:
        runner.run(deck)
    [folder] = folders(runner, key)
    assert str(folder) in str(e.value)
    assert (folder / run.RAW_NAME).is_file()          # ngspice wrote a raw file; it lacks the vector
    assert not (runner.cache / f"{key}.raw").exists()


def test_wrong_plot_count_fails(runner):
    deck = op_deck(plots=2)
    with pytest.raises(RunError, match="1 plots, 2 expected"):
        runner.run(deck)
    assert list(runner.cache.iterdir()) == []


def test_nonzero_exit_fails_and_caches_nothing(sg13g2, tmp_path):
    exe = executable_copy("fake_ngspice_exit3.sh", tmp_path)
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=1, quiet=True, ngspice=exe)
    deck = op_deck()
    key = r.key(deck)
    with pytest.raises(RunError, match="exited 3") as e:
        r.run(deck)
    [folder] = folders(r, key)
    assert str(folder) in str(e.value)
    # ngspice itself succeeded: a good raw file and a clean log; only the exit status failed it
    assert log_errors((folder / "run.log").read_text()) == []
    check_op(run.rawmod.check_raw(folder / run.RAW_NAME, OP_NEEDS, 1))
    assert not (r.cache / f"{key}.raw").exists()


# ---------------------------------------------------------------- the log

CLEAN_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Note: No compatibility mode selected!


Circuit: * inputleaksheet settle.sp: sg13g2_dlhq_1 !D&!GATE&Q at tt_1p20v_25c

Warning: vp_d: no DC value, transient time 0 value used
Note: vq: has no value, DC 0 assumed
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
binary raw file "out.raw"
Note: Simulation executed from .control section
"""


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 q d gate vdd vss nosuchcell",
    "Error on line 4 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 2.03477e-09, timestep = 1.25e-23: trouble with node \"x1.net4\"",
    "doAnalyses: TRAN: Timestep too small",
    "Warning: singular matrix:  check nodes x1.net9 and x1.net9",
    "bogus_cmd: no such command available in ngspice",
    "Warning : Nodeset on non-existent node - nosuch, ignored",
])
def test_log_errors_finds_an_error_line(line):
    text = CLEAN_LOG.replace("Doing analysis", line + "\nDoing analysis", 1)
    assert log_errors(text) == [line]


def test_log_errors_passes_a_clean_log():
    assert log_errors(CLEAN_LOG) == []


def test_kit_runs_raise_no_false_alarm(sg13g2, tmp_path, monkeypatch):
    """A settle deck of the project and an .op of the kit's cell that steps gmin: both logs clean."""
    seen = attempt_spy(monkeypatch)
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=2, quiet=True)
    funcs = cellsmod.load_cells(CELLS_FILE, sg13g2)
    cf = funcs["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(sg13g2.stdcell_spice, cf.name)
    corner = decks.Corner(sg13g2, "mos_tt", "tt", 1.2, 25.0)
    settle, _ = decks.settle(corner, cf, sub, cf.state_by_when("!D&!GATE&Q"), 1e-6)
    stepping = Deck(f"""* inputleaksheet test deck: sg13g2_dlhq_1 .op by gmin stepping
.lib cornerMOSlv.lib mos_tt
.include {sg13g2.stdcell_spice.name}
.temp 25
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 noopiter
vdd vdd 0 1.2
vss vss 0 0
vd d 0 0
vgate gate 0 0
x1 q d gate vdd vss sg13g2_dlhq_1
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
op
write out.raw
.endc
.end
""", "gmin stepping .op", ["v(q)", "i(vdd)"])
    r.run(settle)
    r.run(stepping)
    assert r.fresh == 2
    logs = {}
    for d, att in zip((settle, stepping), seen):
        assert att["deck"] == d.text
        logs[d.label] = att["log"]
        assert log_errors(logs[d.label]) == []
        assert "Note:" in logs[d.label]
    assert "gmin stepping" in logs["gmin stepping .op"]


# ---------------------------------------------------------------- two runs at once

@pytest.mark.parametrize("shared", [True, False], ids=["one runner", "two runners"])
def test_two_runs_of_one_deck_at_once(sg13g2, tmp_path, monkeypatch, shared):
    build = tmp_path / "build"
    runners = [Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True)]
    runners.append(runners[0] if shared else Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True))
    attempts: list[Path] = []
    real_attempt = Runner._attempt

    def attempt(self, deck, folder):
        attempts.append(folder)
        time.sleep(0.2)                # hold the key a while, so that the other thread waits on it
        return real_attempt(self, deck, folder)

    monkeypatch.setattr(Runner, "_attempt", attempt)
    deck = op_deck()
    key = runners[0].key(deck)
    start = threading.Barrier(2)
    results: list = [None, None]

    def go(k):
        start.wait()
        try:
            results[k] = runners[k].run(deck)
        except Exception as e:          # reported below
            results[k] = e

    threads = [threading.Thread(target=go, args=(k,)) for k in range(2)]
    for t in threads:
        t.start()
    for t in threads:
        t.join(60)
    for res in results:
        assert not isinstance(res, Exception), res
        check_op(res)
    assert np.array_equal(results[0][0]["i(v1)"], results[1][0]["i(v1)"])
    fresh = runners[0].fresh + (0 if shared else runners[1].fresh)
    assert fresh in (1, 2)
    assert len(attempts) == fresh
    assert len(set(attempts)) == len(attempts)              # never one folder for two runs
    assert folders(runners[0], key) == []                   # each run published, its folder removed
    assert (build / "cache" / f"{key}.raw").is_file()


def test_first_writer_wins(runner, monkeypatch):
    """Another writer publishes the key while this run is on: its entry stays, this run still returns."""
    deck = op_deck()
    key = runner.key(deck)
    cached = runner.cache / f"{key}.raw"
    real_attempt = Runner._attempt
    first = {}

    def attempt(self, d, folder):
        plots = real_attempt(self, d, folder)
        shutil.copy(folder / run.RAW_NAME, runner.runs / "other.raw")
        os.link(runner.runs / "other.raw", cached)           # the other writer's entry
        first["inode"] = cached.stat().st_ino
        return plots

    monkeypatch.setattr(Runner, "_attempt", attempt)
    check_op(runner.run(deck))
    assert cached.stat().st_ino == first["inode"]
    assert os.path.samefile(cached, runner.runs / "other.raw")
    assert folders(runner, key) == []          # the key is published: this run's folder is removed


# ---------------------------------------------------------------- the hang guard

def test_hang_guard_fails_a_stuck_run_with_its_folder(sg13g2, tmp_path, monkeypatch):
    monkeypatch.setattr(run, "HANG_GUARD_S", 1)
    exe = executable_copy("fake_ngspice_hang.sh", tmp_path)
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=1, quiet=True, ngspice=exe)
    assert "ngspice-45" in r._version
    deck = op_deck()
    key = r.key(deck)
    t0 = time.monotonic()
    with pytest.raises(RunError, match="hang guard") as e:
        r.run(deck)
    assert time.monotonic() - t0 < 4.0          # the guard, not the stand-in's 30 s, ended the run
    [folder] = folders(r, key)
    assert str(folder) in str(e.value)
    assert (folder / "deck.sp").is_file()
    assert not (r.cache / f"{key}.raw").exists()
    assert r.fresh == 0


# ---------------------------------------------------------------- the data of a raw file

# A 1 V ramp (0 to 1 ns) across 1 kOhm, 10 ns of transient; the deck prints its stop time as 10n.
TRAN_DECK = """* inputleaksheet test deck: a 1 V ramp across 1 kOhm, 10 ns
V1 a 0 pwl(0 0 1n 1)
R1 a 0 1k
.control
pre_set strict_errorhandling
set num_threads=1
set filetype=binary
tran 0.1n 10n
write out.raw
.endc
.end
"""
TRAN_NEEDS = ["time", "v(a)", "i(v1)"]
TRAN_TSTOP = 10e-9


def tran_deck(tstop: float = TRAN_TSTOP) -> Deck:
    return Deck(TRAN_DECK, "1 V ramp across 1 kOhm tran", list(TRAN_NEEDS), tstop=tstop)


def check_tran(plots) -> None:
    assert len(plots) == 1
    t = plots[0]["time"]
    assert t[0] == 0.0 and np.all(np.diff(t) > 0)
    assert t[-1] == pytest.approx(TRAN_TSTOP, rel=1e-9)
    assert plots[0]["v(a)"][-1] == pytest.approx(1.0, rel=1e-9)


def spoil_data(path: Path, how: str) -> None:
    """Rewrite the data block of a one-plot raw file in place; the header stays as ngspice wrote it."""
    buf = bytearray(path.read_bytes())
    pos = buf.index(b"Binary:\n") + len(b"Binary:\n")
    nvars = int(re.search(rb"No\. Variables: (\d+)", buf).group(1))
    npoints = int(re.search(rb"No\. Points: (\d+)", buf).group(1))
    data = np.frombuffer(bytes(buf[pos:]), dtype="<f8").reshape(npoints, nvars).copy()
    if how == "zeros":
        data[:] = 0.0
    elif how == "nan":
        data[npoints // 2, 1] = np.nan
    elif how == "short end":
        data[-1, 0] *= 1 - 1e-6              # 10 fs short of 10 ns, still after the point before
    else:
        raise ValueError(how)
    buf[pos:] = data.astype("<f8").tobytes()
    path.write_bytes(bytes(buf))


def test_tran_deck_passes_the_time_check(runner):
    deck = tran_deck()
    check_tran(runner.run(deck))
    assert runner.fresh == 1
    check_tran(runner.run(deck))
    assert runner.fresh == 1


@pytest.mark.parametrize("how", ["zeros", "nan", "short end"])
def test_bad_data_under_an_intact_header_is_evicted_and_run_again(runner, how):
    """A cache entry whose header is intact but whose data is bad is evicted and the deck run again."""
    deck = tran_deck()
    key = runner.key(deck)
    runner.run(deck)
    cached = runner.cache / f"{key}.raw"
    good = cached.read_bytes()
    spoil_data(cached, how)
    assert cached.read_bytes() != good and len(cached.read_bytes()) == len(good)
    if how == "nan":
        with pytest.raises(run.rawmod.RawError, match="NaN"):
            run.rawmod.read_raw(cached)
    else:                                    # header, size and values read; the time check fails it
        run.rawmod.read_raw(cached)
        with pytest.raises(run.rawmod.RawError, match="time"):
            run.rawmod.check_raw(cached, TRAN_NEEDS, 1, TRAN_TSTOP)
    check_tran(runner.run(deck))
    assert runner.fresh == 2
    check_tran(run.rawmod.check_raw(cached, TRAN_NEEDS, 1, TRAN_TSTOP))
    check_tran(runner.run(deck))
    assert runner.fresh == 2


def test_fresh_run_failing_the_time_check_fails_with_its_folder(runner):
    """The deck prints 10 ns; a Deck that says 20 ns fails on the end of its time vector."""
    deck = tran_deck(tstop=20e-9)
    key = runner.key(deck)
    with pytest.raises(RunError, match="time ends at") as e:
        runner.run(deck)
    [folder] = folders(runner, key)
    assert str(folder) in str(e.value)
    assert (folder / run.RAW_NAME).is_file()
    assert not (runner.cache / f"{key}.raw").exists()
    assert runner.fresh == 0


def test_decks_of_the_project_carry_their_stop_time(sg13g2):
    funcs = cellsmod.load_cells(CELLS_FILE, sg13g2)
    cf = funcs["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(sg13g2.stdcell_spice, cf.name)
    corner = decks.Corner(sg13g2, "mos_tt", "tt", 1.2, 25.0)
    settle, sinfo = decks.settle(corner, cf, sub, cf.state_by_when("!D&!GATE&Q"), 1e-6)
    pincap, runs = decks.pincap(corner, cf, sub, "D", cf.side_states("D")[0],
                                {n: 0.0 for n in decks.settle_nodes(cf, sub)}, SLEWS)
    bank = decks.bank_op(corner, cf, sub, cf.states()[:1], [{}])
    assert settle.tstop == sinfo["tstop"] and f" {decks.fmt(settle.tstop)} 0 " in settle.text
    assert pincap.tstop == [r["tstop"] for r in runs] and pincap.plots == 3
    for r in runs:
        assert f" {decks.fmt(r['tstop'])} 0 " in pincap.text
    assert bank.tstop is None


# the kit's first, middle and last input slew (ns) and their 0-100% ramps at 20-80% thresholds
SLEWS = [decks.PinSlew(x * 1e-9, x * 1e-9 / 0.6, x * 1e-9 / 0.6) for x in (0.0186, 0.3294, 2.5074)]


def test_pincap_deck_runs_one_transient_a_slew(sg13g2):
    """One transient a slew: the pin's PWL altered before each later one, the first slew's step at most
    PINCAP_TMAX_S and the others' their ramp over PINCAP_RAMP_STEPS; one stop time a plot."""
    cf = cellsmod.load_cells(CELLS_FILE, sg13g2)["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(sg13g2.stdcell_spice, cf.name)
    corner = decks.Corner(sg13g2, "mos_tt", "tt", 1.2, 25.0)
    deck, runs = decks.pincap(corner, cf, sub, "GATE", cf.side_states("GATE")[0],
                              {n: 0.0 for n in decks.settle_nodes(cf, sub)}, SLEWS)
    trans = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck.text, flags=re.M)
    print("\n".join(f"tran step {a} stop {b} cap {c}" for a, b, c in trans))
    assert [float(c) for _, _, c in trans] == [r["tmax"] for r in runs]
    assert runs[0]["tmax"] == decks.PINCAP_TMAX_S
    for r in runs[1:]:
        assert r["tmax"] == pytest.approx(r["ramp_rise"] / decks.PINCAP_RAMP_STEPS, rel=1e-8)
    assert deck.text.count("alter @VP_GATE[pwl] = [") == 2
    assert deck.text.count("write out.raw ") == 3
    for r in runs:
        assert r["t_fall"] == pytest.approx(r["t_rise"] + r["ramp_rise"] + decks.PINCAP_WINDOW_S)
        assert r["tstop"] == pytest.approx(r["t_fall"] + r["ramp_fall"] + decks.PINCAP_WINDOW_S)
    with pytest.raises(ValueError, match="not a list of ramps"):
        decks.pincap(corner, cf, sub, "GATE", cf.side_states("GATE")[0],
                     {n: 0.0 for n in decks.settle_nodes(cf, sub)}, [])


def test_pincap_deck_starts_from_the_settled_nodes(sg13g2):
    """The pin-capacitance deck sets every output and inner net to its settled voltage; a node without
    one, or a side state whose pin is high, fails."""
    cf = cellsmod.load_cells(CELLS_FILE, sg13g2)["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(sg13g2.stdcell_spice, cf.name)
    corner = decks.Corner(sg13g2, "mos_tt", "tt", 1.2, 25.0)
    nodes = {n: 0.6 for n in decks.settle_nodes(cf, sub)}
    side = cf.side_states("D")[0]
    deck, runs = decks.pincap(corner, cf, sub, "D", side, nodes, SLEWS)
    sets = " ".join(ln for ln in deck.text.splitlines() if ln.startswith(".nodeset "))
    assert sorted(re.findall(r"v\(([^)]+)\)=0\.6", sets)) == sorted(nodes)
    for info in runs:
        assert info["t_rise"] == decks.PINCAP_LEAD_S > decks.PINCAP_BASELINE_S == info["baseline"]
    short = dict(nodes)
    short.pop("q")
    with pytest.raises(ValueError, match="no settled voltage for q"):
        decks.pincap(corner, cf, sub, "D", side, short, SLEWS)
    high = cf.state_by_when("D&!GATE&Q")
    with pytest.raises(ValueError, match="D is high"):
        decks.pincap(corner, cf, sub, "D", high, nodes, SLEWS)


# ---------------------------------------------------------------- run folders

def test_published_run_folder_is_removed(runner):
    deck = op_deck()
    key = runner.key(deck)
    check_op(runner.run(deck))
    assert folders(runner, key) == []
    assert (runner.cache / f"{key}.raw").stat().st_nlink == 1


def test_failed_run_keeps_its_folder(runner, sg13g2):
    deck = op_deck(needs=["v(a)", "v(nosuch)"])
    key = runner.key(deck)
    with pytest.raises(RunError) as e:
        runner.run(deck)
    [folder] = folders(runner, key)
    assert str(folder) in str(e.value)
    assert (folder / "deck.sp").read_text() == deck.text
    assert "binary raw file" in (folder / "run.log").read_text()
    assert (folder / run.RAW_NAME).is_file()
    assert (folder / run.FAILED_NAME).read_text() == f"{e.value}\n"
    assert runner.failed == [folder]
    assert sorted(runner.runs.iterdir()) == [folder]          # its lock file is gone with the run
    later = Runner(sg13g2, runner.build, "mos_tt", jobs=1, quiet=True)   # a later run keeps it
    assert later.swept == [] and folders(later, key) == [folder]
    assert run.sweep(runner.build) == [] and sorted(runner.runs.iterdir()) == [folder]


def abandoned_folder(r: Runner, key: str) -> Path:
    """A run folder as a process killed during its run leaves it: deck, log, part of a raw file."""
    folder = r.runs / f"{key}.k1lled_0"
    folder.mkdir()
    (folder / "deck.sp").write_text(OP_DECK)
    (folder / "run.log").write_text("")
    (folder / run.RAW_NAME).write_bytes(b"Title: cut short\n")
    return folder


def test_a_later_runner_removes_an_abandoned_run_folder(runner, sg13g2, capfd):
    key = runner.key(op_deck())
    folder = abandoned_folder(runner, key)
    (runner.runs / "notes").mkdir()                    # not a run folder: left alone
    (runner.runs / f"{key}.lock").unlink(missing_ok=True)
    capfd.readouterr()
    later = Runner(sg13g2, runner.build, "mos_tt", jobs=1)
    assert later.swept == [folder] and not folder.exists()
    assert (runner.runs / "notes").is_dir()
    assert capfd.readouterr().err == f"removed 1 abandoned run folder from {runner.runs} (no process held their key)\n"
    check_op(later.run(op_deck()))                    # the key runs as before
    assert later.fresh == 1 and folders(later, key) == []


def test_a_run_folder_whose_key_is_locked_is_not_abandoned(runner, sg13g2):
    """A live attempt holds its key's lock for the whole run: its folder stays until the lock is free."""
    key = runner.key(op_deck())
    folder = abandoned_folder(runner, key)
    with open(runner.runs / f"{key}.lock", "w") as lockf:
        fcntl.flock(lockf, fcntl.LOCK_EX)
        assert Runner(sg13g2, runner.build, "mos_tt", jobs=1, quiet=True).swept == []
        assert folder.is_dir()
    assert Runner(sg13g2, runner.build, "mos_tt", jobs=1, quiet=True).swept == [folder]
    assert not folder.exists()


# ---------------------------------------------------------------- key locks

def lock_files(r: Runner) -> list[Path]:
    return sorted(r.runs.glob("*.lock"))


def test_lock_file_is_removed_when_its_run_ends(runner):
    """A fresh run, a cache hit, a garbled entry run again and a failed run each leave no lock file."""
    deck = op_deck()
    check_op(runner.run(deck))
    assert lock_files(runner) == []
    check_op(runner.run(deck))
    assert lock_files(runner) == []
    cached = runner.cache / f"{runner.key(deck)}.raw"
    cached.write_bytes(cached.read_bytes()[:-8])
    check_op(runner.run(deck))
    assert runner.fresh == 2 and lock_files(runner) == []
    with pytest.raises(RunError):
        runner.run(op_deck(needs=["v(a)", "v(nosuch)"]))
    assert lock_files(runner) == []
    left = sorted(runner.runs.iterdir())
    print(f"build/runs after four runs: {', '.join(p.name[:12] + '...' for p in left)}")
    assert len(left) == 1 and (left[0] / run.FAILED_NAME).is_file()     # the failed run's folder


def fds_on(path: Path) -> int:
    """Descriptors of this process open on path, or on the file it named before it was removed."""
    n = 0
    for fd in os.listdir("/proc/self/fd"):
        try:
            n += os.readlink(f"/proc/self/fd/{fd}").split(" (deleted)")[0] == str(path)
        except OSError:
            pass
    return n


def test_a_waiter_on_a_removed_lock_file_locks_the_new_one(tmp_path):
    """The holder removes the lock file while another thread, which opened it, waits on it: the waiter
    must end up holding the file now at the path, so that no third taker can hold that one too."""
    path = tmp_path / f"{'0' * 64}.lock"
    first = run._take_key(path, wait=True)
    got = {}
    waiter = threading.Thread(target=lambda: got.setdefault("fd", run._take_key(path, wait=True)))
    waiter.start()
    deadline = time.monotonic() + 10.0
    while fds_on(path) < 2 and time.monotonic() < deadline:
        time.sleep(0.01)
    assert fds_on(path) == 2                    # the waiter has the old file open
    time.sleep(0.1)
    run._drop_key(first, path)
    waiter.join(10)
    fd = got["fd"]
    assert (os.fstat(fd).st_ino, os.fstat(fd).st_nlink) == (os.stat(path).st_ino, 1)
    assert run._take_key(path, wait=False) is None
    run._drop_key(fd, path)
    assert not path.exists() and run._take_key(path, wait=False) is not None


# One process of the test below: four threads, each taking and dropping the key's lock `turns` times.
HAMMER = """
import os
import sys
import threading
from pathlib import Path

sys.path.insert(0, {src!r})
from inputleaksheet import run

lock, log = Path(sys.argv[1]), sys.argv[2]


def hammer():
    out = os.open(log, os.O_WRONLY | os.O_APPEND)
    for _ in range({turns}):
        fd = run._take_key(lock, wait=True)
        os.write(out, b"+\\n")
        os.write(out, b"-\\n")
        run._drop_key(fd, lock)


threads = [threading.Thread(target=hammer) for _ in range(4)]
for t in threads:
    t.start()
for t in threads:
    t.join()
"""


def test_a_key_lock_is_never_held_twice(tmp_path):
    """Two processes of four threads each take and drop one key's lock 200 times a thread, the file
    removed at every drop. Each holder writes + and - to one log; no two holders ever overlap."""
    path, log = tmp_path / f"{'1' * 64}.lock", tmp_path / "holders.log"
    log.write_text("")
    src = str(Path(run.__file__).resolve().parents[1])
    code = HAMMER.format(src=src, turns=200)
    procs = [subprocess.Popen([sys.executable, "-c", code, str(path), str(log)]) for _ in range(2)]
    for p in procs:
        assert p.wait(timeout=120) == 0
    marks = log.read_text().split()
    print(f"{len(marks) // 2} turns of the lock")
    assert len(marks) == 2 * 2 * 4 * 200
    assert marks == ["+", "-"] * (len(marks) // 2)
    assert not path.exists()


def test_sweep_removes_the_lock_files_no_process_holds(runner, sg13g2):
    stale = [runner.runs / f"{c * 64}.lock" for c in "ab"]      # left by killed runs
    for p in stale:
        p.write_text("")
    held = runner.runs / f"{'c' * 64}.lock"
    fd = run._take_key(held, wait=True)
    try:
        later = Runner(sg13g2, runner.build, "mos_tt", jobs=1, quiet=True)
        assert later.swept == [] and lock_files(later) == [held]
    finally:
        run._drop_key(fd, held)
    assert lock_files(runner) == []


@pytest.mark.parametrize("only", [None] + list(CHECKS))
def test_check_removes_abandoned_run_folders(runner, capsys, monkeypatch, only):
    """`check`, and each check of --only, sweeps build/runs first, even one that runs no deck; a failed
    run's folder stays."""
    from inputleaksheet import cli
    monkeypatch.chdir(REPO)
    key = runner.key(op_deck())
    folder = abandoned_folder(runner, key)
    failed = runner.runs / f"{key}.f4iled_0"
    failed.mkdir()
    (failed / run.FAILED_NAME).write_text("ngspice exited 1\n")
    capsys.readouterr()
    rc = cli.main(["--build", str(runner.build), "check"] + (["--only", only] if only else []))
    err = capsys.readouterr().err.splitlines()
    assert rc == 1 and not folder.exists() and failed.is_dir()
    assert err[0] == f"removed 1 abandoned run folder from {runner.runs} (no process held their key)"
    assert err[-1].startswith("check: FAIL: no results to check in "), err
    assert lock_files(runner) == []


def test_search_lock_is_removed_and_a_cached_search_is_read_in_the_calling_thread(sg13g2, tmp_path):
    """A search with no session: its record is published and its lock file removed. In map, the cached
    search is read in the calling thread and the new one runs on the pool."""
    build = tmp_path / "build"
    threads = []

    def search(r: Runner, value: int) -> dict:
        def fn(open_session):
            threads.append(threading.get_ident())
            return {"value": value}
        return run.run_search(r, f"search {value}", [op_deck()], {"value": value}, fn)

    first = Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True)
    assert search(first, 1)["value"] == 1
    assert list(first.runs.iterdir()) == []
    threads.clear()
    r = Runner(sg13g2, build, "mos_tt", jobs=2, quiet=True)
    got = r.map(lambda value: search(r, value), [1, 2])
    assert [rec["value"] for rec in got] == [1, 2]
    assert len(threads) == 1 and threads[0] != threading.get_ident()    # only the new one ran, on the pool
    assert (r.done, r.fresh) == (2, 1) and lock_files(r) == []


# ---------------------------------------------------------------- the parent-death signal

def test_parent_death_signal_follows_the_thread_that_started_the_process():
    """Linux sends PR_SET_PDEATHSIG when the thread that forked the child ends, though the process
    lives on: a child started from a thread that then ends is killed at once, and one whose thread
    lives (as the runner's thread waits for its ngspice) runs to its end."""
    started = {}

    def start(name: str, seconds: str, hold: threading.Event | None = None):
        started[name] = subprocess.Popen(["sleep", seconds],
                                         preexec_fn=functools.partial(run._die_with_parent, os.getpid()))
        if hold is not None:
            hold.wait()

    gone = threading.Thread(target=start, args=("gone", "30"))
    gone.start()
    gone.join()
    assert started["gone"].wait(timeout=10) == -signal.SIGKILL

    hold = threading.Event()
    alive_thread = threading.Thread(target=start, args=("held", "0.5", hold))
    alive_thread.start()
    try:
        while "held" not in started:
            time.sleep(0.01)
        assert started["held"].wait(timeout=10) == 0
    finally:
        hold.set()
        alive_thread.join()


# ---------------------------------------------------------------- strict_errorhandling

UNKNOWN_MODEL = "M9 a a 0 0 nosuchmodel w=1u l=1u"
FATAL = "ERROR: fatal error in ngspice, exit(1)"
INTERRUPTED = "Simulation interrupted due to error!"


def ngspice_in(folder: Path, kit: kitmod.Kit, text: str) -> tuple[int, str]:
    """ngspice -b on a deck in its own folder, as the runner starts it; (exit status, log)."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(text)
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.env(), capture_output=True,
                         text=True, timeout=120)
    return out.returncode, out.stdout + out.stderr


def test_templates_set_strict_errorhandling_before_parsing():
    for name in ("settle.sp", "pincap.sp", "bank_op.sp"):
        lines = decks.template(name).splitlines()
        assert lines[lines.index(".control") + 1] == "pre_set strict_errorhandling", name


@pytest.mark.parametrize("form", ["pre_set", "set", "none"])
def test_strict_errorhandling_ends_ngspice_at_parse(sg13g2, tmp_path, form):
    """An unknown model: only `pre_set` in .control makes ngspice exit at parse ("fatal error");
    a plain `set` runs after the circuit is parsed and changes nothing."""
    line = {"pre_set": "pre_set strict_errorhandling\n", "set": "set strict_errorhandling\n", "none": ""}[form]
    text = OP_DECK.replace("pre_set strict_errorhandling\n", line).replace("R1 a 0 1k", "R1 a 0 1k\n" + UNKNOWN_MODEL)
    rc, log = ngspice_in(tmp_path / form, sg13g2, text)
    assert rc == 1
    assert "could not find a valid modelname" in log
    if form == "pre_set":
        assert FATAL in log and INTERRUPTED not in log
    else:
        assert FATAL not in log and INTERRUPTED in log


@pytest.mark.parametrize("form", ["pre_set", "none"])
def test_strict_errorhandling_ends_ngspice_at_an_evaluation_error(sg13g2, tmp_path, form):
    """ln of -2 V in a B source: with strict_errorhandling ngspice exits at the first error; without,
    it steps gmin and sources first."""
    line = "pre_set strict_errorhandling\n" if form == "pre_set" else ""
    text = OP_DECK.replace("pre_set strict_errorhandling\n", line).replace(
        "R1 a 0 1k", "R1 a 0 1k\nB1 b 0 V=ln(v(a)-2)\nR2 b 0 1k")
    rc, log = ngspice_in(tmp_path / form, sg13g2, text)
    assert rc == 1
    assert "out of range for ln" in log
    if form == "pre_set":
        assert FATAL in log and "gmin stepping" not in log
    else:
        assert FATAL not in log and "gmin stepping failed" in log


def test_unknown_model_in_a_project_deck_fails_with_its_folder(sg13g2, runner):
    """A settle deck of the project with one more device line, naming a model that does not exist."""
    funcs = cellsmod.load_cells(CELLS_FILE, sg13g2)
    cf = funcs["sg13g2_dlhq_1"]
    sub = kitmod.read_subckt(sg13g2.stdcell_spice, cf.name)
    corner = decks.Corner(sg13g2, "mos_tt", "tt", 1.2, 25.0)
    settle, _ = decks.settle(corner, cf, sub, cf.state_by_when("!D&!GATE&Q"), 1e-6)
    deck = Deck(settle.text.replace("\n.control\n", "\nM9 q q 0 0 nosuchmodel w=1u l=1u\n.control\n"),
                settle.label, settle.needs, tstop=settle.tstop)
    assert deck.text != settle.text
    key = runner.key(deck)
    with pytest.raises(RunError, match="exited 1") as e:
        runner.run(deck)
    [folder] = folders(runner, key)
    assert str(folder) in str(e.value)
    assert FATAL in (folder / "run.log").read_text()
    assert not (folder / run.RAW_NAME).exists()
    assert not (runner.cache / f"{key}.raw").exists()


def test_unknown_control_command_is_no_error_to_strict_errorhandling(sg13g2, tmp_path):
    """ngspice exits 0 on an unknown .control command even with strict_errorhandling: the log check
    (test_unknown_control_command_fails_with_its_folder) is the net that catches it."""
    rc, log = ngspice_in(tmp_path / "bogus", sg13g2, OP_DECK.replace("op\n", "op\nbogus_cmd 3\n"))
    assert rc == 0
    assert log_errors(log) == ["bogus_cmd: no such command available in ngspice"]


# ---------------------------------------------------------------- an interrupt

def alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def test_interrupt_of_map_ends_its_processes_and_reaches_the_caller(sg13g2, tmp_path):
    """Six decks on 2 workers of the stand-in that hangs 30 s; SIGINT to the main thread once two run."""
    exe = executable_copy("fake_ngspice_hang.sh", tmp_path)
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=2, quiet=True, ngspice=exe)
    many = [op_deck(OP_DECK.replace("R1 a 0 1k", f"R1 a 0 {k + 1}k")) for k in range(6)]
    main = threading.main_thread().ident
    sent = {}

    def interrupt_once_two_run():
        deadline = time.monotonic() + 4.0
        while len(r.pids()) < 2 and time.monotonic() < deadline:
            time.sleep(0.01)
        sent["pids"] = r.pids()
        sent["alive"] = [alive(p) for p in sent["pids"]]
        signal.pthread_kill(main, signal.SIGINT)

    # SIGINT raises KeyboardInterrupt as in a terminal, even in a test run started in the background,
    # which inherits SIGINT ignored
    timer = threading.Thread(target=interrupt_once_two_run)
    before = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        t0 = time.monotonic()
        timer.start()
        with pytest.raises(KeyboardInterrupt):
            r.map(r.run, many)
        elapsed = time.monotonic() - t0
        timer.join()
    finally:
        signal.signal(signal.SIGINT, before)
    assert len(sent["pids"]) == 2 and all(sent["alive"])       # two stand-ins ran when SIGINT came
    assert elapsed < 4.0                                       # ended, not run out (30 s)
    assert all(not t.is_alive() for t in r.executor._threads)  # the pool has stopped
    time.sleep(0.3)
    pids = r.pids()
    assert pids == sent["pids"]                 # no deck started after the interrupt
    assert len(pids) < len(many)
    assert not any(alive(p) for p in pids)
    assert list(r.cache.iterdir()) == []
    assert [p for p in r.runs.iterdir() if p.is_dir()] == []    # the ended runs' folders are removed
    assert len(r.ended) == 2 and r.failed == []
    assert r.left_on_disk() == "ended 2 ngspice runs and removed their folders"
    assert lock_files(r) == []
    with pytest.raises(run.Interrupted):
        r.run(op_deck())


# ---------------------------------------------------------------- CPU tally

def test_cpu_tally_counts_the_process_cpu_of_fresh_runs(sg13g2, tmp_path):
    exe = executable_copy("fake_ngspice_spin.sh", tmp_path)
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=1, quiet=True, ngspice=exe)
    t0 = time.monotonic()
    r.run(op_deck(kind="op"))
    wall = time.monotonic() - t0
    [(kind, (n, cpu))] = r.cpu.items()
    print(f"spin stand-in: {cpu:.3f} s CPU, {wall:.3f} s wall")
    assert (kind, n) == ("op", 1)
    assert 0.1 < cpu <= wall + 0.05
    r.run(op_deck(kind="op"))                   # a cache hit costs nothing and is not counted
    assert r.cpu == {"op": [1, cpu]}
    assert r.cpu_lines() == [f"op: 1 decks run, {cpu:.1f} s CPU"]


def test_cpu_tally_is_cpu_not_wall_time(sg13g2, tmp_path):
    exe = executable_copy("fake_ngspice_sleep.sh", tmp_path)
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=1, quiet=True, ngspice=exe)
    t0 = time.monotonic()
    r.run(op_deck())
    wall = time.monotonic() - t0
    [(kind, (n, cpu))] = r.cpu.items()
    print(f"sleep stand-in: {cpu:.3f} s CPU, {wall:.3f} s wall")
    assert (kind, n) == ("other", 1)             # a deck without a kind
    assert wall >= 1.0 and cpu < 0.5


def test_progress_lines_of_many_workers_never_mix(sg13g2, tmp_path, capfd, monkeypatch):
    """Sixty-four fresh runs on eight workers of the stand-in that copies a raw file: one whole line
    each, counts 1 to 64 in some order. Read again from the cache, in the calling thread, in order."""
    source = Runner(sg13g2, tmp_path / "source", "mos_tt", jobs=1, quiet=True)
    check_op(source.run(op_deck()))
    monkeypatch.setenv("STAND_IN_RAW", str(source.cache / f"{source.key(op_deck())}.raw"))
    exe = executable_copy("fake_ngspice_copy.sh", tmp_path)
    texts = [OP_DECK.replace("V1 a 0 1", f"V1 a 0 {1 + k / 100:g}") for k in range(64)]
    r = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=8, ngspice=exe)
    r.plan(64)
    capfd.readouterr()
    r.map(lambda t: r.run(op_deck(t)), texts)
    lines = capfd.readouterr().err.split("\n")
    assert lines[-1] == "" and len(lines) == 65
    got = [re.fullmatch(r"\[(\d+)/64\] 1 V across 1 kOhm \.op", ln) for ln in lines[:-1]]
    assert all(got), lines
    assert sorted(int(m.group(1)) for m in got) == list(range(1, 65))
    assert r.fresh == 64

    warm = Runner(sg13g2, tmp_path / "build", "mos_tt", jobs=8, ngspice=exe)
    warm.plan(64)
    warm.map(lambda t: warm.run(op_deck(t)), texts)
    assert capfd.readouterr().err.splitlines() == [f"[{k}/64] 1 V across 1 kOhm .op (cached)" for k in range(1, 65)]
    assert warm.fresh == 0


# ---------------------------------------------------------------- the cache read in the calling thread

def test_cached_decks_are_read_in_the_calling_thread(sg13g2, tmp_path, monkeypatch):
    """Six decks on two workers, four of them in the cache: those four are read in the thread that calls
    map, the other two run on the pool; results in order, equal to the cold ones."""
    texts = [OP_DECK.replace("V1 a 0 1", f"V1 a 0 {k + 1}") for k in range(6)]
    build = tmp_path / "build"
    cold = Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True)
    first = [cold.run(op_deck(t)) for t in texts[:4]]
    reads, attempts = [], []
    real_check, real_attempt = run.rawmod.check_raw, Runner._attempt

    def check_raw(path, *args, **kwargs):
        reads.append((Path(path).parent.name, threading.get_ident()))
        return real_check(path, *args, **kwargs)

    def attempt(self, deck, folder):
        attempts.append(threading.get_ident())
        return real_attempt(self, deck, folder)

    monkeypatch.setattr(run.rawmod, "check_raw", check_raw)
    monkeypatch.setattr(Runner, "_attempt", attempt)
    r = Runner(sg13g2, build, "mos_tt", jobs=2, quiet=True)
    r.plan(6)
    got = r.map(lambda t: r.run(op_deck(t)), texts)
    caller = threading.get_ident()
    assert [th for where, th in reads if where == "cache"] == [caller] * 4
    assert len(attempts) == 2 and caller not in attempts
    assert (r.done, r.total, r.fresh) == (6, 6, 2)
    for k, plots in enumerate(got):
        assert plots[0]["v(a)"][0] == pytest.approx(k + 1, rel=1e-9)
    for a, b in zip(first, got):
        assert a[0].names == b[0].names
        assert all(np.array_equal(a[0][n], b[0][n]) for n in a[0].names)


def test_a_job_that_misses_the_cache_after_a_hit_is_counted_once(sg13g2, tmp_path, capfd):
    """As a settle run whose first hold is in the cache and whose doubled hold is not: the try in the
    calling thread is dropped and the pool runs the job from its start. Each deck gives one progress
    line and each plan counts once."""
    build = tmp_path / "build"
    first = op_deck()
    second = Deck(OP_DECK.replace("R1 a 0 1k", "R1 a 0 2k"), "doubled", list(OP_NEEDS))
    Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True).run(first)
    r = Runner(sg13g2, build, "mos_tt", jobs=2)
    r.plan(1)

    def job(_):
        r.run(first)
        r.plan(1)
        return r.run(second)

    capfd.readouterr()
    [plots] = r.map(job, [0])
    assert capfd.readouterr().err.splitlines() == ["[1/1] 1 V across 1 kOhm .op (cached)", "[2/2] doubled"]
    assert (r.done, r.total, r.fresh) == (2, 2, 1)
    assert plots[0]["i(v1)"][0] == pytest.approx(-0.5e-3, rel=1e-9)


def test_an_error_of_a_job_read_from_the_cache_is_raised_after_the_others_end(sg13g2, tmp_path):
    build = tmp_path / "build"
    Runner(sg13g2, build, "mos_tt", jobs=1, quiet=True).run(op_deck())
    r = Runner(sg13g2, build, "mos_tt", jobs=2, quiet=True)
    other = op_deck(OP_DECK.replace("R1 a 0 1k", "R1 a 0 2k"))

    def job(k):
        plots = r.run(op_deck() if k == 0 else other)
        if k == 0:
            raise ValueError("the first job's own error")
        return plots

    with pytest.raises(ValueError, match="the first job's own error"):
        r.map(job, [0, 1])
    assert r.fresh == 1 and (r.cache / f"{r.key(other)}.raw").is_file()
