"""check replay on sg13g2_dlhq_1 of the tt build of the test run (conftest.tt_build): the written file as
`lib` writes it passes; the same file with two `when` strings exchanged, or with one gate_leakage 1000
times too large, fails.

The replays (the settle decks of the states the `when` strings name, on the kit's subckt as shipped) come
from the test run's cache.
"""
from __future__ import annotations

import re

import pytest

from conftest import BOUNDS_FILE
from inputleaksheet import check as checkmod
from inputleaksheet import liberty as libmod

CELL = "sg13g2_dlhq_1"
CORNER = "tt_1p20V_25C"
# two states of sg13g2_dlhq_1 at tt whose leakage differs by 24% (317.37 and 394.97 pW in the test run's
# build; the test prints both)
SWAP = ("!D&!GATE&Q", "D&!GATE&!Q")


@pytest.fixture(scope="module")
def bounds():
    return checkmod.load_bounds(BOUNDS_FILE)


@pytest.fixture()
def lib_dir(tt_build, funcs, tmp_path, typ_lib):
    rec = tt_build["records"]["sg13g2_dlhq_1"]
    header = libmod.header_from_shipped(typ_lib, rec["vdd_V"], rec["temp_C"])
    libmod.write_cell(tmp_path / "lib", rec, funcs[CELL], header, libmod.templates_of([rec], libmod.scales(header)))
    return tmp_path / "lib"


def _replay(tt_build, lib_dir, bounds):
    runner = tt_build["runner"]
    return checkmod.replay([tt_build["records"]["sg13g2_dlhq_1"]], bounds, lib_dir, tt_build["corner"].kit,
                           lambda section: runner)


def test_replay_passes_on_the_written_file(tt_build, lib_dir, bounds):
    r = _replay(tt_build, lib_dir, bounds)
    print("\n".join(r.lines))
    assert r.passed, "\n".join(r.lines)
    assert r.summary.startswith("30 written figures of 6 `when` strings")   # 6 states x (P, VDD, VSS, D, GATE)


def test_replay_fails_on_two_when_strings_exchanged(tt_build, lib_dir, bounds):
    p = lib_dir / CORNER / f"{CELL}.lib"
    a, b = SWAP
    text = p.read_text()
    assert text.count(f'when : "{a}"') == 2 and text.count(f'when : "{b}"') == 2
    text = text.replace(f'when : "{a}"', "when : \"@A\"").replace(f'when : "{b}"', f'when : "{a}"')
    p.write_text(text.replace('when : "@A"', f'when : "{b}"'))
    rec = {s["when"]: s["leakage_power_W"] for s in tt_build["records"]["sg13g2_dlhq_1"]["states"]}
    print(f"{a}: {rec[a] * 1e12:.2f} pW, {b}: {rec[b] * 1e12:.2f} pW")
    assert abs(rec[a] - rec[b]) / rec[a] > 0.10
    r = _replay(tt_build, lib_dir, bounds)
    assert not r.passed
    text = "\n".join(r.lines)
    for w in SWAP:
        assert re.search(rf"- {CELL} `{re.escape(w)}` leakage_power: written", text), text
        assert re.search(rf"- {CELL} `{re.escape(w)}`: gate_leakage \(D\) has input_", text), text


def test_replay_fails_on_a_gate_leakage_1000_times_too_large(tt_build, lib_dir, bounds):
    p = lib_dir / CORNER / f"{CELL}.lib"
    text = p.read_text()
    m = re.search(r"gate_leakage \(GATE\) \{\s*input_low_value : (\S+);", text)
    assert m, "no gate_leakage (GATE) with input_low_value in the written file"
    big = float(m.group(1)) * 1000
    p.write_text(text[:m.start(1)] + f"{big:g}" + text[m.end(1):])
    r = _replay(tt_build, lib_dir, bounds)
    assert not r.passed
    misses = [ln for ln in r.lines if ln.startswith("- ")]
    assert len(misses) == 1 and "gate_leakage (GATE): written" in misses[0], misses
