"""Yosys dfflibmap on the merged library: synth/map_regs.ys puts a written sequential cell in place of
each register of tests/cases/regs.v, leaves no internal Yosys register cell and prints no warning or
error. A library without ff and latch groups fails the same check. No written cell takes a flip-flop
with asynchronous set and reset. Reads the build of `make run` (build/lib); a missing build fails."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_1p20V_25C"
LIB = f"build/lib/inputleaksheet_{CORNER}.lib"       # as the script names it, from the project's root
MERGED = ROOT / LIB
SCRIPT = ROOT / "synth" / "map_regs.ys"
DESIGN = "tests/cases/regs.v"
NO_FF_LATCH = ROOT / "tests" / "cases" / "lib_without_ff_latch.lib"

# register bit (the net on the cell's Q pin) -> the written cell dfflibmap puts in its place
MAPPED = {
    "q_ff[0]": "sg13g2_dfrbpq_1",
    "q_ff[1]": "sg13g2_dfrbpq_1",
    "q_ff[2]": "sg13g2_dfrbpq_1",
    "q_lat": "sg13g2_dlhq_1",
    "q_latn": "sg13g2_dllrq_1",
}
# the two intended latches: proc's warnings, printed as plain lines by the script's `logger -nowarn`
LATCH_LINES = ("Suppressed Warning: Latch inferred for signal `\\regs.\\q_latn' ",
               "Suppressed Warning: Latch inferred for signal `\\regs.\\q_lat' ")
# the match lines of dfflibmap: sg13g2_dfrbpq_1 (no Q_N: 4 pins, area 48.99) is taken for $_DFF_PN0_,
# not sg13g2_dfrbp_1 (5 pins, area 52.62) or sg13g2_dfrbp_2 (5 pins, area 54.43)
MATCHES = ("  cell sg13g2_dfrbpq_1 (noninv, pins=4, area=48.99) is a direct match for cell type $_DFF_PN0_.",
           "  cell sg13g2_dlhq_1 (noninv, pins=3, area=30.84) is a direct match for cell type $_DLATCH_P_.",
           "  cell sg13g2_dllrq_1 (noninv, pins=4, area=29.03) is a direct match for cell type $_DLATCH_NN0_.")
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
         "sg13g2_dllrq_1")                             # the six written cells the tests read
SDFBBP_SKIPPED = ("Inference failed on expression '(SCE&SCD)|(!SCE&D)' in next_state attribute of cell "
                  "'sg13g2_sdfbbp_1' because it does not contain ff output 'IQ' - skipping.")


def library(path: Path) -> Path:
    """PATH, a merged library that holds the six cells."""
    assert path.exists(), f"{path} is missing: run `make run` (sim, lib, merge) before the tests"
    text = path.read_text()
    lacks = [c for c in CELLS if f"\n  cell ({c}) {{\n" not in text]
    assert not lacks, f"{path} lacks {', '.join(lacks)}: run `make run CELLS={','.join(CELLS)}`"
    return path


@pytest.fixture(scope="module")
def merged():
    return library(MERGED)


def yosys(script: Path, cwd: Path) -> subprocess.CompletedProcess:
    """`yosys -s SCRIPT` run in CWD."""
    return subprocess.run(["yosys", "-s", str(script)], cwd=cwd, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "TMPDIR": str(cwd)})


def script_for(lib: Path, work: Path, top: str = "regs") -> Path:
    """synth/map_regs.ys written into WORK with the library LIB and the top module TOP; the design
    stays tests/cases/regs.v of the project."""
    text = SCRIPT.read_text()
    lines = {f"\nread_verilog {DESIGN}\n": f"\nread_verilog {ROOT / DESIGN}\n",
             "\nhierarchy -top regs\n": f"\nhierarchy -top {top}\n",
             f"\ndebug dfflibmap -liberty {LIB}\n": f"\ndebug dfflibmap -liberty {lib}\n"}
    for old, new in lines.items():
        assert text.count(old) == 1, f"{SCRIPT} has the line {old.strip()!r} {text.count(old)} times, not once"
        text = text.replace(old, new)
    out = work / "map_regs.ys"
    out.write_text(text)
    return out


def cells(log: str) -> list[tuple[str, str, str]]:
    """(type, name, net on Q) of each cell in the `dump` of the log; names and nets without the leading
    backslash, a bit of a bus as q_ff[2]; Q is '' for a cell with no Q pin."""
    out = []
    for m in re.finditer(r"^  cell (\S+) (\S+)\n(.*?)^  end$", log, flags=re.M | re.S):
        q = re.search(r"^    connect \\Q (\S+)(?: \[(\d+)\])?$", m.group(3), flags=re.M)
        net = "" if q is None else q.group(1).lstrip("\\") + (f"[{q.group(2)}]" if q.group(2) else "")
        out.append((m.group(1).lstrip("\\"), m.group(2).lstrip("\\"), net))
    return out


def is_register(cell_type: str) -> bool:
    """An internal Yosys register cell: $dff, $adff, $dffsr, $dlatch, $sr, $_DFF_*, $_DFFSR_*,
    $_DLATCH_*, $_SR_* and the like."""
    return cell_type.startswith("$") and re.search(r"dff|latch|^\$_?sr|^\$ff$", cell_type, re.I) is not None


def check_mapped(out: subprocess.CompletedProcess) -> dict[str, str]:
    """The run ended well, printed no warning or error (but the two suppressed latch lines) and left no
    internal register cell: {register bit: cell type}."""
    text = out.stdout + out.stderr
    assert out.returncode == 0, f"yosys exit {out.returncode}:\n{text}"
    bad = [ln for ln in text.splitlines() if re.match(r"\s*(warning|error)", ln, flags=re.I)]
    assert not bad, "yosys printed:\n" + "\n".join(bad)
    suppressed = sorted(ln for ln in text.splitlines() if ln.startswith("Suppressed Warning"))
    assert len(suppressed) == 2 and all(any(ln.startswith(s) for s in LATCH_LINES) for ln in suppressed), \
        "suppressed warnings other than the two latches:\n" + "\n".join(suppressed)
    got = cells(text)
    left = [c for c in got if is_register(c[0])]
    assert got and not left, f"internal register cells left: {left}"
    return {net: typ for typ, _, net in got if net}


def test_regs_map_onto_the_written_cells(merged):
    """As a user types it: `yosys -s synth/map_regs.ys` from the project's root."""
    out = yosys(SCRIPT, ROOT)
    assert check_mapped(out) == MAPPED
    text = out.stdout
    assert re.search(r"^ +5 cells\n +3   sg13g2_dfrbpq_1\n +1   sg13g2_dlhq_1\n +1   sg13g2_dllrq_1\n",
                     text, flags=re.M), text
    for net, typ in MAPPED.items():
        assert (typ, f"{net}_reg", net) in cells(text)
    assert [ln for ln in text.splitlines() if "is a direct match" in ln] == list(MATCHES)


