"""The results store: build/results/<corner>/<cell>.json, every measured number with the deck key
that made it."""
from __future__ import annotations

import json
import math
import os
from pathlib import Path

SCHEMA = 1


class StoreError(Exception):
    """A results file that is missing or garbled."""


def path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "results" / corner / f"{cell}.json"


def save(build: Path, record: dict) -> Path:
    p = path(build, record["corner"], record["cell"])
    try:
        text = json.dumps({"schema": SCHEMA, **record}, indent=1, sort_keys=True, allow_nan=False)
    except ValueError as e:
        raise StoreError(f"{p}: cell {record['cell']}: a number that is not finite ({e}); nothing written") from e
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".json.tmp")
    tmp.write_text(text)
    os.replace(tmp, p)
    return p


REQUIRED = ("cell", "corner", "process", "vdd_V", "temp_C", "area_um2", "inputs", "outputs", "states", "pins")
# Of each state: read by lib, states and check.
STATE_NUMBERS = ("leakage_power_W", "i_vdd_A")
SETTLE_NUMBERS = ("power_W", "i_vdd_A", "hold_s")
# Of each input pin: read by lib.
PIN_NUMBERS = ("capacitance_F", "rise_capacitance_F", "fall_capacitance_F")
PIN_RANGES = ("rise_capacitance_range", "fall_capacitance_range")
# Written by sim; judged when present, and required by the readers that name them in `need`.
# Of each state: read by `states`, `lib`, `pins` and the checks.
STATE_OPTIONAL = ("pins_A", "bank_key", "i_vss_A", "vector", "transistors", "dominant")
# Of the record: each transistor's nets, subckt, card and type (pin-sum, gate-model).
RECORD_OPTIONAL = ("devices", "tables", "pulses")
# Of each input pin: the gate-current figures (measure.PinGate.record()), the post-ramp charge over VDD and
# the slews the capacitance was measured at.
PIN_OPTIONAL = ("gate", "post_ramp", "slews_s")
POST_RAMP_NUMBERS = ("rise_F", "fall_F")
TRANSISTOR_NUMBERS = ("ig_A", "id_A", "ib_A", "is_A", "p_W", "igs_A", "igd_A", "igb_A", "psp_ig_A")
GATE_NUMBERS = ("i_tun_A", "i_max_A", "i_min_A", "c_tun_F", "t_r_s", "c_F", "c_plus_ctun_F")
GATE_STATES = ("i_max_when", "i_min_when")
DEVICE_NETS = ("d", "g", "s", "b")
# Of each timing table (sim.TablePlan.table): read by lib, arcs and check.
TABLE_NAMES = ("pin", "related_pin", "timing_type", "timing_sense", "out_edge", "related_edge", "template",
               "variable_1", "variable_2")
TABLE_GRIDS = ("delay_s", "transition_s")


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _names(v) -> bool:
    return isinstance(v, list) and all(isinstance(x, str) and x for x in v) and len(set(v)) == len(v)


