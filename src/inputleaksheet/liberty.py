"""Liberty: header matching, per-cell libraries, the merge, and reading written files back.

Each per-cell file build/lib/<corner>/<cell>.lib is a whole library: the header matched attribute by
attribute to the shipped Liberty of the corner, and one cell. No value of a shipped table goes into a
written file; the shipped file gives units, thresholds and nominal conditions only.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import cells as cellsmod
from . import kit as kitmod


# What cell_group reads of each state besides the store's required numbers (store.load's `need`).
STATE_NEEDS = ("i_vss_A", "pins_A")


class LibertyError(Exception):
    """A Liberty file that is missing, garbled, or disagrees with what it must match."""


# Header attributes taken from the shipped Liberty of the corner, in this order.
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
)

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def unit_scale(value, kind: str) -> float:
    """SI scale of a Liberty unit attribute: '1pW' -> 1e-12 (kind 'W'); [1, 'pf'] -> 1e-12 (kind 'F')."""
    if isinstance(value, (list, tuple)):
        if len(value) != 2:
            raise LibertyError(f"unit {value!r} is not (number, unit)")
        num, unit = value[0], str(value[1])
    else:
        m = re.fullmatch(r"\s*([\d.]+)\s*([A-Za-z]+)\s*", str(value).strip('"'))
        if not m:
            raise LibertyError(f"cannot read unit {value!r}")
        num, unit = m.group(1), m.group(2)
    try:
        num = float(num)
    except (TypeError, ValueError) as e:
        raise LibertyError(f"cannot read the number of unit {value!r}") from e
    unit = unit.lower()
    kind = kind.lower()
    if kind == "ohm":
        if not unit.endswith("ohm"):
            raise LibertyError(f"unit {value!r} is not a resistance")
        pre = unit[:-3]
    else:
        if not unit.endswith(kind):
            raise LibertyError(f"unit {value!r} is not in {kind}")
        pre = unit[:-len(kind)]
    if pre not in _PREFIX:
        raise LibertyError(f"unit {value!r}: unknown prefix {pre!r}")
    return num * _PREFIX[pre]


def attribute(group: Group, name: str):
    """The value of a group's simple attribute `name` (the first one), or None."""
    for a in group.attributes:
        if a.name == name:
            return a.value
    return None


def _plain(v):
    return str(v).strip('"') if isinstance(v, (str, EscapedString)) else v


def number(group: Group, name: str, where: str) -> float:
    """A group's attribute `name` as a finite number; LibertyError names `where` (file, cell, pin or
    state) and the attribute."""
    v = attribute(group, name)
    if v is None:
        raise LibertyError(f"{where}: no {name}")
    try:
        x = float(_plain(v))
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {name} {str(_plain(v))!r} is not a number") from None
    if not math.isfinite(x):
        raise LibertyError(f"{where}: {name} {str(_plain(v))!r} is not a finite number")
    return x


def header_from_shipped(shipped: Path, corner_vdd: float, corner_temp: float) -> list[Attribute]:
    """The header attributes of the shipped Liberty; its nominal conditions must be the corner's."""
    head = kitmod.liberty_header(shipped)
    out = []
    for name in HEADER_ATTRIBUTES:
        v = attribute(head, name)
        if v is None:
            raise LibertyError(f"{shipped.name}: header has no {name}")
        out.append(Attribute(name, v))
    nv, nt = number(head, "nom_voltage", shipped.name), number(head, "nom_temperature", shipped.name)
    if abs(nv - corner_vdd) > 1e-9 or abs(nt - corner_temp) > 1e-9:
        raise LibertyError(f"{shipped.name}: nominal {nv} V {nt} C, corner wants {corner_vdd} V {corner_temp} C")
    return out