def test_library_without_ff_latch_fails_the_check(merged, tmp_path):
    """The same script, run in a working folder on the merged library and then on
    tests/cases/lib_without_ff_latch.lib (the same cells and pins, no ff or latch group): the first
    passes the check, the second fails it: yosys exits 1 with "ERROR: FF regs.q_ff[N]_reg (type
    $_DFF_PN0_) cannot be legalized: dffs with async set or reset are not supported"."""
    assert check_mapped(yosys(script_for(merged, tmp_path), tmp_path)) == MAPPED
    out = yosys(script_for(NO_FF_LATCH, tmp_path), tmp_path)
    with pytest.raises(AssertionError, match="yosys exit 1"):
        check_mapped(out)
    assert re.search(r"^ERROR: FF regs\.q_ff\[[012]\]_reg \(type \$_DFF_PN0_\) cannot be legalized: "
                     r"dffs with async set or reset are not supported$", out.stderr + out.stdout, flags=re.M)


def test_no_cell_takes_a_flop_with_async_set_and_reset(merged, tmp_path):
    """dfflibmap uses no cell for a flip-flop with asynchronous set and reset (regs_sr.q_sr), because it
    skips sg13g2_sdfbbp_1, the only written cell with both clear and preset: "Inference failed on
    expression '(SCE&SCD)|(!SCE&D)' in next_state attribute of cell 'sg13g2_sdfbbp_1' because it does
    not contain ff output 'IQ' - skipping." Every $_DFFSR_ type stays unmapped. dfflegalize then
    builds the register from two sg13g2_dfrbpq_1, one sg13g2_dllrq_1 and a $_MUX_ that drives q_sr:
    "Warning: Emulating async set + reset with several FFs and a mux for regs_sr.q_sr_reg"."""
    out = yosys(script_for(merged, tmp_path, top="regs_sr"), tmp_path)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    with pytest.raises(AssertionError, match="yosys printed"):
        check_mapped(out)
    assert SDFBBP_SKIPPED in text.splitlines()
    dffsr = re.findall(r"^    (.*)\$_DFFSR_[NP]{3}_", text, flags=re.M)
    assert len(dffsr) == 8 and set(dffsr) == {"unmapped dff/dlatch cell: "}, dffsr
    warnings = [ln for ln in text.splitlines() if ln.startswith("Warning: ")]
    assert warnings == ["Warning: Complex async reset for dff `\\q_sr'.",
                        "Warning: Emulating async set + reset with several FFs and a mux for regs_sr.q_sr_reg"]
    got = cells(text)
    types = sorted(typ for typ, _, _ in got if not typ.startswith("$"))
    assert types == ["sg13g2_dfrbpq_1", "sg13g2_dfrbpq_1", "sg13g2_dllrq_1"]
    assert not [c for c in got if is_register(c[0])]
    drives_q = re.search(r"^  cell (\S+) \S+\n(?:    connect .*\n)*?    connect \\Y \\q_sr\n", text,
                         flags=re.M)
    assert drives_q and drives_q.group(1) == "$_MUX_", text


@pytest.mark.parametrize("cell_type, register", [
    ("$_DFF_PN0_", True), ("$_DFFSR_PNN_", True), ("$_DLATCH_P_", True), ("$_SR_NN_", True),
    ("$adff", True), ("$dlatch", True), ("$sr", True), ("$ff", True),
    ("$_MUX_", False), ("$_NOT_", False), ("sg13g2_dfrbpq_1", False), ("sg13g2_dlhq_1", False)])
def test_is_register(cell_type, register):
    assert is_register(cell_type) is register


def test_missing_library_fails_the_check(tmp_path):
    out = yosys(script_for(tmp_path / "missing.lib", tmp_path), tmp_path)
    with pytest.raises(AssertionError, match="yosys exit 1"):
        check_mapped(out)
    assert "missing.lib" in out.stdout + out.stderr


def test_missing_or_short_merged_library_names_make_run(tmp_path):
    with pytest.raises(AssertionError, match=r"missing\.lib is missing: run `make run`"):
        library(tmp_path / "missing.lib")
    short = tmp_path / "short.lib"
    short.write_text(NO_FF_LATCH.read_text().replace("\n  cell (sg13g2_dllrq_1) {\n", "\n  cell (other) {\n"))
    with pytest.raises(AssertionError, match=r"short\.lib lacks sg13g2_dllrq_1: run `make run CELLS=sg13g2_dfrbp_1,"):
        library(short)
    assert library(NO_FF_LATCH) == NO_FF_LATCH
