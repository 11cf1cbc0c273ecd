"""The command line, run as a user runs it: `python -m inputleaksheet ...` from the project root.

Every failure ends with one line `COMMAND: FAIL: reason` on stderr and exit 1, never a traceback, and
leaves nothing wrong in the build folder; a closed pipe on stdout ends quietly. The records are the
hand-made ones of tests/cases (cli_results_*.json: results_*.json with what sim writes of each state,
its bank deck key, input currents, I(VSS), vector and dominant transistor, and each input's gate
record; no transistors, no devices); each broken input is its own file tests/cases/cli_*. A whole
`check` needs the transistors of each state and settled replays that agree with the written values:
it runs on the tt build of the test run of the six cells (conftest.tt_build), copied.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from conftest import TT_CELLS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = "tt_1p20V_25C"
CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_1")
STATES = {"sg13g2_dlhq_1": 6, "sg13g2_dfrbp_1": 12}
CHECKS = ("op-vs-tran", "pin-sum", "gate-model", "replay", "kit-leakage", "kit-capacitance", "unseen-points",
          "timed-path")
CELLS_FILE = ("sg13g2_dlhq_1, sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1, sg13g2_dllrq_1, "
              "sg13g2_dfrbpq_1")
SHIPPED = ("mos_tt 1.20 V 25 C, mos_tt 1.50 V 25 C, mos_ss 1.08 V 125 C, mos_ss 1.35 V 125 C, "
           "mos_ff 1.32 V -40 C, mos_ff 1.65 V -40 C")


def ils(build: Path, *args: str, cwd: Path = ROOT, env: dict | None = None, timeout: float = 300):
    return subprocess.run([sys.executable, "-m", "inputleaksheet", "--build", str(build), *args], cwd=cwd,
                          capture_output=True, text=True, timeout=timeout,
                          env={**os.environ, "PDK": "ihp-sg13g2", **(env or {})})


def fails(out, line: str) -> None:
    """Exit 1, stderr the one line given, no traceback anywhere."""
    text = out.stdout + out.stderr
    assert out.returncode == 1, text
    assert "Traceback" not in text, text
    assert out.stderr.splitlines() == [line], text


def records(build: Path, **swap: str) -> Path:
    """A build folder holding the two good records; swap={cell: case file} puts a case in a cell's place."""
    d = build / "results" / CORNER
    d.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        shutil.copy(CASES / swap.get(cell, f"cli_results_{cell}.json"), d / f"{cell}.json")
    return build


def real_build(src: Path, build: Path, parts=("results",)) -> Path:
    """A copy of a build folder made by the project's own flow: the folders of `parts` copied, the
    cache hard-linked, so that no deck it holds runs again."""
    for part in parts:
        shutil.copytree(src / part, build / part)
    shutil.copytree(src / "cache", build / "cache", copy_function=os.link)
    return build


@pytest.fixture(scope="module")
def checked(tt_build, tmp_path_factory) -> Path:
    """The tt build of the six cells of the test run after `lib` and a whole `check -j 2`, which passes; its
    cache holds the replay decks too."""
    build = real_build(tt_build["build"], tmp_path_factory.mktemp("checked") / "build")
    assert ils(build, "lib").returncode == 0
    out = ils(build, "check", "-j", "2")
    assert out.returncode == 0 and "Traceback" not in out.stderr, out.stdout + out.stderr
    return build


def tree(folder: Path) -> dict[str, bytes | None]:
    """Every file and folder under folder, with the bytes of each file."""
    return {str(p.relative_to(folder)): (p.read_bytes() if p.is_file() else None)
            for p in sorted(folder.rglob("*"))} if folder.exists() else {}


def report(build: Path) -> str:
    return (build / "reports" / f"check_{CORNER}.md").read_text()


# ---------------------------------------------------------------- what works

@pytest.mark.parametrize("cell", CELLS)
def test_states_prints_one_row_per_state(tmp_path, cell):
    out = ils(records(tmp_path / "build"), "states", cell)
    assert out.returncode == 0 and out.stderr == "", out.stderr
    lines = out.stdout.splitlines()
    assert re.fullmatch(rf"{cell} at {CORNER}: {STATES[cell]} states; currents into the cell; bank deck "
                        r"[0-9a-f]{12}; dominant: the transistor with the largest p_i and its share of P", lines[0])
    assert lines[1].split()[:5] == ["when", "P", "(pW)", "I(VDD)", "(pA)"]
    assert lines[1].split()[-2:] == ["dominant", "share"]
    assert len(lines) == 2 + STATES[cell]
    rec = json.loads((CASES / f"cli_results_{cell}.json").read_text())
    for ln, s in zip(lines[2:], rec["states"]):  # when, P (pW), I(VDD) (pA), I(pin) (pA) by input, dominant, share
        assert ln.split() == [s["when"], f"{s['leakage_power_W'] * 1e12:.2f}", f"{s['i_vdd_A'] * 1e12:.2f}"] + [
            f"{s['pins_A'][p] * 1e12:.3f}" for p in rec["inputs"]] + [
            s["dominant"]["transistor"], f"{s['dominant']['share'] * 100:.1f}%"]
    if cell == "sg13g2_dlhq_1":                         # the first state's dominant transistor, as the case holds it
        assert lines[2].split()[-2:] == ["XP8", "16.6%"]


def test_lib_writes_a_file_per_cell_with_the_currents_of_each_state(tmp_path):
    from inputleaksheet import liberty as libmod
    build = records(tmp_path / "build")
    out = ils(build, "lib")
    assert out.returncode == 0 and out.stderr == "", out.stderr
    assert out.stdout.splitlines() == [f"wrote {build / 'lib' / CORNER / c}.lib" for c in sorted(CELLS)]
    assert sorted(p.name for p in (build / "lib").iterdir()) == [CORNER]
    for cell in CELLS:                                  # a leakage_current group a state: I(VDD), I(VSS), each input
        p = build / "lib" / CORNER / f"{cell}.lib"
        lib = libmod.read(p)
        sc = libmod.scales([a for a in lib.attributes if a.name in libmod.HEADER_ATTRIBUTES])
        (group,) = lib.get_groups("cell", cell)
        cur = libmod.leakage_currents_by_when(group, sc["current"], p)
        rec = json.loads((CASES / f"cli_results_{cell}.json").read_text())
        assert list(cur) == [s["when"] for s in rec["states"]]
        for s in rec["states"]:
            lc = cur[s["when"]]
            assert lc.pg["VDD"] == pytest.approx(s["i_vdd_A"], rel=1e-5)
            assert lc.pg["VSS"] == pytest.approx(s["i_vss_A"], rel=1e-5)
            for pin in rec["inputs"]:
                attr, amps = lc.gate[pin]
                assert attr == ("input_high_value" if s["vector"][pin] else "input_low_value")
                assert amps == pytest.approx(s["pins_A"][pin], rel=1e-5)