def thresholds(header: list[Attribute]) -> "measure.Thresholds":
    """The trip points of a header (input, output and slew thresholds in percent, and
    slew_derate_from_library) as measure.Thresholds; a missing or garbled one is an error."""
    from . import measure
    h = Group("library", ["header"], list(header))
    pct = {n: number(h, f"{n}", "header") / 100.0 for n in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
    for n, v in pct.items():
        if not 0.0 < v < 1.0:
            raise LibertyError(f"header: {n} {v * 100:g} is not between 0 and 100")
    for e in ("rise", "fall"):
        if pct[f"slew_lower_threshold_pct_{e}"] >= pct[f"slew_upper_threshold_pct_{e}"]:
            raise LibertyError(f"header: slew_lower_threshold_pct_{e} is not below slew_upper_threshold_pct_{e}")
    derate = number(h, "slew_derate_from_library", "header")
    if not derate > 0:
        raise LibertyError(f"header: slew_derate_from_library {derate:g} is not positive")
    return measure.Thresholds(
        pct["input_threshold_pct_rise"], pct["input_threshold_pct_fall"], pct["output_threshold_pct_rise"],
        pct["output_threshold_pct_fall"], pct["slew_lower_threshold_pct_rise"], pct["slew_upper_threshold_pct_rise"],
        pct["slew_lower_threshold_pct_fall"], pct["slew_upper_threshold_pct_fall"], derate)


def library_name(corner: str) -> str:
    return f"inputleaksheet_{corner}"


def _num(x: float) -> float:
    return float(f"{x:.6g}")


def _when_levels(when: str) -> dict[str, int] | None:
    """The levels a `when` string that is a conjunction of literals ("!D&GATE&!Q", or with the kit's "*"
    for "&") gives its pins: pin -> 0 or 1. None for any other expression."""
    out = {}
    for term in re.split(r"[&*]", when):
        m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", term)
        if not m:
            return None
        level = 0 if m.group(1) else 1
        if out.setdefault(m.group(2), level) != level:
            return None
    return out


def _amps(v, at: str, key: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise LibertyError(f"{at}: {key} is {v!r}, not a finite number of amperes")
    return float(v)


def _state_currents(rec: dict) -> list[tuple[str, float, float, list[tuple[str, int, float]]]]:
    """Of each state of a record: (when, i_vdd_A, i_vss_A, [(input, level, current into the cell A)]),
    inputs in the record's order. The level of an input is the state's `vector` when the record has
    one, else the literal of the `when` string; the two must agree where both give it."""
    cell = rec.get("cell", "?")
    inputs = rec.get("inputs")
    if not isinstance(inputs, list) or not inputs:
        raise LibertyError(f"{cell}: no inputs in the results")
    out = []
    for s in rec["states"]:
        when = s.get("when")
        at = f"{cell}: state {when}"
        for k in ("i_vdd_A", "i_vss_A", "pins_A"):
            if k not in s:
                raise LibertyError(f"{at}: no {k} in the results")
        i_vdd, i_vss = _amps(s["i_vdd_A"], at, "i_vdd_A"), _amps(s["i_vss_A"], at, "i_vss_A")
        pins, vector = s["pins_A"], s.get("vector")
        if not isinstance(pins, dict):
            raise LibertyError(f"{at}: pins_A is not a record of input currents")
        if vector is not None and not isinstance(vector, dict):
            raise LibertyError(f"{at}: vector is not a record of input levels")
        literals = _when_levels(when) if isinstance(when, str) else None
        gates = []
        for p in inputs:
            if p not in pins:
                raise LibertyError(f"{at}: no pins_A {p} in the results")
            amps = _amps(pins[p], at, f"pins_A {p}")
            lit = None if literals is None else literals.get(p)
            if vector is not None:
                level = vector.get(p)
                if type(level) is not int or level not in (0, 1):
                    raise LibertyError(f"{at}: vector {p} is {level!r}, not 0 or 1")
                if lit is not None and lit != level:
                    raise LibertyError(f"{at}: vector has {p} {level}, the when string has {p} {lit}")
            elif lit is None:
                raise LibertyError(f"{at}: no vector in the results and no literal of {p} in the when string")
            else:
                level = lit
            gates.append((p, level, amps))
        out.append((when, i_vdd, i_vss, gates))
    return out


def _leakage_current_groups(rec: dict, i_unit: float) -> list[Group]:
    """One leakage_current group a state: the .op current into the cell at VDD, at VSS and at each
    input, in the header's current_unit, signs as measured."""
    groups = []
    for when, i_vdd, i_vss, gates in _state_currents(rec):
        sub = [Group("pg_current", ["VDD"], [Attribute("value", _num(i_vdd / i_unit))]),
               Group("pg_current", ["VSS"], [Attribute("value", _num(i_vss / i_unit))])]
        for p, level, amps in gates:
            name = "input_high_value" if level else "input_low_value"
            sub.append(Group("gate_leakage", [p], [Attribute(name, _num(amps / i_unit))]))
        groups.append(Group("leakage_current", [], [Attribute("when", EscapedString(when))], sub))
    return groups


def unexpected_signs(rec: dict) -> list[str]:
    """The inputs whose .op current has the sign Liberty does not expect of a gate_leakage: a low input
    with current into the cell (input_low_value above 0), a high input with current out of it
    (input_high_value below 0). Such values are written as measured; this names them."""
    out = []
    for when, _, _, gates in _state_currents(rec):
        for p, level, amps in gates:
            if (amps > 0 and not level) or (amps < 0 and level):
                name = "input_high_value" if level else "input_low_value"
                out.append(f"{when}: {p} {'high' if level else 'low'}, {amps * 1e12:+.6g} pA into the cell "
                           f"({name} {'below' if level else 'above'} 0)")
    return out


def listing(names: list[str], first: int = 5) -> str:
    """Names joined by commas; past `first` of them, the first few and the count of the rest."""
    if len(names) <= first:
        return ", ".join(names)
    return f"{', '.join(names[:first])} and {len(names) - first} more"


def _state_key(when: str):
    """A `when` as its pin levels when it is a conjunction of literals, so that the order of the
    literals and "*" for "&" do not matter; any other expression as written."""
    levels = _when_levels(when)
    return when if levels is None else frozenset(levels.items())


def states_misfit(rec: dict, cf: cellsmod.CellFunction) -> str | None:
    """What sets a record's states apart from those of its cell's function, by `when`: the states
    missing, the states extra and the states given twice. None when they are the same."""
    want = [s.when for s in cf.states()]
    have = [s["when"] for s in rec["states"]]
    want_keys = {_state_key(w) for w in want}
    have_keys: set = set()
    twice = []
    for w in have:
        if _state_key(w) in have_keys:
            twice.append(w)
        have_keys.add(_state_key(w))
    missing = [w for w in want if _state_key(w) not in have_keys]
    extra = [w for w in have if _state_key(w) not in want_keys]
    if not missing and not extra and not twice:
        return None
    parts = [f"{what} {listing(names)}" for what, names in (("missing", missing), ("extra", extra),
                                                            ("twice", twice)) if names]
    return (f"cell {rec['cell']}: its {len(have)} states are not the {len(want)} of its function: "
            + "; ".join(parts))


def cell_group(rec: dict, cf: cellsmod.CellFunction, scale: dict[str, float]) -> Group:
    """The cell group of one results-store record, values in the header's units: leakage_power and
    leakage_current of each state, the sequential group, the pins with their capacitance."""
    p_unit, c_unit = scale["power"], scale["cap"]
    attrs = [Attribute("area", _num(rec["area_um2"]))]
    states = rec["states"]
    if not states:
        raise LibertyError(f"{rec['cell']}: no states in the results")
    leak = [s["leakage_power_W"] for s in states]
    attrs.append(Attribute("cell_leakage_power", _num(sum(leak) / len(leak) / p_unit)))
    groups = [Group("pg_pin", ["VDD"], [Attribute("pg_type", "primary_power"), Attribute("voltage_name", "VDD")]),
              Group("pg_pin", ["VSS"], [Attribute("pg_type", "primary_ground"), Attribute("voltage_name", "VSS")])]
    for s in states:
        groups.append(Group("leakage_power", [], [Attribute("related_pg_pin", "VDD"),
                                                  Attribute("when", EscapedString(s["when"])),
                                                  Attribute("value", _num(s["leakage_power_W"] / p_unit))]))
    groups += _leakage_current_groups(rec, scale["current"])
    seq = []
    if cf.kind == "ff":
        seq.append(Attribute("clocked_on", EscapedString(cf.clock.text)))
        seq.append(Attribute("next_state", EscapedString(cf.data.text)))
    else:
        seq.append(Attribute("enable", EscapedString(cf.clock.text)))
        seq.append(Attribute("data_in", EscapedString(cf.data.text)))
    seq += _clear_preset(cf)
    groups.append(Group(cf.kind, ["IQ", "IQN"], seq))
    pins = rec["pins"]
    scan = _test_cell(cf)
    for p in cf.inputs:
        if p not in pins:
            raise LibertyError(f"{rec['cell']}: no capacitance for input {p} in the results")
        c = pins[p]
        pa = [Attribute("direction", "input"),
              Attribute("related_power_pin", "VDD"), Attribute("related_ground_pin", "VSS")]
        if p in cf.clock_pins:
            pa.append(Attribute("clock", "true"))
        if p in cf.nextstate_type:
            pa.append(Attribute("nextstate_type", cf.nextstate_type[p]))
        pa += [Attribute("capacitance", _num(c["capacitance_F"] / c_unit)),
               Attribute("rise_capacitance", _num(c["rise_capacitance_F"] / c_unit)),
               Attribute("fall_capacitance", _num(c["fall_capacitance_F"] / c_unit)),
               Attribute("rise_capacitance_range", [_num(x / c_unit) for x in c["rise_capacitance_range"]]),
               Attribute("fall_capacitance_range", [_num(x / c_unit) for x in c["fall_capacitance_range"]])]
        groups.append(Group("pin", [p], pa, _pulse_groups([t for t in rec.get("pulses", []) if t["pin"] == p],
                                                          scale, rec["cell"])))
    tables = rec.get("tables", [])
    for p in cf.outputs:
        pa = [Attribute("direction", "output"), Attribute("function", EscapedString(cf.output_function[p])),
              Attribute("related_power_pin", "VDD"), Attribute("related_ground_pin", "VSS")]
        mine = [t for t in tables if t["pin"] == p]
        if mine:
            # the largest load every table of the pin was characterised at
            pa.append(Attribute("max_capacitance", _num(min(t["index_2_F"][-1] for t in mine) / c_unit)))
        groups.append(Group("pin", [p], pa, _timing_groups(mine, scale, rec["cell"])))
    if scan is not None:
        groups.append(scan)
    return Group("cell", [rec["cell"]], attrs, groups)


def _numbers(xs, unit: float) -> EscapedString:
    """A quoted Liberty list of numbers in `unit`, six significant figures: "0.0186, 0.0966"."""
    return EscapedString(", ".join(f"{_num(x / unit):g}" for x in xs))


def _timing_groups(tables: list[dict], scale: dict[str, float], cell: str) -> list[Group]:
    """One timing group per related pin, timing_type and `when` of an output pin: cell_rise and
    rise_transition from the table of the output's rising edge, cell_fall and fall_transition from its
    falling edge, each with its own index_1 (input transition) and index_2 (load) in the header's units.
    A clear or combinational_fall group holds a falling edge only, a preset or combinational_rise group a
    rising edge only."""
    t_unit, c_unit = scale["time"], scale["cap"]
    by: dict[tuple, dict] = {}
    for t in tables:
        when = t.get("when", "")
        if not isinstance(when, str):
            raise LibertyError(f"{cell}: table of {t['related_pin']} to {t['pin']}: `when` {when!r} is not a string")
        if when:
            try:
                cellsmod.parse(when)
            except cellsmod.CellError as e:
                raise LibertyError(f"{cell}: table of {t['related_pin']} to {t['pin']}: {e}") from None
        one = cellsmod.ONE_EDGE.get(t["timing_type"])
        if one is not None and t["out_edge"] != one:
            raise LibertyError(f"{cell}: a {t['out_edge']} table of {t['related_pin']} to {t['pin']} under "
                               f"{t['timing_type']}, which holds the {one} edge only")
        k = (t["related_pin"], t["timing_type"], t["timing_sense"], when)
        if t["out_edge"] in by.setdefault(k, {}):
            raise LibertyError(f"{cell}: two {t['out_edge']} tables of {t['related_pin']} to {t['pin']}")
        by[k][t["out_edge"]] = t
    out = []
    for (rp, tt, ts, when), edges in by.items():
        attrs = [Attribute("related_pin", EscapedString(rp)), Attribute("timing_sense", ts),
                 Attribute("timing_type", tt)]
        if when:
            attrs.append(Attribute("when", EscapedString(when)))
        sub = []
        for edge in ("rise", "fall"):
            t = edges.get(edge)
            if t is None:
                continue
            ix = [Attribute("index_1", [_numbers(t["index_1_s"], t_unit)]),
                  Attribute("index_2", [_numbers(t["index_2_F"], c_unit)])]
            for name, key in ((f"cell_{edge}", "delay_s"), (f"{edge}_transition", "transition_s")):
                sub.append(Group(name, [t["template"]],
                                 ix + [Attribute("values", [_numbers(r, t_unit) for r in t[key]])]))
        out.append(Group("timing", [], attrs, sub))
    return out


# a pulse table's constraint: rise_constraint holds the high pulse, fall_constraint the low one
PULSE_CONSTRAINT = {1: "rise_constraint", 0: "fall_constraint"}


def _pulse_groups(tables: list[dict], scale: dict[str, float], cell: str) -> list[Group]:
    """The min_pulse_width group of an input pin: rise_constraint from its high pulse, fall_constraint from
    its low pulse, each over the pin's own transition in the header's time unit."""
    if not tables:
        return []
    t_unit = scale["time"]
    sub = []
    for level in (1, 0):
        mine = [t for t in tables if t["level"] == level]
        if len(mine) > 1:
            raise LibertyError(f"{cell}: two {'high' if level else 'low'} pulse tables of {mine[0]['pin']}")
        for t in mine:
            sub.append(Group(PULSE_CONSTRAINT[level], [t["template"]],
                             [Attribute("index_1", [_numbers(t["index_1_s"], t_unit)]),
                              Attribute("values", [_numbers(t["values_s"], t_unit)])]))
    pin = tables[0]["pin"]
    return [Group("timing", [], [Attribute("related_pin", EscapedString(pin)),
                                 Attribute("timing_type", "min_pulse_width")], sub)]


def templates_of(records: list[dict], scale: dict[str, float]) -> list[Group]:
    """One lu_table_template for each template name the records' tables use: its variables, and as its
    index values those of the first table that names it (each table writes its own index_1 and index_2
    too). Two tables of one name with grids of other sizes, or other variables, are an error."""
    first: dict[str, dict] = {}
    for rec in sorted(records, key=lambda r: r["cell"]):
        for t in rec.get("tables", []):
            f = first.setdefault(t["template"], t)
            if ((len(f["index_1_s"]), len(f["index_2_F"]), f["variable_1"], f["variable_2"])
                    != (len(t["index_1_s"]), len(t["index_2_F"]), t["variable_1"], t["variable_2"])):
                raise LibertyError(f"{rec['cell']}: template {t['template']} names grids of two sizes or variables")
    out = []
    for name, t in sorted(first.items()):
        out.append(Group("lu_table_template", [name], [
            Attribute("variable_1", t["variable_1"]), Attribute("variable_2", t["variable_2"]),
            Attribute("index_1", [_numbers(t["index_1_s"], scale["time"])]),
            Attribute("index_2", [_numbers(t["index_2_F"], scale["cap"])])]))

    # one-axis templates of the pulse tables
    first1: dict[str, dict] = {}
    for rec in sorted(records, key=lambda r: r["cell"]):
        for t in rec.get("pulses", []):
            f = first1.setdefault(t["template"], t)
            if (len(f["index_1_s"]), f["variable_1"]) != (len(t["index_1_s"]), t["variable_1"]):
                raise LibertyError(f"{rec['cell']}: template {t['template']} names grids of two sizes or variables")
    if set(first1) & set(first):
        raise LibertyError(f"templates {sorted(set(first1) & set(first))} name both one-axis and two-axis tables")
    for name, t in sorted(first1.items()):
        out.append(Group("lu_table_template", [name], [
            Attribute("variable_1", t["variable_1"]),
            Attribute("index_1", [_numbers(t["index_1_s"], scale["time"])])]))
    return out


def _clear_preset(cf: cellsmod.CellFunction) -> list[Attribute]:
    """clear, preset, clear_preset_var1 and clear_preset_var2 of a sequential group, those the cell has."""
    out = [Attribute(name, EscapedString(e.text)) for name, e in (("clear", cf.clear), ("preset", cf.preset))
           if e is not None]
    return out + [Attribute(name, v) for name, v in (("clear_preset_var1", cf.cpv1), ("clear_preset_var2", cf.cpv2))
                  if v is not None]


# signal_type in a test_cell: of an input by its nextstate_type, of an output by its function
_SIGNAL_TYPE = {"scan_in": "test_scan_in", "scan_enable": "test_scan_enable",
                "IQ": "test_scan_out", "IQN": "test_scan_out_inverted"}


def _test_cell(cf: cellsmod.CellFunction) -> Group | None:
    """The test_cell group of a scan flop (an input whose nextstate_type is scan_in): the cell's
    function with the scan mux taken out (next_state is the pin whose nextstate_type is data), and
    signal_type on the scan pins and the outputs. None for a cell without scan."""
    types = cf.nextstate_type
    if "scan_in" not in types.values():
        return None
    data = [p for p, t in types.items() if t == "data"]
    if cf.kind != "ff" or len(data) != 1 or list(types.values()).count("scan_enable") != 1:
        raise LibertyError(f"{cf.name}: a scan cell needs an ff with one data, one scan_in and one "
                           f"scan_enable pin in nextstate_type, not {types}")
    pins = []
    for p in cf.inputs:
        pa = [Attribute("direction", "input")]
        if types.get(p) in _SIGNAL_TYPE:
            pa.append(Attribute("signal_type", _SIGNAL_TYPE[types[p]]))
        pins.append(Group("pin", [p], pa))
    for p in cf.outputs:
        f = cf.output_function[p]
        pins.append(Group("pin", [p], [Attribute("direction", "output"), Attribute("function", EscapedString(f)),
                                       Attribute("signal_type", _SIGNAL_TYPE[f])]))
    seq = [Attribute("clocked_on", EscapedString(cf.clock.text)), Attribute("next_state", EscapedString(data[0]))]
    seq += _clear_preset(cf)
    return Group("test_cell", [], [], pins + [Group("ff", ["IQ", "IQN"], seq)])


def header_group(corner: str, vdd: float, temp: float, header: list[Attribute],
                 templates: list[Group] = ()) -> Group:
    attrs = list(header)
    attrs.append(Attribute("default_operating_conditions", corner))
    groups = [Group("operating_conditions", [corner], [Attribute("process", 1), Attribute("temperature", temp),
                                                       Attribute("voltage", vdd)])] + list(templates)
    lib = Group("library", [library_name(corner)], attrs, groups)
    lib.attributes.insert(0, Attribute("comment", EscapedString(
        "Written by inputleaksheet from its own ngspice runs (build/results); see build/reports/")))
    return lib


def _voltage_maps(vdd: float) -> str:
    return f"  voltage_map (VDD, {vdd:g});\n  voltage_map (VSS, 0);\n"


def scales(header: list[Attribute]) -> dict[str, float]:
    h = {a.name: a.value for a in header}
    lacks = [n for n in ("leakage_power_unit", "capacitive_load_unit", "current_unit", "time_unit", "voltage_unit")
             if n not in h]
    if lacks:
        raise LibertyError(f"header has no {', '.join(lacks)}")
    return {"power": unit_scale(h["leakage_power_unit"], "W"), "cap": unit_scale(h["capacitive_load_unit"], "F"),
            "current": unit_scale(h["current_unit"], "A"), "time": unit_scale(h["time_unit"], "s"),
            "voltage": unit_scale(h["voltage_unit"], "V")}


def render(lib: Group, vdd: float) -> str:
    """Liberty text of a library group; voltage_map lines go after the header attributes."""
    text = str(lib)
    i = text.index("  operating_conditions")
    return text[:i] + _voltage_maps(vdd) + text[i:] + "\n"


def write_cell(out_dir: Path, rec: dict, cf: cellsmod.CellFunction, header: list[Attribute],
               templates: list[Group] = ()) -> Path:
    corner = rec["corner"]
    named = sorted({t["template"] for t in rec.get("tables", []) + rec.get("pulses", [])}
                   - {_plain(g.args[0]) for g in templates})
    if named:
        raise LibertyError(f"{rec['cell']}: tables name {', '.join(named)}, which the header does not define")
    lib = header_group(corner, rec["vdd_V"], rec["temp_C"], header, templates)
    lib.groups.append(cell_group(rec, cf, scales(header)))
    p = Path(out_dir) / corner / f"{rec['cell']}.lib"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(render(lib, rec["vdd_V"]))
    return p


def write_corner(out_dir: Path, corner: str, jobs: list[tuple[dict, cellsmod.CellFunction]],
                 header: list[Attribute], templates: list[Group] = ()) -> list[Path]:
    """All per-cell files of a corner, or none: each file is written into a folder beside
    <out_dir>/<corner>, then that folder replaces the old one. A failure leaves the old files as they
    were."""
    out_dir = Path(out_dir)
    final = out_dir / corner
    made = not out_dir.exists()
    out_dir.mkdir(parents=True, exist_ok=True)
    stage = Path(tempfile.mkdtemp(prefix=f".{corner}.new.", dir=out_dir))
    old = None
    try:
        names = [write_cell(stage, rec, cf, header, templates).name for rec, cf in jobs]
        if final.exists():
            old = Path(tempfile.mkdtemp(prefix=f".{corner}.old.", dir=out_dir))
            os.replace(final, old / corner)
        try:
            os.replace(stage / corner, final)
        except BaseException:
            if old is not None:
                os.replace(old / corner, final)
            raise
    finally:
        shutil.rmtree(stage, ignore_errors=True)
        if old is not None:
            shutil.rmtree(old, ignore_errors=True)
        if made and not any(out_dir.iterdir()):
            out_dir.rmdir()                     # a folder this call made and left empty
    return [final / n for n in names]


# ---------------------------------------------------------------- reading back and merging

def read(path: Path) -> Group:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise LibertyError(f"cannot read {path}: {e}") from e
    try:
        return parse_liberty(text)
    except Exception as e:
        raise LibertyError(f"{path} does not parse: {e}") from e


def cell_of(path: Path, cell: str) -> tuple[Group, dict[str, float], Group]:
    """The cell group of a written per-cell file, its header's unit scales and the library group; a
    garbled header or not exactly one group of the cell is an error naming the file."""
    lib = read(path)
    try:
        sc = scales([a for a in lib.attributes if a.name in HEADER_ATTRIBUTES])
    except LibertyError as e:
        raise LibertyError(f"{path}: {e}") from e
    groups = lib.get_groups("cell", cell)
    if len(groups) != 1:
        raise LibertyError(f"{path}: {len(groups)} cell groups named {cell}")
    return groups[0], sc, lib


def merge(files: list[Path], out: Path) -> Path:
    """One library of the per-cell files of a corner: the first file's header, every cell group.

    Every file's header must be identical; each cell appears once.
    """
    if not files:
        raise LibertyError("no per-cell Liberty file to merge")
    try:
        texts = [Path(f).read_text() for f in sorted(files)]
    except OSError as e:
        raise LibertyError(f"cannot read a per-cell Liberty file: {e}") from e
    heads, cells_txt = [], []
    for f, t in zip(sorted(files), texts):
        m = re.search(r"^  cell \(", t, flags=re.M)
        end = t.rstrip().rfind("}")
        if not m or end < 0:
            raise LibertyError(f"{f}: no cell group")
        heads.append(t[:m.start()])
        cells_txt.append(t[m.start():end].rstrip() + "\n")
    for f, h in zip(sorted(files), heads):
        if h != heads[0]:
            raise LibertyError(f"{f}: header differs from {sorted(files)[0]}")
    names = [re.match(r"  cell \((\S+)\)", c).group(1) for c in cells_txt]
    if len(set(names)) != len(names):
        raise LibertyError(f"a cell appears twice: {names}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.new")
    try:
        tmp.write_text(heads[0] + "".join(cells_txt) + "}\n")
        read(tmp)
        os.replace(tmp, out)
    finally:
        tmp.unlink(missing_ok=True)
    return out


def leakage_by_when(cell: Group, scale_power: float, source: Path | str = "") -> dict[str, float]:
    """The `leakage_power` groups of a cell: when -> watts. Errors name `source` (the file), the cell
    and the attribute."""
    where = _where(cell, source)
    return {w: number(g, "value", f"{where}: leakage_power when {w}") * scale_power
            for w, g in _groups_by_when(cell, "leakage_power", where).items()}


def _where(cell: Group, source: Path | str) -> str:
    return f"{source}: cell {_plain(cell.args[0]) if cell.args else '?'}".lstrip(": ")


def _groups_by_when(cell: Group, name: str, where: str) -> dict[str, Group]:
    """The groups `name` of a cell by their `when`; a group without one, or two with one `when`, is an
    error naming `where` (file and cell)."""
    out = {}
    for k, g in enumerate(cell.get_groups(name)):
        w = attribute(g, "when")
        if w is None:
            raise LibertyError(f"{where}: {name} group {k + 1} has no when")
        w = _plain(w)
        if w in out:
            raise LibertyError(f"{where}: two {name} groups when {w}")
        out[w] = g
    return out


@dataclass
class LeakageCurrent:
    """A leakage_current group read back, in amperes: pg (pg pin -> pg_current value) and gate (input
    -> (input_low_value or input_high_value, the value))."""
    pg: dict[str, float]
    gate: dict[str, tuple[str, float]]


def _pin_of(g: Group, at: str) -> str:
    if len(g.args) != 1:
        raise LibertyError(f"{at}: a {g.group_name} group names {len(g.args)} pins, not one")
    return str(_plain(g.args[0]))


def leakage_currents_by_when(cell: Group, scale_current: float,
                             source: Path | str = "") -> dict[str, LeakageCurrent]:
    """The `leakage_current` groups of a cell: when -> LeakageCurrent in amperes. Errors name `source`
    (the file), the cell, the `when` and the attribute."""
    where = _where(cell, source)
    out = {}
    for w, g in _groups_by_when(cell, "leakage_current", where).items():
        at = f"{where}: leakage_current when {w}"
        lc = LeakageCurrent({}, {})
        for sub in g.get_groups("pg_current"):
            pin = _pin_of(sub, at)
            if pin in lc.pg:
                raise LibertyError(f"{at}: two pg_current ({pin}) groups")
            lc.pg[pin] = number(sub, "value", f"{at}: pg_current ({pin})") * scale_current
        for sub in g.get_groups("gate_leakage"):
            pin = _pin_of(sub, at)
            if pin in lc.gate:
                raise LibertyError(f"{at}: two gate_leakage ({pin}) groups")
            names = [n for n in ("input_low_value", "input_high_value") if attribute(sub, n) is not None]
            if len(names) == 2:
                raise LibertyError(f"{at}: gate_leakage ({pin}) has both input_low_value and input_high_value")
            if not names:
                raise LibertyError(f"{at}: gate_leakage ({pin}) has neither input_low_value nor input_high_value")
            lc.gate[pin] = (names[0], number(sub, names[0], f"{at}: gate_leakage ({pin})") * scale_current)
        out[w] = lc
    return out


TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def pulse_tables(cell: Group, scale: dict[str, float], source: Path | str = "") -> dict[tuple, "nldm.Table1"]:
    """The min_pulse_width tables of a cell, in seconds: (pin, level) -> nldm.Table1, level 1 the high
    pulse (rise_constraint). A table that is garbled, one related to another pin, or two with one key is
    an error naming the file, cell and pin."""
    from . import nldm
    where = _where(cell, source)
    out = {}
    for p in cell.get_groups("pin"):
        pin = str(_plain(p.args[0]))
        for t in p.get_groups("timing"):
            tt = attribute(t, "timing_type")
            if tt is None or str(_plain(tt)) != "min_pulse_width":
                continue
            rp = attribute(t, "related_pin")
            if rp is None or str(_plain(rp)) != pin:
                raise LibertyError(f"{where}: pin {pin}: a min_pulse_width group related to {rp}, not the pin itself")
            for level, kind in PULSE_CONSTRAINT.items():
                for g in t.get_groups(kind):
                    at = f"{where}: pin {pin} min_pulse_width {kind}"
                    if (pin, level) in out:
                        raise LibertyError(f"{at}: written twice")
                    try:
                        i1 = g.get_array("index_1")
                        v = g.get_array("values")
                    except Exception as e:  # liberty-parser raises several types on a garbled array
                        raise LibertyError(f"{at}: cannot read index_1 and values: {e}") from None
                    if i1.shape[0] != 1 or v.shape[0] != 1:
                        raise LibertyError(f"{at}: index_1 or values is not one list")
                    try:
                        out[(pin, level)] = nldm.Table1.of(i1[0] * scale["time"], v[0] * scale["time"])
                    except nldm.TableError as e:
                        raise LibertyError(f"{at}: {e}") from None
    return out


def timing_tables(cell: Group, scale: dict[str, float], source: Path | str = "") -> dict[tuple, "nldm.Table"]:
    """The NLDM tables of a cell's timing groups, in seconds and farads:
    (pin, related_pin, timing_type, table kind) -> nldm.Table. A table that is garbled, or two with one
    key, is an error naming the file, cell, pin and table."""
    from . import nldm
    where = _where(cell, source)
    out = {}
    for p in cell.get_groups("pin"):
        pin = str(_plain(p.args[0]))
        for t in p.get_groups("timing"):
            rp, tt = attribute(t, "related_pin"), attribute(t, "timing_type")
            if rp is None:
                raise LibertyError(f"{where}: pin {pin}: a timing group has no related_pin")
            rp, tt = str(_plain(rp)), str(_plain(tt)) if tt is not None else "combinational"
            for kind in TABLE_KINDS:
                for g in t.get_groups(kind):
                    at = f"{where}: pin {pin} related_pin {rp} {tt} {kind}"
                    key = (pin, rp, tt, kind)
                    if key in out:
                        raise LibertyError(f"{at}: written twice")
                    try:
                        i1 = g.get_array("index_1")
                        i2 = g.get_array("index_2")
                        v = g.get_array("values")
                    except Exception as e:  # liberty-parser raises several types on a garbled array
                        raise LibertyError(f"{at}: cannot read index_1, index_2 and values: {e}") from None
                    if i1.shape[0] != 1 or i2.shape[0] != 1:
                        raise LibertyError(f"{at}: index_1 or index_2 is not one list")
                    try:
                        out[key] = nldm.Table.of(i1[0] * scale["time"], i2[0] * scale["cap"], v * scale["time"])
                    except nldm.TableError as e:
                        raise LibertyError(f"{at}: {e}") from None
    return out