def validate(rec, p: Path, corner: str, cell: str, need: tuple[str, ...] = ()) -> dict:
    """The shape of a record: every field a reader reads, with its type. StoreError names the file, the
    cell, the state and the key."""
    if not isinstance(rec, dict):
        raise StoreError(f"{p} is garbled: not a record")
    missing = [k for k in REQUIRED if k not in rec]
    if missing or rec.get("schema") != SCHEMA:
        raise StoreError(f"{p} lacks {', '.join(missing) or 'the schema ' + str(SCHEMA)}")

    def bad(what: str, key: str, v, want: str):
        raise StoreError(f"{p}: cell {cell}{what}: {key} is {json.dumps(v, default=str)[:60]}, not {want}")

    if rec["cell"] != cell:
        bad("", "cell", rec["cell"], f"{cell} (the file's name)")
    if rec["corner"] != corner:
        bad("", "corner", rec["corner"], f"{corner} (the folder's name)")
    if not isinstance(rec["process"], str) or not rec["process"]:
        bad("", "process", rec["process"], "a process name")
    for k in ("vdd_V", "area_um2"):
        if not (_finite(rec[k]) and rec[k] > 0):
            bad("", k, rec[k], "a finite number above 0")
    if not _finite(rec["temp_C"]):
        bad("", "temp_C", rec["temp_C"], "a finite number")
    for k in ("inputs", "outputs"):
        if not _names(rec[k]) or not rec[k]:
            bad("", k, rec[k], "a list of distinct pin names")
    inputs = rec["inputs"]
    unknown = [k for k in need if k not in STATE_OPTIONAL + RECORD_OPTIONAL + PIN_OPTIONAL]
    if unknown:
        raise ValueError(f"store.validate: no optional field {unknown}")
    lacks = [k for k in need if k in RECORD_OPTIONAL and k not in rec]
    if lacks:
        raise StoreError(f"{p}: cell {cell}: lacks {', '.join(lacks)}")
    devices = rec.get("devices")
    if devices is not None:
        if not isinstance(devices, dict) or not devices:
            bad("", "devices", devices, "a record of transistors")
        for name, d in devices.items():
            at = f", transistor {name}"
            if not isinstance(d, dict):
                bad(at, "the transistor", d, "a record")
            for k in DEVICE_NETS + ("model", "card"):
                if not (isinstance(d.get(k), str) and d[k]):
                    bad(at, k, d.get(k), "a name")
            if d.get("type") not in (1, -1):
                bad(at, "type", d.get("type"), "+1 or -1")
    states = rec["states"]
    if not isinstance(states, list) or not states:
        bad("", "states", states, "a list of states")
    seen = set()
    for i, s in enumerate(states):
        if not isinstance(s, dict):
            bad(f", state {i}", "the state", s, "a record")
        when = s.get("when")
        if not isinstance(when, str) or not when:
            bad(f", state {i}", "when", when, "a `when` string")
        if when in seen:
            bad(f", state {i} ({when})", "when", when, "a state of its own (it appears twice)")
        seen.add(when)
        at = f", state {i} ({when})"
        lacks = [k for k in STATE_NUMBERS + ("settle",) + tuple(n for n in need if n in STATE_OPTIONAL)
                 if k not in s]
        if lacks:
            raise StoreError(f"{p}: cell {cell}{at}: lacks {', '.join(lacks)}")
        for k in STATE_NUMBERS:
            if not _finite(s[k]):
                bad(at, k, s[k], "a finite number")
        st = s["settle"]
        if not isinstance(st, dict):
            bad(at, "settle", st, "a record")
        lacks = [k for k in SETTLE_NUMBERS if k not in st]
        if lacks:
            raise StoreError(f"{p}: cell {cell}{at}: settle lacks {', '.join(lacks)}")
        for k in SETTLE_NUMBERS:
            if not _finite(st[k]):
                bad(at, f"settle.{k}", st[k], "a finite number")
        if not st["hold_s"] > 0:
            bad(at, "settle.hold_s", st["hold_s"], "a hold above 0 s")
        if "pins_A" in s:
            pa = s["pins_A"]
            if not isinstance(pa, dict) or sorted(pa) != sorted(inputs):
                bad(at, "pins_A", pa, f"a current for each input ({', '.join(inputs)})")
            for k, v in pa.items():
                if not _finite(v):
                    bad(at, f"pins_A.{k}", v, "a finite number")
        if "bank_key" in s and not (isinstance(s["bank_key"], str) and s["bank_key"]):
            bad(at, "bank_key", s["bank_key"], "a deck key")
        if "i_vss_A" in s and not _finite(s["i_vss_A"]):
            bad(at, "i_vss_A", s["i_vss_A"], "a finite number")
        if "vector" in s:
            vec = s["vector"]
            if not (isinstance(vec, dict) and sorted(vec) == sorted(inputs)
                    and all(v in (0, 1) and not isinstance(v, bool) for v in vec.values())):
                bad(at, "vector", vec, f"a level 0 or 1 for each input ({', '.join(inputs)})")
        if "transistors" in s:
            tr = s["transistors"]
            if not isinstance(tr, dict) or not tr:
                bad(at, "transistors", tr, "a record of transistors")
            if devices is not None and sorted(tr) != sorted(devices):
                bad(at, "transistors", sorted(tr), f"the transistors of devices ({', '.join(sorted(devices))})")
            for name, f in tr.items():
                if not isinstance(f, dict):
                    bad(at, f"transistors.{name}", f, "a record")
                for k in TRANSISTOR_NUMBERS:
                    if not _finite(f.get(k)):
                        bad(at, f"transistors.{name}.{k}", f.get(k), "a finite number")
        if "dominant" in s:
            dm = s["dominant"]
            if not (isinstance(dm, dict) and isinstance(dm.get("transistor"), str) and _finite(dm.get("share"))
                    and ("transistors" not in s or dm["transistor"] in s["transistors"])):
                bad(at, "dominant", dm, "a transistor of the state and its share")
    if "tables" in rec:
        _validate_tables(rec["tables"], rec, seen, bad)
    if "pulses" in rec:
        _validate_pulses(rec["pulses"], rec, seen, bad)
    pins = rec["pins"]
    if not isinstance(pins, dict):
        bad("", "pins", pins, "a record of input pins")
    for pin in inputs:
        if pin not in pins:
            raise StoreError(f"{p}: cell {cell}: pins lacks input {pin}")
        c = pins[pin]
        at = f", pin {pin}"
        if not isinstance(c, dict):
            bad(at, "the pin", c, "a record")
        lacks = [k for k in PIN_NUMBERS + PIN_RANGES if k not in c]
        if lacks:
            raise StoreError(f"{p}: cell {cell}{at}: lacks {', '.join(lacks)}")
        for k in PIN_NUMBERS:
            if not _finite(c[k]):
                bad(at, k, c[k], "a finite number")
        for k in PIN_RANGES:
            r = c[k]
            if not (isinstance(r, list) and len(r) == 2 and all(_finite(x) for x in r) and r[0] <= r[1]):
                bad(at, k, r, "a range [low, high] of finite numbers")
        for k in PIN_OPTIONAL:
            if k in need and k not in c:
                raise StoreError(f"{p}: cell {cell}{at}: lacks {k}")
        if "slews_s" in c:
            sl = c["slews_s"]
            if not (isinstance(sl, list) and sl and all(_finite(x) and x > 0 for x in sl)
                    and all(b > a for a, b in zip(sl, sl[1:]))):
                bad(at, "slews_s", sl, "one or more slews above 0 s, rising")
        for name, numbers in (("post_ramp", POST_RAMP_NUMBERS), ("gate", GATE_NUMBERS)):
            if name not in c:
                continue
            if not isinstance(c[name], dict):
                bad(at, name, c[name], "a record")
            for k in numbers:
                if not _finite(c[name].get(k)):
                    bad(at, f"{name}.{k}", c[name].get(k), "a finite number")
        if "gate" in c:
            g = c["gate"]
            for k in GATE_STATES:
                if g.get(k) not in seen:
                    bad(at, f"gate.{k}", g.get(k), "a `when` of the record's states")
    return rec