def test_lib_then_check_passes_and_reports(tmp_path, tt_build):
    """A whole check on the six cells as the project's flow characterised them: their results copied,
    the cache linked. The replay of each of the 132 `when` strings is the settle deck of its state, which
    the cache holds; unseen-points and timed-path run their own decks (and only those, unless the cache
    holds them), and check prints their CPU line when it ran any."""
    build = real_build(tt_build["build"], tmp_path / "build")
    out = ils(build, "lib")
    assert out.returncode == 0 and out.stderr == "", out.stderr
    assert out.stdout.splitlines() == [f"wrote {build / 'lib' / CORNER / c}.lib" for c in sorted(TT_CELLS)]
    assert sorted(p.name for p in (build / "lib").iterdir()) == [CORNER]
    out = ils(build, "check", "-j", "2")
    assert out.returncode == 0, out.stdout + out.stderr
    progress = out.stderr.splitlines()
    assert progress and all(re.fullmatch(r"\[\d+/\d+\] (sg13g2_\w+|timed path) .*", ln) for ln in progress), out.stderr
    runs = [ln for ln in progress if not ln.endswith("(cached)")]
    assert all(ln.endswith(" arc") or "] timed path " in ln for ln in runs), out.stderr
    assert sum(ln.endswith(" settle (cached)") for ln in progress) >= 132
    lines = out.stdout.splitlines()
    assert lines[0] == f"wrote {build / 'reports' / f'check_{CORNER}.md'}"
    assert lines[1] == "PSP gate current, as read from the model files of mos_tt:"
    results = [ln for ln in lines if ln.split(": ")[0] in {f"{c} {CORNER}" for c in CHECKS}]
    assert [ln.split(": ")[:2] for ln in results] == [[f"{c} {CORNER}", "PASS"] for c in CHECKS]
    table = lines[2:lines.index(results[0])]            # the PSP statement, after the report's line
    assert all(ln.startswith("  ") for ln in table) and any(ln.split()[0] == "swigate" for ln in table)
    assert all(re.fullmatch(r"check mos_tt \w+: \d+ decks run, [\d.]+ s CPU", ln)
               for ln in lines[lines.index(results[-1]) + 1:-1]), lines
    assert lines[-1] == "check: PASS"
    text = report(build)
    assert re.search(rf"Made from {re.escape(str(build / 'results' / CORNER))} \({', '.join(sorted(TT_CELLS))}; "
                     rf"bank decks [0-9a-f]{{12}}(, [0-9a-f]{{12}}){{9}}\) and the Liberty files in "
                     rf"{re.escape(str(build / 'lib' / CORNER))}\.", text)
    assert all(f"| {c} | PASS |" in text for c in CHECKS) and "FAIL" not in text
    unseen = json.loads((build / "reports" / f"unseen_{CORNER}.json").read_text())
    assert len(unseen) == 35 + 16 and all(u["share"] <= 1 for u in unseen)      # timing and pulse-width tables
    out = ils(build, "arcs", "sg13g2_dfrbp_1")
    assert out.returncode == 0 and out.stderr == "", out.stderr
    assert out.stdout.count("  unseen points: worst ") == 6 + 3, out.stdout       # six timing, three pulse tables


# ---------------------------------------------------------------- pins

PIN_CTUN = {"sg13g2_dlhq_1": {"D": "0.0375 zF", "GATE": "0.0504 zF"},
            "sg13g2_dfrbp_1": {"CLK": "0.0530 zF", "D": "0.0659 zF", "RESET_B": "0.0788 zF"}}


@pytest.mark.parametrize("cell", CELLS)
def test_pins_prints_one_row_per_input_and_the_psp_statement(tmp_path, cell):
    build = records(tmp_path / "build")
    before = tree(build)
    out = ils(build, "pins", cell)
    assert out.returncode == 0 and out.stderr == "", out.stderr
    lines = out.stdout.splitlines()
    rec = json.loads((CASES / f"cli_results_{cell}.json").read_text())
    assert lines[0] == (f"{cell} at {CORNER} (mos_tt, 1.2 V, 25 C): gate current at each input over "
                        f"{STATES[cell]} states, currents into the cell")
    assert lines[1].startswith("I_tun: mean of |I_pin| over the states; C_tun = |I_max - I_min| / VDD * t_r")
    assert lines[2].split()[:3] == ["pin", "I_tun", "(pA)"] and lines[2].split()[-1] == "C_tun/C"
    rows = lines[3:3 + len(rec["inputs"])]
    assert [ln.split()[0] for ln in rows] == rec["inputs"]          # one row per input, the record's order
    for ln, pin in zip(rows, rec["inputs"]):
        g = rec["pins"][pin]["gate"]
        assert ln.split() == [pin, f"{g['i_tun_A'] * 1e12:.3f}", f"{g['i_max_A'] * 1e12:.3f}", g["i_max_when"],
                              f"{g['i_min_A'] * 1e12:.3f}", g["i_min_when"], *PIN_CTUN[cell][pin].split(), "31",
                              f"{g['c_F'] * 1e15:.6f}", f"{g['c_plus_ctun_F'] * 1e15:.6f}",
                              f"{g['c_tun_F'] / g['c_F']:.3g}"]
    caps = lines[3 + len(rec["inputs"]):]
    assert caps[0].startswith("Pin capacitance: the charge over the ramp alone / VDD at the first slew; range: "
                              "least and greatest over the side states and the slews (0.0186 ns, 0.3294 ns, "
                              "2.5074 ns); post-ramp")
    assert caps[1].split()[:3] == ["pin", "C_rise", "(fF)"] and caps[1].split()[-2:] == ["swing", "(fF)"]
    for ln, pin in zip(caps[2:], rec["inputs"]):
        c = rec["pins"][pin]
        rr, fr, post = c["rise_capacitance_range"], c["fall_capacitance_range"], c["post_ramp"]
        full = 0.5 * (c["rise_capacitance_F"] + post["rise_F"] + c["fall_capacitance_F"] + post["fall_F"])
        assert ln.split() == [pin, f"{c['rise_capacitance_F'] * 1e15:.4f}", f"{c['fall_capacitance_F'] * 1e15:.4f}",
                              f"{rr[0] * 1e15:.4f}-{rr[1] * 1e15:.4f}", f"{fr[0] * 1e15:.4f}-{fr[1] * 1e15:.4f}",
                              f"{post['rise_F'] * 1e15:.4f}", f"{post['fall_F'] * 1e15:.4f}", f"{full * 1e15:.4f}"]
    rest = caps[2 + len(rec["inputs"]):]
    assert rest[0] == "PSP gate current, as read from the model files of mos_tt:"
    assert rest[1].split()[:5] == ["parameter", "sg13_lv_nmos", "(sg13g2_lv_nmos_psp)", "sg13_lv_pmos",
                                   "(sg13g2_lv_pmos_psp)"]
    assert rest[2].split() == ["type", "+1", "-1"]
    assert [ln.split()[0] for ln in rest[1:]].count("swigate") == 1
    assert tree(build) == before


