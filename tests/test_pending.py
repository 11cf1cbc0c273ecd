"""signoff/pending: every row a key and a reason, no accuracy gate on the list, and a row
`project:miss:<test>` for each test case that is listed as an expected failure, and none other.

The kit medians (kit-leakage, kit-capacitance), the timed path, and signoff's arcs and reference checks
are accuracy gates (architecture, section 8): a miss fails CI, so none of them may be pending.
"""
from __future__ import annotations

import ast
import re
from pathlib import Path

from conftest import CASES, REPO

PENDING = REPO / "signoff" / "pending"

ROW = re.compile(r"^(\S+)\s+(\S.*?)\s*$")
KEY = re.compile(r"^[a-z][a-z0-9_-]*(:[A-Za-z0-9_./-]+)+$")

# words that name an accuracy gate, in a key or its reason
GATE_WORDS = [re.compile(p, re.I) for p in (r"kit[-_ ]?leakage", r"kit[-_ ]?capacitance", r"kit[-_ ]?medians?",
                                            r"timed[-_ ]?path")]
# key parts that name signoff's arcs or reference checks
GATE_KEY_PARTS = re.compile(r"^(arcs|reference)([-_./].*)?$", re.I)


def rows(text: str) -> tuple[list[tuple[str, str]], list[str]]:
    """(key, reason) of each row, and the problems of the rows that are not one."""
    out, problems, seen = [], [], set()
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = ROW.match(line)
        if not m:
            problems.append(f"line {n}: not a key and a reason: {line!r}")
            continue
        key, reason = m.groups()
        if not KEY.match(key):
            problems.append(f"line {n}: {key!r} is not a key")
            continue
        if key in seen:
            problems.append(f"line {n}: {key} twice")
        seen.add(key)
        out.append((key, reason))
    return out, problems


def gates(pairs: list[tuple[str, str]]) -> list[str]:
    """Keys of the rows that name an accuracy gate."""
    bad = []
    for key, reason in pairs:
        named = any(w.search(key) or w.search(reason) for w in GATE_WORDS)
        named |= any(GATE_KEY_PARTS.match(part) for part in key.split(":")[1:])
        if named:
            bad.append(key)
    return bad


def test_pending_rows_each_have_a_key_and_a_reason():
    pairs, problems = rows(PENDING.read_text())
    assert problems == []
    assert pairs
    assert all(len(reason.split()) >= 2 for _, reason in pairs)


def test_no_accuracy_gate_is_pending():
    pairs, _ = rows(PENDING.read_text())
    assert gates(pairs) == []


def test_gate_rows_are_found():
    pairs, problems = rows((CASES / "pending_with_gates").read_text())
    assert problems == []
    assert gates(pairs) == [
        "project:check:kit-leakage", "project:check:kit_capacitance", "project:check:kit_median",
        "project:check:timed-path", "project:check:timed_path", "inputleaksheet:arcs:tt/sg13g2_dlhq_1",
        "inputleaksheet:reference:tt", "project:lib:clock-to-q"]


def test_garbled_rows_are_found():
    pairs, problems = rows((CASES / "pending_garbled").read_text())
    assert [k for k, _ in pairs] == ["inputleaksheet:liberty:ff/present"] * 2
    assert len(problems) == 4
    assert problems[0].startswith("line 2:")
    assert "twice" in problems[-1]


# ---------------------------------------------------------------- listed misses

def xfail_tests(files: list[Path]) -> list[str]:
    """Names of the test functions marked `pytest.mark.xfail` in the files; a file that does not parse
    is an error."""
    out = []
    for f in files:
        tree = ast.parse(f.read_text(), filename=str(f))
        for node in ast.walk(tree):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name.startswith("test"):
                for d in node.decorator_list:
                    target = d.func if isinstance(d, ast.Call) else d
                    if isinstance(target, ast.Attribute) and target.attr == "xfail":
                        out.append(node.name)
    return out


def miss_problems(pairs: list[tuple[str, str]], marked: list[str]) -> list[str]:
    """Listed misses and expected failures that do not match, one line each."""
    rows = {k.split(":", 2)[2]: reason for k, reason in pairs if k.startswith("project:miss:")}
    out = [f"{name} is an expected failure with no row project:miss:{name}" for name in marked if name not in rows]
    out += [f"project:miss:{name} names no expected failure" for name in rows if name not in marked]
    out += [f"project:miss:{name} gives no measured figure" for name, reason in rows.items()
            if not re.search(r"\d", reason)]
    return out


def test_each_expected_failure_is_a_listed_miss():
    pairs, _ = rows(PENDING.read_text())
    marked = xfail_tests(sorted(REPO.joinpath("tests").glob("test_*.py")))
    assert miss_problems(pairs, marked) == []


def test_miss_rows_and_marks_that_do_not_match_are_found():
    pairs, problems = rows((CASES / "pending_misses").read_text())
    assert problems == []
    marked = xfail_tests([CASES / "misses_marked.py"])
    assert marked == ["test_marked_and_listed", "test_marked_not_listed", "test_marked_bare"]
    assert miss_problems(pairs, marked) == [
        "test_marked_not_listed is an expected failure with no row project:miss:test_marked_not_listed",
        "test_marked_bare is an expected failure with no row project:miss:test_marked_bare",
        "project:miss:test_listed_not_marked names no expected failure",
        "project:miss:test_marked_and_listed gives no measured figure"]


def test_a_test_file_that_does_not_parse_fails(tmp_path):
    f = tmp_path / "test_broken.py"
    f.write_text("def test_x(:\n    pass\n")
    try:
        xfail_tests([f])
    except SyntaxError:
        return
    raise AssertionError("a test file that does not parse gave a list")