def _validate_tables(tables, rec: dict, whens: set, bad) -> None:
    if not isinstance(tables, list):
        bad("", "tables", tables, "a list of timing tables")
    seen = set()
    for n, t in enumerate(tables):
        if not isinstance(t, dict):
            bad(f", table {n}", "the table", t, "a record")
        at = f", table {n} ({t.get('related_pin')} to {t.get('pin')} {t.get('out_edge')})"
        for k in TABLE_NAMES:
            if not (isinstance(t.get(k), str) and t[k]):
                bad(at, k, t.get(k), "a name")
        if t["pin"] not in rec["outputs"] or t["related_pin"] not in rec["inputs"]:
            bad(at, "pin", [t["pin"], t["related_pin"]], "an output and an input of the cell")
        if t["out_edge"] not in ("rise", "fall") or t["related_edge"] not in ("rise", "fall"):
            bad(at, "out_edge", [t["out_edge"], t["related_edge"]], "rise or fall")
        key = (t["pin"], t["related_pin"], t["timing_type"], t["out_edge"])
        if key in seen:
            bad(at, "the table", list(key), "a table of its own (it appears twice)")
        seen.add(key)
        for k in ("index_1_s", "index_2_F"):
            ix = t.get(k)
            if not (isinstance(ix, list) and len(ix) >= 2 and all(_finite(x) and x > 0 for x in ix)
                    and all(b > a for a, b in zip(ix, ix[1:]))):
                bad(at, k, ix, "two or more values above 0, rising")
        shape = (len(t["index_1_s"]), len(t["index_2_F"]))
        for k in TABLE_GRIDS:
            g = t.get(k)
            if not (isinstance(g, list) and len(g) == shape[0]
                    and all(isinstance(r, list) and len(r) == shape[1] and all(_finite(x) for x in r) for r in g)):
                bad(at, k, g, f"a {shape[0]} x {shape[1]} grid of finite numbers")
        if any(x <= 0 for r in t["transition_s"] for x in r):
            bad(at, "transition_s", t["transition_s"], "transitions above 0")
        sides = t.get("side_states")
        if not (_names(sides) and sides and set(sides) <= whens):
            bad(at, "side_states", sides, "`when` strings of the record's states")
        w = t.get("winner")
        if not (isinstance(w, list) and len(w) == shape[0]
                and all(isinstance(r, list) and len(r) == shape[1] and all(x in sides for x in r) for r in w)):
            bad(at, "winner", w, "a side state at each point")


