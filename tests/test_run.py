"""run.py: deck keys, run folders, the raw cache, failures, two runs at once, the hang guard.

Design review findings 6 (concurrent runs and a stale cache) and 10 (no bound on a stuck run).
Every test has its own build folder under tmp_path; at most two ngspice processes run at once.
"""
from __future__ import annotations

import os
import re
import shutil
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from inputleaksheet import cells as cellsmod
from inputleaksheet import decks
from inputleaksheet import kit as kitmod
from inputleaksheet import run
from inputleaksheet.run import Deck, Runner, RunError, log_errors

CASES = Path(__file__).resolve().parent / "cases"
CELLS_FILE = None   # the package's cells file

# 1 V across 1 kOhm: V(a) = 1 V, and the source's branch current is -1 mA (ngspice reports the
# current into the + terminal, and the source delivers 1 mA).
OP_DECK = """* inputleaksheet test deck: 1 V across 1 kOhm
V1 a 0 1
R1 a 0 1k
.control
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

def test_good_deck_runs_once_then_hits_cache(runner, sg13g2):
    deck = op_deck()
    key = runner.key(deck)
    check_op(runner.run(deck))
    assert runner.fresh == 1
    cached = runner.cache / f"{key}.raw"
    assert cached.is_file()
    [folder] = folders(runner, key)
    assert folder.name.startswith(key + ".") and len(folder.name) > len(key) + 1
    assert (folder / "deck.sp").read_text() == OP_DECK
    assert (folder / ".spiceinit").read_bytes() == sg13g2.spiceinit.read_bytes()
    assert "binary raw file" in (folder / "run.log").read_text()
    assert os.path.samefile(cached, folder / run.RAW_NAME)      # published by a link, not a copy

    check_op(runner.run(deck))
    assert runner.fresh == 1
    assert runner.done == 2
    assert folders(runner, key) == [folder]

    # a second runner on the same build folder (a second `sim`) hits the same entry
    again = Runner(sg13g2, runner.build, "mos_tt", jobs=1, quiet=True)
    check_op(again.run(deck))
    assert again.fresh == 0
    assert folders(runner, key) == [folder]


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
    assert len(folders(runner, key)) == 2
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


def test_kit_runs_raise_no_false_alarm(sg13g2, tmp_path):
    """A settle deck of the project and an .op of the kit's cell that steps gmin: both logs clean."""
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
    for d in (settle, stepping):
        [folder] = folders(r, r.key(d))
        logs[d.label] = (folder / "run.log").read_text()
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
    assert folders(runners[0], key) == sorted(attempts)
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
    [folder] = folders(runner, key)
    assert not os.path.samefile(cached, folder / run.RAW_NAME)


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
    assert time.monotonic() - t0 < 4.0          # the guard, not the stand-in's 5 s, ended the run
    [folder] = folders(r, key)
    assert str(folder) in str(e.value)
    assert (folder / "deck.sp").is_file()
    assert not (r.cache / f"{key}.raw").exists()
    assert r.fresh == 0