def test_pins_of_a_record_without_a_pins_gate_fails(tmp_path):
    build = records(tmp_path / "build", sg13g2_dlhq_1="cli_no_gate_GATE_sg13g2_dlhq_1.json")
    before = tree(build)
    fails(ils(build, "pins", "sg13g2_dlhq_1"),
          f"pins: FAIL: {_rec(build, 'sg13g2_dlhq_1')}: cell sg13g2_dlhq_1, pin GATE: lacks gate")
    assert tree(build) == before


def test_pins_of_a_cell_without_results_fails(tmp_path):
    build = records(tmp_path / "build")
    fails(ils(build, "pins", "sg13g2_dfrbp_2"),
          f"pins: FAIL: no results for sg13g2_dfrbp_2 at {CORNER}: {_rec(build, 'sg13g2_dfrbp_2')} is missing "
          f"(run `inputleaksheet sim`)")


# ---------------------------------------------------------------- a closed pipe

def test_states_into_head_ends_quietly(tmp_path):
    build = records(tmp_path / "build")
    rc = tmp_path / "rc"
    out = subprocess.run(["bash", "-c", f'"$0" -m inputleaksheet --build "$1" states sg13g2_dfrbp_1 | head -3; '
                                        f'echo "${{PIPESTATUS[0]}}" > "$2"', sys.executable, str(build), str(rc)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PDK": "ihp-sg13g2"})
    assert out.stderr == ""
    assert len(out.stdout.splitlines()) == 3
    assert rc.read_text().strip() in ("0", "141")


def test_states_into_a_closed_pipe_exits_141_with_nothing_on_stderr(tmp_path):
    build = records(tmp_path / "build")
    r, w = os.pipe()
    os.close(r)                                        # the reader is gone before the first write
    try:
        p = subprocess.run([sys.executable, "-m", "inputleaksheet", "--build", str(build), "states",
                            "sg13g2_dfrbp_1"], cwd=ROOT, stdout=w, stderr=subprocess.PIPE, text=True, timeout=120,
                           env={**os.environ, "PDK": "ihp-sg13g2"})
    finally:
        os.close(w)
    assert p.stderr == ""
    assert p.returncode == 141


# ---------------------------------------------------------------- broken results records

def _rec(build: Path, cell: str) -> Path:
    return build / "results" / CORNER / f"{cell}.json"


LEAK_ABC = ("sg13g2_dlhq_1", "cli_leakage_abc_sg13g2_dlhq_1.json",
            'cell sg13g2_dlhq_1, state 2 (!D&GATE&!Q): leakage_power_W is "abc", not a finite number')
NO_PINS_A = ("sg13g2_dfrbp_1", "cli_no_pins_A_sg13g2_dfrbp_1.json",
             "cell sg13g2_dfrbp_1, state 5 (!CLK&D&RESET_B&Q&!Q_N): lacks pins_A")
NO_PIN_GATE = ("sg13g2_dlhq_1", "cli_no_pin_GATE_sg13g2_dlhq_1.json", "cell sg13g2_dlhq_1: pins lacks input GATE")


@pytest.mark.parametrize("cell,case,says", [LEAK_ABC, NO_PINS_A, NO_PIN_GATE], ids=["leakage-abc", "no-pins_A",
                                                                                  "no-pin-GATE"])
def test_states_on_a_broken_record_fails(tmp_path, cell, case, says):
    build = records(tmp_path / "build", **{cell: case})
    before = tree(build)
    fails(ils(build, "states", cell), f"states: FAIL: {_rec(build, cell)}: {says}")
    assert tree(build) == before


@pytest.mark.parametrize("cell,case,says", [LEAK_ABC, NO_PIN_GATE], ids=["leakage-abc", "no-pin-GATE"])
def test_lib_on_a_broken_record_fails_and_writes_nothing(tmp_path, cell, case, says):
    build = records(tmp_path / "build", **{cell: case})
    fails(ils(build, "lib"), f"lib: FAIL: {_rec(build, cell)}: {says}")
    assert not (build / "lib").exists() or tree(build / "lib") == {}


@pytest.mark.parametrize("cell,case,says", [
    ("sg13g2_dfrbp_1", "cli_no_pins_A_sg13g2_dfrbp_1.json",
     "cell sg13g2_dfrbp_1, state 5 (!CLK&D&RESET_B&Q&!Q_N): lacks pins_A"),
    ("sg13g2_dlhq_1", "cli_no_i_vss_A_sg13g2_dlhq_1.json", "cell sg13g2_dlhq_1, state 3 (D&!GATE&!Q): lacks i_vss_A"),
], ids=["no-pins_A", "no-i_vss_A"])
def test_lib_on_a_record_without_a_current_it_writes_fails_and_writes_nothing(tmp_path, cell, case, says):
    build = records(tmp_path / "build", **{cell: case})
    fails(ils(build, "lib"), f"lib: FAIL: {_rec(build, cell)}: {says}")
    assert not (build / "lib").exists() or tree(build / "lib") == {}


def test_check_on_records_without_transistors_cannot_run(tmp_path):
    """pin-sum needs each record's devices and each state's transistors; the hand-made records have
    neither, and the check that cannot run fails."""
    build = records(tmp_path / "build")
    assert ils(build, "lib").returncode == 0
    reason = f"{CORNER} cannot run: {_rec(build, 'sg13g2_dfrbp_1')}: cell sg13g2_dfrbp_1: lacks devices, tables, pulses"
    fails(ils(build, "check"), f"check: FAIL: {reason}")
    text = report(build)
    assert f"| all | FAIL | {reason} |" in text and "PASS" not in text


@pytest.mark.parametrize("cell,case,says", [LEAK_ABC, NO_PIN_GATE], ids=["leakage-abc", "no-pin-GATE"])
def test_check_on_a_broken_record_fails_and_reports_fail(tmp_path, cell, case, says):
    build = records(tmp_path / "build")
    assert ils(build, "lib").returncode == 0
    shutil.copy(CASES / case, _rec(build, cell))
    fails(ils(build, "check"), f"check: FAIL: {CORNER} cannot run: {_rec(build, cell)}: {says}")
    text = report(build)
    assert f"| all | FAIL | {CORNER} cannot run: {_rec(build, cell)}: {says} |" in text
    assert "PASS" not in text
    assert f"Made from {build / 'results' / CORNER} (" in text


def test_check_on_a_written_value_that_is_not_a_number_fails(tmp_path):
    """replay reads the written files back before its first deck: the hand-made records serve, and no
    ngspice runs (no cache folder is made)."""
    build = records(tmp_path / "build")
    assert ils(build, "lib").returncode == 0
    lib = build / "lib" / CORNER / "sg13g2_dlhq_1.lib"
    shutil.copy(CASES / "cli_value_abc_sg13g2_dlhq_1.lib", lib)
    fails(ils(build, "check", "--only", "replay"), f"check: FAIL: {CORNER} cannot run: {lib}: cell sg13g2_dlhq_1: "
                                                   f"leakage_power when !D&GATE&!Q: value 'abc' is not a number")
    assert "PASS" not in report(build)
    assert not (build / "cache").exists() and not (build / "runs").exists()


def test_states_of_a_cell_without_results_fails(tmp_path):
    build = records(tmp_path / "build")
    fails(ils(build, "states", "sg13g2_dfrbp_2"),
          f"states: FAIL: no results for sg13g2_dfrbp_2 at {CORNER}: {_rec(build, 'sg13g2_dfrbp_2')} is missing "
          f"(run `inputleaksheet sim`)")


# ---------------------------------------------------------------- the cell a command names

@pytest.mark.parametrize("cmd", ["states", "pins", "arcs"])
@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_dfrbq_1", " sg13g2_inv_1 "])
def test_a_cell_not_in_the_cells_file_is_refused_with_the_cells_there(tmp_path, cmd, cell):
    """sg13g2_dfrbq_1 has a record in the build (the case of a cell not in the cells file); sim would
    refuse both cells, so the line names the cells there instead of suggesting sim."""
    build = records(tmp_path / "build")
    shutil.copy(CASES / "cli_not_in_cells_sg13g2_dfrbq_1.json", _rec(build, "sg13g2_dfrbq_1"))
    before = tree(build)
    fails(ils(build, cmd, cell), f"{cmd}: FAIL: {cell.strip()} not in the cells file; cells: {CELLS_FILE}")
    assert tree(build) == before


@pytest.mark.parametrize("cmd", ["states", "pins", "arcs"])
def test_an_empty_cell_name_is_refused(tmp_path, cmd):
    fails(ils(records(tmp_path / "build"), cmd, "  "), f"{cmd}: FAIL: '  ' names no cell")


@pytest.mark.parametrize("cmd", ["states", "pins"])
@pytest.mark.parametrize("cell", [" sg13g2_dlhq_1", "sg13g2_dlhq_1 ", "\tsg13g2_dlhq_1\n"])
def test_spaces_around_a_cell_name_are_stripped(tmp_path, cmd, cell):
    build = records(tmp_path / "build")
    plain = ils(build, cmd, "sg13g2_dlhq_1")
    assert plain.returncode == 0 and plain.stderr == "", plain.stderr
    out = ils(build, cmd, cell)
    assert out.returncode == 0 and out.stderr == "", out.stderr
    assert out.stdout == plain.stdout


def test_spaces_around_the_cell_of_arcs_are_stripped(tmp_path):
    """The hand-made records have no tables: arcs reads the record of the stripped name and says so."""
    build = records(tmp_path / "build")
    fails(ils(build, "arcs", " sg13g2_dlhq_1 "),
          f"arcs: FAIL: {_rec(build, 'sg13g2_dlhq_1')}: cell sg13g2_dlhq_1: lacks tables")


@pytest.mark.parametrize("cmd,says", [
    (["states", "sg13g2_dlhq_1"], "states: FAIL: no results in {results} (run `inputleaksheet sim`)"),
    (["lib"], "lib: FAIL: no results in {results} (run `inputleaksheet sim` first)"),
    (["check"], "check: FAIL: no results to check in {results} (run `inputleaksheet sim`)"),
    (["pins", "sg13g2_dlhq_1"], "pins: FAIL: no results in {results} (run `inputleaksheet sim`)"),
], ids=["states", "lib", "check", "pins"])
def test_a_build_without_results_fails(tmp_path, cmd, says):
    build = tmp_path / "build"
    fails(ils(build, *cmd), says.format(results=build / "results"))
    assert not build.exists()


def test_lib_on_a_record_of_a_cell_not_in_the_cells_file_fails(tmp_path):
    build = records(tmp_path / "build")
    shutil.copy(CASES / "cli_not_in_cells_sg13g2_dfrbq_1.json", _rec(build, "sg13g2_dfrbq_1"))
    fails(ils(build, "lib"), f"lib: FAIL: {_rec(build, 'sg13g2_dfrbq_1')}: cell sg13g2_dfrbq_1 is not in the "
                             f"cells file")
    assert not (build / "lib").exists()


@pytest.mark.parametrize("case,says", [
    ("cli_state_missing_sg13g2_dfrbp_1.json", "its 11 states are not the 12 of its function: "
                                              "missing !CLK&!D&RESET_B&Q&!Q_N"),
    ("cli_state_extra_sg13g2_dfrbp_1.json", "its 13 states are not the 12 of its function: "
                                            "extra !CLK&!D&!RESET_B&Q&!Q_N"),
], ids=["missing", "extra"])
def test_lib_on_a_record_whose_states_are_not_the_cells_fails_and_writes_nothing(tmp_path, case, says):
    build = records(tmp_path / "build", sg13g2_dfrbp_1=case)
    fails(ils(build, "lib"), f"lib: FAIL: {_rec(build, 'sg13g2_dfrbp_1')}: cell sg13g2_dfrbp_1: {says}")
    assert not (build / "lib").exists()


# ---------------------------------------------------------------- lib: all files of a corner or none

def test_lib_that_fails_leaves_the_corners_old_files(tmp_path):
    build = records(tmp_path / "build")
    assert ils(build, "lib").returncode == 0
    before = tree(build / "lib")
    assert sorted(before) == [CORNER, f"{CORNER}/sg13g2_dfrbp_1.lib", f"{CORNER}/sg13g2_dlhq_1.lib"]
    # sg13g2_dfrbp_1 (first in order) is good; sg13g2_dlhq_1's record lacks GATE, which the cell has
    shutil.copy(CASES / "cli_inputs_lack_GATE_sg13g2_dlhq_1.json", _rec(build, "sg13g2_dlhq_1"))
    fails(ils(build, "lib"), "lib: FAIL: sg13g2_dlhq_1: no capacitance for input GATE in the results")
    assert tree(build / "lib") == before


def test_lib_replaces_the_corners_folder(tmp_path):
    build = records(tmp_path / "build")
    stale = build / "lib" / CORNER / "sg13g2_dfrbq_1.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("library (stale) {\n}\n")
    assert ils(build, "lib").returncode == 0
    assert sorted(tree(build / "lib")) == [CORNER, f"{CORNER}/sg13g2_dfrbp_1.lib", f"{CORNER}/sg13g2_dlhq_1.lib"]


def test_lib_of_a_corner_without_results_fails(tmp_path):
    build = records(tmp_path / "build")
    fails(ils(build, "lib", "--corner", "tt_9V_25C"),
          f"lib: FAIL: no results for corner tt_9V_25C in {build / 'results'}; have: {CORNER}")
    assert not (build / "lib").exists()


# ---------------------------------------------------------------- sim arguments, judged before any run

@pytest.mark.parametrize("args,says", [
    (["-j", "0"], "-j 0: the number of ngspice workers must be 1 or more"),
    (["-j", "-1"], "-j -1: the number of ngspice workers must be 1 or more"),
    (["--vdd", "0"], "--vdd 0 V: the supply must be a finite voltage above 0 V"),
    (["--vdd", "-1"], "--vdd -1 V: the supply must be a finite voltage above 0 V"),
    (["--temp", "nan"], "--temp nan C: the temperature must be finite and above -273.15 C"),
    (["--cells", ""], "--cells '' names no cell"),
    (["--cells", "sg13g2_dlhq_1,sg13g2_dlhq_1"], "--cells 'sg13g2_dlhq_1,sg13g2_dlhq_1' names sg13g2_dlhq_1 twice"),
    (["--cells", "sg13g2_dfrbq_1"], f"--cells: sg13g2_dfrbq_1 not in the cells file; cells: {CELLS_FILE}"),
    (["--cells", " sg13g2_dfrbq_1,sg13g2_inv_1 ,sg13g2_dlhq_1"],
     f"--cells: sg13g2_dfrbq_1, sg13g2_inv_1 not in the cells file; cells: {CELLS_FILE}"),
    (["--cells", ",".join(f"sg13g2_nocell_{k}" for k in range(5))],
     "--cells: sg13g2_nocell_0, sg13g2_nocell_1, sg13g2_nocell_2, sg13g2_nocell_3, sg13g2_nocell_4 "
     f"not in the cells file; cells: {CELLS_FILE}"),
    (["--cells", ",".join(f"sg13g2_nocell_{k}" for k in range(6))],
     "--cells: 6 names (sg13g2_nocell_0, sg13g2_nocell_1, sg13g2_nocell_2, sg13g2_nocell_3, sg13g2_nocell_4 "
     f"and 1 more) not in the cells file; cells: {CELLS_FILE}"),
], ids=["j0", "j-1", "vdd0", "vdd-1", "temp-nan", "cells-empty", "cell-twice", "cell-unknown", "two-unknown",
        "five-unknown", "six-unknown"])
def test_sim_with_an_argument_it_cannot_use_fails_before_any_run(tmp_path, args, says):
    base = {"--corner": "mos_tt", "--temp": "25", "--cells": "sg13g2_dlhq_1"}
    given = dict(zip(args[::2], args[1::2]))
    argv = [x for k, v in {**base, **given}.items() for x in (k, v)]
    fails(ils(tmp_path / "build", "sim", *argv), f"sim: FAIL: {says}")
    assert not (tmp_path / "build").exists()


def test_sim_with_3000_unknown_cells_fails_in_one_short_line(tmp_path):
    names = [f"sg13g2_nocell_{k}" for k in range(3000)]
    out = ils(tmp_path / "build", "sim", "--corner", "mos_tt", "--temp", "25", "--cells", ",".join(names))
    fails(out, "sim: FAIL: --cells: 3000 names (sg13g2_nocell_0, sg13g2_nocell_1, sg13g2_nocell_2, "
               "sg13g2_nocell_3, sg13g2_nocell_4 and 2995 more) not in the cells file; "
               f"cells: {CELLS_FILE}")
    print(f"3000 unknown cells: a line of {len(out.stderr)} characters")
    assert not (tmp_path / "build").exists()


def test_sim_with_3000_names_twice_fails_in_one_short_line(tmp_path):
    names = [f"sg13g2_nocell_{k}" for k in range(3000)] * 2
    out = ils(tmp_path / "build", "sim", "--corner", "mos_tt", "--temp", "25", "--cells", ",".join(names))
    text = ",".join(names)
    fails(out, f"sim: FAIL: --cells {text[:40]!r}... ({len(text)} characters) names sg13g2_nocell_0, "
               "sg13g2_nocell_1, sg13g2_nocell_10, sg13g2_nocell_100, sg13g2_nocell_1000 and 2995 more twice")
    assert not (tmp_path / "build").exists()


REFUSE = CASES / "fake_ngspice_refuse_bin"


@pytest.mark.parametrize("args,asked", [
    (["--corner", "mos_tt", "--temp", "30"], "mos_tt at 1.20 V 30 C"),
    (["--corner", "mos_tt", "--temp", "25", "--vdd", "1.3"], "mos_tt at 1.30 V 25 C"),
    (["--corner", "mos_tt", "--temp", "25", "--vdd", "1.32"], "mos_tt at 1.32 V 25 C"),
    (["--corner", "mos_ss", "--temp", "25"], "mos_ss at 1.08 V 25 C"),
    (["--corner", "mos_ff", "--temp", "25"], "mos_ff at 1.32 V 25 C"),
    (["--corner", "mos_sf", "--temp", "25"], "mos_sf"),
    (["--corner", "mos_sf", "--temp", "25", "--vdd", "1.2"], "mos_sf"),
    (["--corner", "mos_fs", "--temp", "25"], "mos_fs"),
    (["--corner", "mos_fs", "--temp", "-40", "--vdd", "1.32"], "mos_fs"),
], ids=["tt-30C", "tt-1p30V", "tt-1p32V", "ss-25C", "ff-25C", "sf", "sf-vdd", "fs", "fs-vdd"])
def test_sim_at_a_corner_without_a_shipped_liberty_fails_before_any_deck(tmp_path, args, asked):
    """The stand-in ngspice first on PATH fails every deck: a deck that ran would change the line and
    leave the build folder."""
    out = ils(tmp_path / "build", "sim", *args, "--cells", "sg13g2_dlhq_1", "-j", "1",
              env={"PATH": f"{REFUSE}:{os.environ['PATH']}"})
    fails(out, f"sim: FAIL: the kit ships no Liberty for {asked}; the corners are {SHIPPED}")
    assert not (tmp_path / "build").exists()


def test_sim_at_a_shipped_corner_reaches_the_stand_in(tmp_path):
    """The other side of the test above: at tt 1.20 V 25 C the decks start, and the stand-in fails them."""
    out = ils(tmp_path / "build", "sim", "--corner", "mos_tt", "--temp", "25", "--cells", "sg13g2_dlhq_1", "-j", "1",
              env={"PATH": f"{REFUSE}:{os.environ['PATH']}"})
    assert out.returncode == 1 and "Traceback" not in out.stderr, out.stderr
    (line,) = out.stderr.splitlines()
    assert re.fullmatch(r"sim: FAIL: sg13g2_dlhq_1 state 0x\w+ settle: ngspice exited 1: .*; "
                        r"Error: the stand-in runs no deck", line), line
    assert (tmp_path / "build" / "runs").is_dir()


def test_sim_without_ngspice_fails(tmp_path):
    out = ils(tmp_path / "build", "sim", "--corner", "mos_tt", "--temp", "25", "--cells", "sg13g2_dlhq_1",
              env={"PATH": str(tmp_path / "bin")})
    fails(out, "sim: FAIL: ngspice is not on PATH")
    assert not (tmp_path / "build").exists()            # no folder is made before ngspice is found


# ---------------------------------------------------------------- the kit and the bounds file

@pytest.mark.parametrize("cmd", ["sim", "lib", "check", "pins"])
def test_unknown_kit_fails(tmp_path, cmd):
    build = records(tmp_path / "build")
    argv = {"sim": ["--corner", "mos_tt", "--temp", "25", "--cells", "sg13g2_dlhq_1"],
            "pins": ["sg13g2_dlhq_1"]}.get(cmd, [])
    fails(ils(build, cmd, "--kit", "nokit", *argv), f"{cmd}: FAIL: unknown kit 'nokit'; kits known: ihp-sg13g2")
    assert not (build / "lib").exists()


def test_lib_without_pdk_root_fails(tmp_path):
    build = records(tmp_path / "build")
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    out = subprocess.run([sys.executable, "-m", "inputleaksheet", "--build", str(build), "lib"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120, env={**env, "PDK": "ihp-sg13g2"})
    fails(out, "lib: FAIL: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")


@pytest.mark.parametrize("bounds,says", [
    (None, "bounds file spec/bounds.toml is missing"),
    ("cli_bounds_garbled.toml", "bounds file spec/bounds.toml does not parse: "),
], ids=["missing", "garbled"])
def test_check_without_a_good_bounds_file_fails_and_its_report_says_fail(tmp_path, checked, bounds, says):
    build = real_build(checked, tmp_path / "build", ("results", "lib", "reports"))
    assert "| op-vs-tran | PASS |" in report(build)
    root = tmp_path / "root"                           # a project root whose spec/ lacks or garbles it
    (root / "spec").mkdir(parents=True)
    if bounds:
        shutil.copy(CASES / bounds, root / "spec" / "bounds.toml")
    out = ils(build, "check", cwd=root)
    assert out.returncode == 1 and "Traceback" not in out.stderr
    (line,) = out.stderr.splitlines()
    assert line.startswith(f"check: FAIL: {says}"), line
    text = report(build)
    assert "PASS" not in text and f"| all | FAIL | {CORNER} cannot run: {says}" in text


@pytest.mark.parametrize("bounds,says", [
    (None, "bounds file spec/bounds.toml is missing"),
    ("cli_bounds_garbled.toml", "bounds file spec/bounds.toml does not parse: "),
], ids=["missing", "garbled"])
def test_sim_without_a_good_bounds_file_fails_before_any_run(tmp_path, bounds, says):
    root = tmp_path / "root"
    (root / "spec").mkdir(parents=True)
    if bounds:
        shutil.copy(CASES / bounds, root / "spec" / "bounds.toml")
    out = ils(tmp_path / "build", "sim", "--corner", "mos_tt", "--temp", "25", "--cells", "sg13g2_dlhq_1", cwd=root)
    assert out.returncode == 1 and "Traceback" not in out.stderr
    (line,) = out.stderr.splitlines()
    assert line.startswith(f"sim: FAIL: {says}"), line
    assert not (tmp_path / "build").exists()


# ---------------------------------------------------------------- check: a miss leaves a report that says FAIL

def test_check_of_a_build_without_a_cell_of_the_timed_path_reports_every_check(tmp_path, checked):
    """The tt build without sg13g2_dfrbpq_1 (its record and its Liberty file): timed-path fails alone,
    naming the cell, before Yosys runs; every other check runs and keeps its row in the report."""
    build = real_build(checked, tmp_path / "build", ("results", "lib"))
    _rec(build, "sg13g2_dfrbpq_1").unlink()
    (build / "lib" / CORNER / "sg13g2_dfrbpq_1.lib").unlink()
    out = ils(build, "check", "-j", "2")
    reason = (f"cannot run: the written cells in {build / 'lib' / CORNER} lack sg13g2_dfrbpq_1; the timed path "
              f"needs sg13g2_dfrbpq_1, sg13g2_dlhq_1, sg13g2_dllrq_1")
    print(out.stderr.splitlines()[-1])
    assert out.returncode == 1 and "Traceback" not in out.stdout + out.stderr, out.stdout + out.stderr
    line = out.stderr.splitlines()[-1]
    assert line.startswith("check: FAIL: ") and line.endswith(f"timed-path {CORNER} ({reason})"), line
    assert f"timed-path {CORNER}: FAIL: {reason}" in out.stdout.splitlines()
    assert "] timed path " not in out.stderr
    text = report(build)
    assert f"| timed-path | FAIL | {reason} |" in text and "| all |" not in text
    assert "| op-vs-tran | PASS | 120 states," in text
    for name in CHECKS[:-1]:
        assert re.search(rf"^\| {name} \| (PASS|FAIL) \| (?!cannot run)", text, flags=re.M), name
    assert not (build / "reports" / f"timed_path_{CORNER}").exists()


def test_check_only_that_misses_replaces_a_passing_report(tmp_path, checked):
    build = real_build(checked, tmp_path / "build", ("results", "lib", "reports"))
    assert "| op-vs-tran | PASS |" in report(build)
    shutil.copy(CASES / "cli_op_miss_sg13g2_dlhq_1.json", _rec(build, "sg13g2_dlhq_1"))
    out = ils(build, "check", "--only", "op-vs-tran")
    fails(out, f"check: FAIL: op-vs-tran {CORNER} (132 states, bound 5% or 1 pA (1 pA x VDD on power))")
    assert out.stdout.splitlines()[-1] == (f"op-vs-tran {CORNER}: FAIL: 132 states, bound 5% or 1 pA "
                                           f"(1 pA x VDD on power)")
    text = report(build)
    assert f"Written by `inputleaksheet --build {build} check --only op-vs-tran`" in text
    assert "| op-vs-tran | FAIL |" in text and "PASS" not in text.split("## op-vs-tran")[0]


def test_check_of_the_timed_path_in_a_build_folder_whose_path_holds_a_space(tmp_path, checked):
    build = real_build(checked, tmp_path / "with space" / "build", ("results", "lib"))
    out = ils(build, "check", "--only", "timed-path", "-j", "1")
    assert out.returncode == 0 and "Traceback" not in out.stderr, out.stdout + out.stderr
    assert out.stdout.splitlines()[-1] == "check: PASS"
    ys = (build / "reports" / f"timed_path_{CORNER}" / "map_regs.ys").read_text().splitlines()
    assert ys[-1] == f'write_verilog -noattr "{build.resolve() / "reports" / f"timed_path_{CORNER}" / "regs_mapped.v"}"'


def test_check_only_that_passes_leaves_the_whole_runs_report(tmp_path, checked):
    build = real_build(checked, tmp_path / "build", ("results", "lib", "reports"))
    whole = report(build)
    assert "| replay | PASS |" in whole
    out = ils(build, "check", "--only", "op-vs-tran")
    assert out.returncode == 0 and out.stdout.splitlines()[-1] == "check: PASS"
    assert report(build) == whole


@pytest.mark.parametrize("only", ["timed-paths", "", "op-vs-tran,"])
def test_check_only_of_an_unknown_check_fails_and_leaves_the_report(tmp_path, checked, only):
    build = real_build(checked, tmp_path / "build", ("results", "lib", "reports"))
    whole = report(build)
    fails(ils(build, "check", "--only", only), f"check: FAIL: --only {only!r}: checks are op-vs-tran, pin-sum, "
                                               f"gate-model, replay, kit-leakage, kit-capacitance, unseen-points, "
                                               f"timed-path")
    assert report(build) == whole


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_check_with_no_ngspice_worker_fails_before_anything_is_written(tmp_path, jobs):
    build = records(tmp_path / "build")
    assert ils(build, "lib").returncode == 0
    before = tree(build)
    fails(ils(build, "check", "-j", jobs), f"check: FAIL: -j {jobs}: the number of ngspice workers must be 1 or more")
    assert tree(build) == before


# ---------------------------------------------------------------- merge

def test_merge_of_a_folder_without_liberty_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    out_file = tmp_path / "merged.lib"
    fails(ils(tmp_path / "build", "merge", str(tmp_path / "empty"), "-o", str(out_file)),
          f"merge: FAIL: {tmp_path / 'empty'} holds no per-cell Liberty file (run `inputleaksheet lib`)")
    fails(ils(tmp_path / "build", "merge", str(tmp_path / "absent"), "-o", str(out_file)),
          f"merge: FAIL: {tmp_path / 'absent'} is not a folder (give a corner's folder of per-cell files)")
    assert not out_file.exists()


# ---------------------------------------------------------------- errors that rise inside a run

RAISE = """
import sys
from inputleaksheet import cli, measure, raw, run, sim
def boom(*a, **k):
    raise {error}
sim.characterise = boom
sys.exit(cli.main(sys.argv[1:]))
"""


@pytest.mark.parametrize("error,line", [
    ('sim.StateError("sg13g2_dlhq_1 D&GATE&Q: not settled after 4 doublings")',
     "sim: FAIL: sg13g2_dlhq_1 D&GATE&Q: not settled after 4 doublings"),
    ('measure.MeasureError("pin charge has the wrong sign: rise -1.000e-18 C, fall 2.000e-18 C")',
     "sim: FAIL: pin charge has the wrong sign: rise -1.000e-18 C, fall 2.000e-18 C"),
    ('raw.RawError("out.raw: no vector i(vdd)")', "sim: FAIL: out.raw: no vector i(vdd)"),
    ('run.RunError("sg13g2_dlhq_1 state 0x01 settle: ngspice printed an error: runs/ab12\\n'
     'Error: no such vector\\ntimestep too small")',
     "sim: FAIL: sg13g2_dlhq_1 state 0x01 settle: ngspice printed an error: runs/ab12; Error: no such vector; "
     "timestep too small"),
    ('KeyError("x")', None),
], ids=["StateError", "MeasureError", "RawError", "RunError", "internal"])
def test_an_error_inside_sim_is_one_line(tmp_path, error, line):
    out = subprocess.run([sys.executable, "-c", RAISE.format(error=error), "--build", str(tmp_path / "build"), "sim",
                          "--corner", "mos_tt", "--temp", "25", "--cells", "sg13g2_dlhq_1"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120, env={**os.environ, "PDK": "ihp-sg13g2"})
    if line is None:                                   # a bug: still one line, with where it rose
        line = "sim: FAIL: internal error KeyError at <string>:5: 'x'"
    fails(out, line)
    assert not (tmp_path / "build" / "results").exists()


def test_ctrl_c_inside_sim_is_one_line_and_exit_130(tmp_path):
    out = subprocess.run([sys.executable, "-c", RAISE.format(error="KeyboardInterrupt"), "--build",
                          str(tmp_path / "build"), "sim", "--corner", "mos_tt", "--temp", "25", "--cells",
                          "sg13g2_dlhq_1"], cwd=ROOT, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "PDK": "ihp-sg13g2"})
    assert out.returncode == 130
    assert out.stderr.splitlines() == ["sim: FAIL: interrupted after 0 of 0 decks (0 run, 0 from the cache); "
                                       f"nothing written; no run folder left in {tmp_path / 'build' / 'runs'}"]


def sim_on_stand_in(build: Path, pids: Path) -> tuple[subprocess.Popen, list[int]]:
    """`inputleaksheet sim` on sg13g2_dlhq_1 with 2 workers and the stand-in ngspice that sleeps (it adds
    its process id to the file `pids`), once both workers have started a deck; SIGINT as in a terminal."""
    env = {**os.environ, "PDK": "ihp-sg13g2", "PATH": f"{CASES / 'fake_ngspice_bin'}:{os.environ['PATH']}",
           "STAND_IN_PIDS": str(pids)}
    proc = subprocess.Popen([sys.executable, "-m", "inputleaksheet", "--build", str(build), "sim", "--corner",
                             "mos_tt", "--temp", "25", "--cells", "sg13g2_dlhq_1", "-j", "2"],
                            cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    started = []
    for _ in range(600):                       # until both workers have started a deck (at most 60 s)
        started = pids.read_text().split() if pids.exists() else []
        if len(started) >= 2:
            break
        time.sleep(0.1)
    if len(started) != 2:
        proc.kill()
        proc.communicate()
        raise AssertionError(f"the stand-in ngspice started {len(started)} decks, not one on each worker")
    return proc, [int(x) for x in started]


def running(pid: int) -> bool:
    """A process that has not ended: a zombie, dead and not yet reaped, has ended."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def run_folders(build: Path) -> list[Path]:
    return sorted(p for p in (build / "runs").iterdir() if p.is_dir())


def test_ctrl_c_during_sim_ends_its_ngspice_processes_and_exits_130(tmp_path):
    """A real SIGINT to `inputleaksheet sim` with a stand-in ngspice that sleeps: the queued decks are not
    started, the processes started are ended and their run folders removed, the cache holds no entry,
    one line that says so, exit 130."""
    build = tmp_path / "build"
    proc, pids = sim_on_stand_in(build, tmp_path / "pids")
    assert len(run_folders(build)) == 2
    proc.send_signal(signal.SIGINT)
    out, err = proc.communicate(timeout=60)
    assert proc.returncode == 130, out + err
    lines = err.splitlines()
    assert lines[-1] == ("sim: FAIL: interrupted after 0 of 11 decks (0 run, 0 from the cache); nothing written; "
                         "ended 2 ngspice runs and removed their folders"), err
    assert not any(ln.startswith(("Traceback", "sim: FAIL")) for ln in lines[:-1]), err
    for pid in pids:                            # each stand-in process has ended (by its id)
        assert not running(pid), f"process {pid} is still running"
    assert len((tmp_path / "pids").read_text().split()) == 2     # no deck started after the interrupt
    assert run_folders(build) == []
    assert list((build / "cache").iterdir()) == []              # the cache holds no entry
    assert not (build / "results").exists()


def test_kill_9_of_sim_ends_its_ngspice_and_the_next_sim_removes_the_folders(tmp_path):
    """SIGKILL to `inputleaksheet sim` while two stand-ins sleep: the kernel kills both (parent-death
    signal), their folders stay, and the next `sim` on the build removes them before its first deck.
    That `sim` runs the stand-in that fails every deck, whose folders it keeps as failed."""
    build = tmp_path / "build"
    proc, pids = sim_on_stand_in(build, tmp_path / "pids")
    abandoned = run_folders(build)
    assert len(abandoned) == 2
    proc.kill()
    proc.communicate(timeout=60)
    assert proc.returncode == -signal.SIGKILL
    try:
        deadline = time.monotonic() + 10.0
        while any(running(p) for p in pids) and time.monotonic() < deadline:
            time.sleep(0.05)
        outlived = [p for p in pids if running(p)]
        assert not outlived, f"stand-in ngspice {outlived} outlived the killed sim"
    finally:
        for p in pids:                         # a stand-in that outlived it is ended by its id
            if running(p):
                os.kill(p, signal.SIGKILL)
    assert run_folders(build) == abandoned
    print(f"killed sim; stand-ins {pids} ended; left {', '.join(f.name for f in abandoned)}")

    out = ils(build, "sim", "--corner", "mos_tt", "--temp", "25", "--cells", "sg13g2_dlhq_1", "-j", "1",
              env={"PATH": f"{REFUSE}:{os.environ['PATH']}"})
    assert out.returncode == 1 and "Traceback" not in out.stderr, out.stderr
    lines = out.stderr.splitlines()
    assert lines[0] == f"removed 2 abandoned run folders from {build / 'runs'} (no process held their key)"
    assert lines[-1].startswith("sim: FAIL: sg13g2_dlhq_1 state "), lines
    left = run_folders(build)
    assert not set(left) & set(abandoned)
    assert len(left) == 6 and all((f / "failed").is_file() for f in left)   # the failed settle decks, kept


def test_arcs_of_a_record_without_tables_fails(tmp_path):
    build = records(tmp_path / "build")
    fails(ils(build, "arcs", "sg13g2_dlhq_1"),
          f"arcs: FAIL: {_rec(build, 'sg13g2_dlhq_1')}: cell sg13g2_dlhq_1: lacks tables")


# ---------------------------------------------------------------- a build of two corners

def two_corners(build: Path) -> Path:
    """The two good records at tt, and sg13g2_dlhq_1's record again as ss_1p08V_125C (mos_ss, 1.08 V, 125 C)."""
    records(build)
    rec = json.loads((CASES / "cli_results_sg13g2_dlhq_1.json").read_text())
    rec.update(corner="ss_1p08V_125C", section="mos_ss", process="ss", vdd_V=1.08, temp_C=125.0)
    d = build / "results" / "ss_1p08V_125C"
    d.mkdir(parents=True)
    (d / "sg13g2_dlhq_1.json").write_text(json.dumps(rec))
    return build


@pytest.mark.parametrize("command", ["states", "pins"])
def test_a_command_without_corner_prints_every_corner_of_the_build(tmp_path, command):
    build = two_corners(tmp_path / "build")
    out = ils(build, command, "sg13g2_dlhq_1")
    assert out.returncode == 0 and out.stderr == "", out.stderr
    heads = [ln.split(":")[0] for ln in out.stdout.splitlines() if ln.startswith("sg13g2_dlhq_1 at ")]
    print("\n".join(heads))
    assert [h.split()[2] for h in heads] == ["ss_1p08V_125C", CORNER]
    one = ils(build, command, "sg13g2_dlhq_1", "--corner", "ss_1p08V_125C")
    assert one.returncode == 0 and one.stdout in out.stdout
    assert [ln.split(":")[0].split()[2] for ln in one.stdout.splitlines()
            if ln.startswith("sg13g2_dlhq_1 at ")] == ["ss_1p08V_125C"]


@pytest.mark.parametrize("command", ["states", "pins", "arcs", "lib", "check"])
def test_a_corner_the_build_does_not_hold_fails_naming_those_it_holds(tmp_path, command):
    build = two_corners(tmp_path / "build")
    args = [command] + (["sg13g2_dlhq_1"] if command in ("states", "pins", "arcs") else [])
    fails(ils(build, *args, "--corner", "tt_1p50V_25C"),
          f"{command}: FAIL: no results for corner tt_1p50V_25C in {build / 'results'}; "
          f"have: ss_1p08V_125C, {CORNER}")


# ---------------------------------------------------------------- a corner name padded with spaces

@pytest.mark.parametrize("command", ["states", "pins", "arcs"])
@pytest.mark.parametrize("padded", [f"{CORNER} ", f" {CORNER}", f"\t{CORNER}  "])
def test_a_padded_corner_name_is_stripped(tmp_path, command, padded):
    build = records(tmp_path / "build")
    plain = ils(build, command, "sg13g2_dlhq_1", "--corner", CORNER)
    out = ils(build, command, "sg13g2_dlhq_1", "--corner", padded)
    print(f"{command} --corner {padded!r}: exit {out.returncode}")
    assert (out.returncode, out.stdout, out.stderr) == (plain.returncode, plain.stdout, plain.stderr)


def test_a_padded_section_reaches_the_stand_in(tmp_path):
    """sim strips --corner too: ' mos_tt ' starts the decks as mos_tt does, and the stand-in fails them."""
    out = ils(tmp_path / "build", "sim", "--corner", " mos_tt ", "--temp", "25", "--cells", "sg13g2_dlhq_1",
              "-j", "1", env={"PATH": f"{REFUSE}:{os.environ['PATH']}"})
    (line,) = out.stderr.splitlines()
    assert out.returncode == 1 and "the stand-in runs no deck" in line, line


@pytest.mark.parametrize("command", ["states", "lib", "check", "vary"])
def test_a_blank_corner_name_is_refused(tmp_path, command):
    build = records(tmp_path / "build")
    args = [command] + (["sg13g2_dlhq_1"] if command == "states" else [])
    fails(ils(build, *args, "--corner", "  "), f"{command}: FAIL: --corner names no corner")


# ---------------------------------------------------------------- the check report names its command

def test_check_report_quotes_a_build_path_with_a_space(tmp_path):
    """The report's first line gives the command and the folders quoted as a shell reads them back. The
    build holds no Liberty, so the corner cannot run and its report is written."""
    import shlex
    build = records(tmp_path / "my build")
    out = ils(build, "check", "--only", "kit-leakage", "--corner", CORNER)
    report = (build / "reports" / f"check_{CORNER}.md").read_text()
    line = next(ln for ln in report.splitlines() if ln.startswith("Written by"))
    print(line)
    command = line.split("`")[1]
    assert shlex.split(command) == ["inputleaksheet", "--build", str(build), "check", "--corner", CORNER,
                                    "--only", "kit-leakage"], command
    assert f"Made from {shlex.quote(str(build / 'results' / CORNER))} (" in line, line
    assert line.endswith(f"Liberty files in {shlex.quote(str(build / 'lib' / CORNER))}."), line
    assert out.returncode == 1 and "cannot run" in out.stderr, out.stderr