PULSE_NAMES = ("pin", "related_pin", "timing_type", "constraint", "template", "variable_1", "key")


def _validate_pulses(tables, rec: dict, whens: set, bad) -> None:
    if not isinstance(tables, list):
        bad("", "pulses", tables, "a list of pulse-width tables")
    seen = set()
    for n, t in enumerate(tables):
        if not isinstance(t, dict):
            bad(f", pulse table {n}", "the table", t, "a record")
        at = f", pulse table {n} ({t.get('pin')} {t.get('level')})"
        for k in PULSE_NAMES:
            if not (isinstance(t.get(k), str) and t[k]):
                bad(at, k, t.get(k), "a name")
        if t["pin"] not in rec["inputs"] or t["related_pin"] != t["pin"] or t["timing_type"] != "min_pulse_width":
            bad(at, "pin", [t["pin"], t["related_pin"], t["timing_type"]], "an input, related to itself, min_pulse_width")
        if t.get("level") not in (0, 1) or isinstance(t.get("level"), bool):
            bad(at, "level", t.get("level"), "0 or 1")
        if t["constraint"] != ("rise_constraint" if t["level"] else "fall_constraint"):
            bad(at, "constraint", t["constraint"], "rise_constraint for a high pulse, fall_constraint for a low one")
        if (t["pin"], t["level"]) in seen:
            bad(at, "the table", [t["pin"], t["level"]], "a table of its own (it appears twice)")
        seen.add((t["pin"], t["level"]))
        ix = t.get("index_1_s")
        if not (isinstance(ix, list) and len(ix) >= 2 and all(_finite(x) and x > 0 for x in ix)
                and all(b > a for a, b in zip(ix, ix[1:]))):
            bad(at, "index_1_s", ix, "two or more values above 0, rising")
        for k in ("values_s", "failing_s"):
            v = t.get(k)
            if not (isinstance(v, list) and len(v) == len(ix) and all(_finite(x) and x > 0 for x in v)):
                bad(at, k, v, f"{len(ix)} widths above 0")
        if any(f >= w for f, w in zip(t["failing_s"], t["values_s"])):
            bad(at, "failing_s", t["failing_s"], "failing widths below the passing ones")
        sides = t.get("side_states")
        if not (_names(sides) and sides and set(sides) <= whens):
            bad(at, "side_states", sides, "`when` strings of the record's states")
        w = t.get("winner")
        if not (isinstance(w, list) and len(w) == len(ix) and all(x in sides for x in w)):
            bad(at, "winner", w, "a side state at each slew")
        e = t.get("evaluations")
        if isinstance(e, bool) or not isinstance(e, int) or e < len(ix):
            bad(at, "evaluations", e, "a count of at least one a slew")


def load(build: Path, corner: str, cell: str, need: tuple[str, ...] = ()) -> dict:
    """A record, its shape judged by validate; `need`: state keys of STATE_OPTIONAL the caller reads."""
    p = path(build, corner, cell)
    try:
        rec = json.loads(p.read_text())
    except FileNotFoundError as e:
        raise StoreError(f"no results for {cell} at {corner}: {p} is missing (run `inputleaksheet sim`)") from e
    except OSError as e:
        raise StoreError(f"cannot read {p}: {e}") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise StoreError(f"{p} is garbled: {e}") from e
    return validate(rec, p, corner, cell, need)


def corners(build: Path) -> list[str]:
    d = Path(build) / "results"
    return sorted(p.name for p in d.iterdir() if p.is_dir()) if d.exists() else []


def cells(build: Path, corner: str) -> list[str]:
    d = Path(build) / "results" / corner
    return sorted(p.stem for p in d.glob("*.json")) if d.exists() else []
