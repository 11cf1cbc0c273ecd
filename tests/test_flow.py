"""The merged library that flows use: OpenSTA and Yosys read it with no message, and each cell group
in it is the one of its per-cell file. Reads the build of `make run` (build/lib); a missing build fails."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_1p20V_25C"
MERGED = ROOT / "build" / "lib" / f"inputleaksheet_{CORNER}.lib"
PER_CELL = ROOT / "build" / "lib" / CORNER


@pytest.fixture(scope="module")
def merged():
    assert MERGED.exists(), f"{MERGED} is missing: run `make run` (sim, lib, merge) before the tests"
    return MERGED


def _cells(text):
    """cell name -> text of its group, by brace matching."""
    out = {}
    for m in re.finditer(r"^  cell \((\S+)\) \{", text, flags=re.M):
        depth, i = 0, m.end() - 1
        for j in range(i, len(text)):
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            if depth == 0:
                out[m.group(1)] = text[m.start():j + 1]
                break
    return out


def test_merged_cell_groups_equal_per_cell_files(merged):
    got = _cells(merged.read_text())
    files = sorted(PER_CELL.glob("*.lib"))
    assert files and set(got) == {f.stem for f in files}
    for f in files:
        assert got[f.stem] == _cells(f.read_text())[f.stem]


def test_opensta_reads_merged_with_no_message(merged):
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "read_lib.tcl")],
                         env={**os.environ, "LIB": str(merged)}, capture_output=True, text=True, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    lines = [ln for ln in text.splitlines() if ln.strip()]
    assert all(ln.startswith("cell ") for ln in lines), text
    assert sorted(ln.split()[1] for ln in lines) == sorted(f.stem for f in PER_CELL.glob("*.lib"))


def test_yosys_reads_merged_with_no_message(merged):
    out = subprocess.run(["yosys", "-p", f"read_liberty -lib {merged}"], capture_output=True, text=True,
                         timeout=120, env={**os.environ, "TMPDIR": "/tmp"})
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    assert not re.search(r"warning|error", text, flags=re.I), text
    n = len(list(PER_CELL.glob("*.lib")))
    assert f"Imported {n} cell types from liberty file." in text


def test_merged_leakage_power_groups_name_their_pg_pin(merged):
    cells = _cells(merged.read_text())
    assert cells
    for name, text in cells.items():
        groups = re.findall(r"^    leakage_power \(\) \{\n(.*?)^    \}", text, flags=re.M | re.S)
        assert groups, name
        for g in groups:
            assert "      related_pg_pin : VDD;\n" in g, (name, g)
        assert "    pg_pin (VDD) {" in text, name


def test_opensta_applies_the_written_capacitance_range(merged):
    """OpenSTA's `report_net` on each input of tests/cases/pin_cap.v gives the written range: from the
    least to the greatest of rise_capacitance_range and fall_capacitance_range (design review, third
    round, finding 18), not `capacitance`."""
    from inputleaksheet import liberty as libmod
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "pin_cap.tcl")],
                         env={**os.environ, "LIB": str(merged), "DESIGN": str(ROOT / "tests" / "cases" / "pin_cap.v")},
                         capture_output=True, text=True, timeout=120)
    text = out.stdout + out.stderr
    assert out.returncode == 0, text
    got = dict(re.findall(r"^Net (\S+)\n Pin capacitance: ([\d.]+-[\d.]+)$", text, flags=re.M))
    lib = libmod.read(merged)
    n = 0
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            p = str(pin.args[0]).strip('"')
            if libmod.attribute(pin, "direction") != "input":
                continue
            ranges = [libmod.attribute(pin, k) for k in ("rise_capacitance_range", "fall_capacitance_range")]
            lo = min(float(r[0]) for r in ranges)
            hi = max(float(r[1]) for r in ranges)
            c = libmod.number(pin, "capacitance", f"{merged}: {name} {p}")
            net = f"{name.replace('sg13g2_', 'u_')}_{p.lower()}"
            sta_lo, sta_hi = (float(x) for x in got[net].split("-"))
            print(f"{name} {p}: written range {lo:.6f}-{hi:.6f} pF, capacitance {c:.6f} pF; "
                  f"report_net {sta_lo:.6f}-{sta_hi:.6f} pF")
            assert abs(sta_lo - lo) <= 0.501e-6 and abs(sta_hi - hi) <= 0.501e-6     # report_net prints 6 digits
            assert lo < c < hi
            n += 1
    assert n == 20 and len(got) == 20
