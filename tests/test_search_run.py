"""Searches on the runner: one ngspice process in pipe mode a deck, driven command by command, the
record cached under its key, and every way such a process can fail (a stand-in ngspice,
tests/cases/fake_ngspice_pipe.py); then one real pulse-width search through ngspice's pipe mode."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from inputleaksheet import run as runmod
from inputleaksheet.run import Deck, RunError, Runner, run_search
from inputleaksheet.search import Limits, SearchError, bisect

from conftest import CASES

DECK = "* stand-in deck\n.end\n"


@pytest.fixture
def fake(tmp_path) -> str:
    dst = tmp_path / "fake_ngspice_pipe.py"
    shutil.copy(CASES / "fake_ngspice_pipe.py", dst)
    dst.chmod(0o755)
    return str(dst)


def runner_of(kit, tmp_path: Path, ngspice: str) -> Runner:
    return Runner(kit, tmp_path / "build", "mos_tt", jobs=1, quiet=True, ngspice=ngspice)


def two_evaluations(open_session) -> dict:
    s = open_session(0)
    got = []
    for stop in (1e-9, 2e-9):
        plot = s.evaluate([f"tran 1p {stop:g} 0 100p"], ["v(q)"], stop)
        got.append(float(plot["v(q)"][-1]))
    return {"levels": got}


def test_a_search_runs_once_and_is_read_back_without_ngspice(kit, tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_PIPE", "good")
    r = runner_of(kit, tmp_path, fake)
    rec = run_search(r, "stand-in", [Deck(DECK, "stand-in", ["time"], kind="search")], {"a": 1}, two_evaluations)
    print(rec)
    assert rec["levels"] == [1.2, 1.2] and rec["evaluations"] == 2
    assert (r.cache / f"{rec['key']}{runmod.SEARCH_SUFFIX}").exists()
    assert r.cpu["search"][0] == 1 and not list(r.runs.iterdir())
    [line] = r.cpu_lines()
    assert re.fullmatch(r"search: 1 searches run, 2 evaluations, \d+\.\d s CPU", line), line

    # a second runner, whose ngspice would fail every evaluation, reads the record back
    monkeypatch.setenv("FAKE_PIPE", "error")
    again = runner_of(kit, tmp_path, fake)
    assert run_search(again, "stand-in", [Deck(DECK, "stand-in", ["time"], kind="search")], {"a": 1},
                      two_evaluations) == rec
    assert again.fresh == 0

    # other parameters are another key
    monkeypatch.setenv("FAKE_PIPE", "good")
    other = run_search(r, "stand-in", [Deck(DECK, "stand-in", ["time"], kind="search")], {"a": 2}, two_evaluations)
    assert other["key"] != rec["key"]


def test_a_garbled_cached_record_is_searched_again(kit, tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_PIPE", "good")
    r = runner_of(kit, tmp_path, fake)
    deck = Deck(DECK, "stand-in", ["time"], kind="search")
    rec = run_search(r, "stand-in", [deck], {}, two_evaluations)
    entry = r.cache / f"{rec['key']}{runmod.SEARCH_SUFFIX}"
    entry.write_text('{"levels": [1.2,')
    assert run_search(r, "stand-in", [deck], {}, two_evaluations) == rec
    assert r.fresh == 2


@pytest.mark.parametrize("mode, says", [
    ("error", "ngspice printed an error"),
    ("die", "ngspice ended in the middle of an evaluation"),
    ("missing", "lacks v(q)"),
    ("garbled", "evaluation 1: "),
])
def test_a_session_that_fails_keeps_its_folder_and_caches_nothing(kit, tmp_path, fake, monkeypatch, mode, says):
    monkeypatch.setenv("FAKE_PIPE", mode)
    r = runner_of(kit, tmp_path, fake)
    with pytest.raises(RunError) as e:
        run_search(r, "stand-in", [Deck(DECK, "stand-in", ["time"], kind="search")], {}, two_evaluations)
    print(f"{mode}: {str(e.value).splitlines()[0]}")
    assert says in str(e.value)
    [folder] = [f for f in r.runs.iterdir() if f.is_dir()]
    assert str(folder) in str(e.value)
    assert (folder / runmod.FAILED_NAME).exists()
    assert not list(r.cache.glob(f"*{runmod.SEARCH_SUFFIX}"))
    assert not r.pids() or all(not Path(f"/proc/{p}").exists() or "zombie" in Path(f"/proc/{p}/status")
                               .read_text().lower() for p in r.pids())


def test_a_session_that_does_not_answer_fails_at_the_hang_guard(kit, tmp_path, fake, monkeypatch):
    monkeypatch.setenv("FAKE_PIPE", "silent")
    monkeypatch.setattr(runmod, "HANG_GUARD_S", 2)
    r = runner_of(kit, tmp_path, fake)
    with pytest.raises(RunError, match="ran past the hang guard"):
        run_search(r, "stand-in", [Deck(DECK, "stand-in", ["time"], kind="search")], {}, two_evaluations)


def test_a_search_that_does_not_close_fails_with_its_bracket_and_folder(kit, tmp_path, fake, monkeypatch):
    """The decisions fail (no width passes): the search's error, its evaluations and the kept folder."""
    monkeypatch.setenv("FAKE_PIPE", "good")
    monkeypatch.setenv("FAKE_LEVEL", "0.0")
    r = runner_of(kit, tmp_path, fake)

    def never(open_session):
        s = open_session(0)

        def judge(x):
            plot = s.evaluate(["tran 1p 1e-9 0 100p"], ["v(q)"], 1e-9)
            return float(plot["v(q)"][-1]) > 0.6, "stand-in"
        bisect(judge, 100e-12, 10e-12, Limits(0.5e-12, 5))
        return {}
    with pytest.raises(RunError, match=r"not closed after 5 evaluations \(no value passed\)") as e:
        run_search(r, "stand-in", [Deck(DECK, "stand-in", ["time"], kind="search")], {}, never)
    [folder] = [f for f in r.runs.iterdir() if f.is_dir()]
    assert "not closed" in (folder / runmod.FAILED_NAME).read_text()
    assert isinstance(e.value.__cause__, SearchError)
