"""Cell functions (package data, data/cells/sg13g2.toml), state enumeration, `when` strings, initialising sequences.

A state is an input vector plus the stored bit. A vector whose clear, preset or open latch forces the
stored bit has one state; any other has two. A state's name is its `when` string in the kit's order:
inputs in port order, then the outputs.
"""
from __future__ import annotations

import functools
import itertools
import os
import re
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from typing import Iterable

from . import kit as kitmod


class CellError(Exception):
    """A cells file that is missing, garbled, or disagrees with the kit."""


# ---------------------------------------------------------------- Boolean expressions (Liberty syntax)

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])(?![0-9A-Za-z_])|(.))")


class Expr:
    """A Liberty Boolean expression: ! and ' (not), & * and juxtaposition (and), | + (or), ^ (xor)."""

    def __init__(self, text: str):
        self.text = text.strip().strip('"')
        self._toks = self._lex(self.text)
        self._i = 0
        if not self._toks:
            raise CellError(f"empty expression {text!r}")
        self.tree = self._or()
        if self._i != len(self._toks):
            raise CellError(f"cannot read expression {text!r} at token {self._toks[self._i]!r}")

    @staticmethod
    def _lex(text):
        toks, pos = [], 0
        text = text.strip()
        while pos < len(text):
            m = _TOKEN.match(text, pos)
            if not m or m.end() == pos:
                break
            name, const, other = m.groups()
            if name:
                toks.append(("var", name))
            elif const:
                toks.append(("const", int(const)))
            elif other and other.strip():
                if other not in "!'&*|+^()":
                    raise CellError(f"unexpected {other!r} in expression {text!r}")
                toks.append(("op", other))
            pos = m.end()
        return toks

    def _peek(self):
        return self._toks[self._i] if self._i < len(self._toks) else None

    # Liberty's precedence, highest first: ! and ', then ^, then & * and juxtaposition, then | +.
    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._i += 1
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            t = self._peek()
            if t in (("op", "&"), ("op", "*")):
                self._i += 1
                node = ("and", node, self._xor())
            elif t is not None and (t[0] in ("var", "const") or t in (("op", "!"), ("op", "("))):
                node = ("and", node, self._xor())        # juxtaposition
            else:
                return node

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._i += 1
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        t = self._peek()
        if t == ("op", "!"):
            self._i += 1
            node = ("not", self._unary())
        elif t == ("op", "("):
            self._i += 1
            node = self._or()
            if self._peek() != ("op", ")"):
                raise CellError(f"unbalanced parentheses in {self.text!r}")
            self._i += 1
        elif t is not None and t[0] == "var":
            self._i += 1
            node = ("var", t[1])
        elif t is not None and t[0] == "const":
            self._i += 1
            node = ("const", t[1])
        else:
            raise CellError(f"cannot read expression {self.text!r}")
        while self._peek() == ("op", "'"):
            self._i += 1
            node = ("not", node)
        return node

    def variables(self) -> list[str]:
        out: list[str] = []

        def walk(n):
            if n[0] == "var":
                if n[1] not in out:
                    out.append(n[1])
            elif n[0] != "const":
                for c in n[1:]:
                    walk(c)
        walk(self.tree)
        return out

    def __call__(self, values: dict[str, int]) -> int:
        def ev(n):
            k = n[0]
            if k == "var":
                if n[1] not in values:
                    raise CellError(f"expression {self.text!r}: no value for {n[1]}")
                return int(values[n[1]])
            if k == "const":
                return n[1]
            if k == "not":
                return 1 - ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
        return ev(self.tree)


# A truth table holds an expression's value at every assignment of an ordered list of variables, as the
# bits of an integer: bit i is the value where variable j has the level (i >> j) & 1.
MAX_TABLE_VARIABLES = 20


@functools.lru_cache(maxsize=None)
def parse(text: str) -> Expr:
    """Expr(text), read once a text; a text that does not read raises CellError at every call."""
    return Expr(text)


def _variable_table(j: int, count: int) -> int:
    """The table of variable j over `count` variables."""
    half = 1 << j
    block = ((1 << half) - 1) << half
    table, width = block, 2 * half
    while width < (1 << count):
        table |= table << width
        width *= 2
    return table


@functools.lru_cache(maxsize=4096)
def truth_table(text: str, names: tuple[str, ...]) -> int:
    """The truth table of an expression over NAMES, which must hold every variable it reads."""
    e = parse(text)
    lacks = [v for v in e.variables() if v not in names]
    if lacks:
        raise CellError(f"expression {e.text!r}: no value for {', '.join(lacks)}")
    if len(names) > MAX_TABLE_VARIABLES:
        raise CellError(f"expression {e.text!r}: {len(names)} variables, more than the {MAX_TABLE_VARIABLES} "
                        f"a truth table holds")
    full = (1 << (1 << len(names))) - 1
    var = {v: _variable_table(j, len(names)) for j, v in enumerate(names)}

    def ev(n):
        k = n[0]
        if k == "var":
            return var[n[1]]
        if k == "const":
            return full if n[1] else 0
        if k == "not":
            return full ^ ev(n[1])
        a, b = ev(n[1]), ev(n[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
    return ev(e.tree)


def equivalent(a: str, b: str) -> bool:
    """Logical equivalence of two expressions over the union of their variables."""
    names = tuple(sorted(set(parse(a).variables()) | set(parse(b).variables())))
    return truth_table(a, names) == truth_table(b, names)


def satisfiable(a: str) -> bool:
    return truth_table(a, tuple(parse(a).variables())) != 0


class WhenIndex:
    """Expressions (such as the `when` strings of a cell's states) by their truth tables, so that the
    ones equivalent to another expression are found by one lookup.

    The tables are over the variables of the indexed expressions, in the order first read. An
    expression that reads other variables as well can only be equivalent to one of them when its value
    does not depend on those, and it is then looked up by its table with them at 0.
    """

    def __init__(self, whens: Iterable[str]):
        self.whens = list(whens)
        self.names = tuple(dict.fromkeys(v for w in self.whens for v in parse(w).variables()))
        self._rows: dict[int, list[int]] = {}
        for i, w in enumerate(self.whens):
            self._rows.setdefault(truth_table(w, self.names), []).append(i)

    def matches(self, when: str) -> list[int]:
        """The positions of the indexed expressions equivalent to WHEN, in the order given."""
        extra = tuple(v for v in parse(when).variables() if v not in self.names)
        if not extra:
            return list(self._rows.get(truth_table(when, self.names), []))
        table = truth_table(when, self.names + extra)
        width = 1 << len(self.names)
        low = table & ((1 << width) - 1)

        # compare each assignment of the extra variables with the first
        for k in range(1, 1 << len(extra)):
            if (table >> (k * width)) & ((1 << width) - 1) != low:
                return []
        return list(self._rows.get(low, []))


# ---------------------------------------------------------------- cell functions and states

# clear_preset_var1/2 values that give an output a level (Liberty also has N, T and X, which leave a
# state's outputs undefined; states need them defined)
CLEAR_PRESET_LEVELS = {"L": 0, "H": 1}

# Liberty's nextstate_type values of an input pin that next_state reads
NEXTSTATE_TYPES = ("data", "preset", "clear", "load", "scan_in", "scan_enable")

@dataclass(frozen=True)
class State:
    vector: tuple[int, ...]      # input levels in port order
    stored: int                  # IQ
    forced: bool                 # one state for this vector
    when: str
    code: int                    # inputs in port order, then the stored bit, as bits

    @property
    def hexcode(self) -> str:
        return f"0x{self.code:02x}"


EDGES = ("rise", "fall")

# timing types whose group holds one output edge
ONE_EDGE = {"clear": "fall", "preset": "rise", "combinational_rise": "rise", "combinational_fall": "fall"}


@dataclass(frozen=True)
class Arc:
    """A timing arc as Liberty writes it: output pin, related pin, timing_type, timing_sense, and the
    `when` of a group that holds in some states of the related pin's edge only ("" for none)."""
    pin: str
    related_pin: str
    timing_type: str        # rising_edge, falling_edge, combinational, clear, preset, combinational_rise
    timing_sense: str       # non_unate, positive_unate, negative_unate
    when: str = ""

    @property
    def out_edges(self) -> tuple[str, ...]:
        """The output edges the group holds: one for clear, preset, combinational_rise and _fall."""
        one = ONE_EDGE.get(self.timing_type)
        return (one,) if one else EDGES

    def related_edge(self, out_edge: str) -> str:
        """The related pin's edge that moves the output in `out_edge` ("rise" or "fall")."""
        if out_edge not in EDGES:
            raise CellError(f"output edge {out_edge!r} is not rise or fall")
        if out_edge not in self.out_edges:
            raise CellError(f"arc {self.related_pin} to {self.pin}: a {self.timing_type} group has no {out_edge} "
                            f"table")
        if self.timing_type == "rising_edge":
            return "rise"
        if self.timing_type == "falling_edge":
            return "fall"
        if self.timing_sense == "positive_unate":
            return out_edge
        if self.timing_sense == "negative_unate":
            return "fall" if out_edge == "rise" else "rise"
        raise CellError(f"arc {self.related_pin} to {self.pin}: {self.timing_type} {self.timing_sense} "
                        f"has no one related edge")

    def name(self, out_edge: str) -> str:
        return f"{self.related_pin} {self.related_edge(out_edge)} to {self.pin} {out_edge}"


class CellFunction:
    def __init__(self, name: str, spec: dict, ports: list[str]):
        self.name = name
        self.kind = spec.get("kind")
        if self.kind not in ("ff", "latch"):
            raise CellError(f"{name}: kind must be ff or latch, not {self.kind!r}")
        key_clock, key_data = ("clocked_on", "next_state") if self.kind == "ff" else ("enable", "data_in")
        if key_clock not in spec or key_data not in spec:
            raise CellError(f"{name}: a {self.kind} needs {key_clock} and {key_data}")
        known = {"kind", key_clock, key_data, "clear", "preset", "clear_preset_var1", "clear_preset_var2",
                 "nextstate_type", "outputs"}
        extra = set(spec) - known
        if extra:
            raise CellError(f"{name}: unknown keys {sorted(extra)}")
        self.clock = Expr(spec[key_clock])
        self.data = Expr(spec[key_data])
        self.clear = Expr(spec["clear"]) if "clear" in spec else None
        self.preset = Expr(spec["preset"]) if "preset" in spec else None
        self.cpv1 = spec.get("clear_preset_var1")
        self.cpv2 = spec.get("clear_preset_var2")
        for key, v in (("clear_preset_var1", self.cpv1), ("clear_preset_var2", self.cpv2)):
            if v is not None and v not in CLEAR_PRESET_LEVELS:
                raise CellError(f"{name}: {key} {v!r} is not one of {', '.join(CLEAR_PRESET_LEVELS)} (a state "
                                f"with clear and preset both active needs a level on each output)")
            if v is not None and (self.clear is None or self.preset is None):
                raise CellError(f"{name}: {key} without both clear and preset")
        outs = spec.get("outputs")
        if not isinstance(outs, dict) or not outs:
            raise CellError(f"{name}: outputs must map output pins to IQ or IQN")
        for pin, f in outs.items():
            if f not in ("IQ", "IQN"):
                raise CellError(f"{name}: output {pin} function {f!r} is not IQ or IQN")
        self.ports = [p for p in ports if p not in ("VDD", "VSS")]
        self.outputs = [p for p in self.ports if p in outs]
        if set(self.outputs) != set(outs):
            raise CellError(f"{name}: outputs {sorted(set(outs) - set(self.outputs))} are not subckt ports")
        self.output_function = {p: outs[p] for p in self.outputs}
        self.inputs = [p for p in self.ports if p not in outs]
        used = set(self.clock.variables()) | set(self.data.variables())
        for e in (self.clear, self.preset):
            if e is not None:
                used |= set(e.variables())
        if not used <= set(self.inputs):
            raise CellError(f"{name}: function names {sorted(used - set(self.inputs))}, not inputs of the subckt")
        nst = spec.get("nextstate_type", {})
        if not isinstance(nst, dict):
            raise CellError(f"{name}: nextstate_type must map input pins to Liberty's nextstate_type values")
        for pin, t in nst.items():
            if pin not in self.data.variables():
                raise CellError(f"{name}: nextstate_type names {pin}, which {key_data} does not read")
            if t not in NEXTSTATE_TYPES:
                raise CellError(f"{name}: nextstate_type {t!r} of {pin} is not one of {', '.join(NEXTSTATE_TYPES)}")
        self.nextstate_type = dict(nst)
        self.clock_pins = self.clock.variables()
        self.async_pins = [p for p in self.inputs
                           if any(e is not None and p in e.variables() for e in (self.clear, self.preset))]
        self.data_pins = [p for p in self.inputs if p not in self.clock_pins and p not in self.async_pins]

    # -- behaviour
    def _vals(self, vector) -> dict[str, int]:
        return dict(zip(self.inputs, vector))

    def forced_value(self, vector) -> int | None:
        """The stored bit a vector forces (clear, preset, open latch), or None."""
        v = self._vals(vector)
        clr = self.clear(v) if self.clear else 0
        pre = self.preset(v) if self.preset else 0
        if clr and pre:
            if self.cpv1 in ("L", "H"):
                return 0 if self.cpv1 == "L" else 1
            raise CellError(f"{self.name}: clear and preset both active and no clear_preset_var1")
        if clr:
            return 0
        if pre:
            return 1
        if self.kind == "latch" and self.clock(v):
            return self.data(v)
        return None

    def next_stored(self, old_vector, new_vector, stored: int | None) -> int | None:
        """The stored bit after the inputs move from one vector to the next (None: not known)."""
        f = self.forced_value(new_vector)
        if f is not None:
            return f
        if self.kind == "ff":
            old_c = self.clock(self._vals(old_vector))
            new_c = self.clock(self._vals(new_vector))
            if not old_c and new_c:
                return self.data(self._vals(old_vector))
        return stored

    def output_levels(self, stored: int, vector=None) -> dict[str, int]:
        """Output levels of a stored bit; with the input vector, a vector that holds clear and preset
        both active gives IQ the level of clear_preset_var1 and IQN that of clear_preset_var2."""
        iq, iqn = stored, 1 - stored
        if vector is not None and self.cpv1 is not None:
            v = self._vals(vector)
            if self.clear(v) and self.preset(v):
                iq = CLEAR_PRESET_LEVELS[self.cpv1]
                iqn = CLEAR_PRESET_LEVELS[self.cpv2] if self.cpv2 is not None else 1 - iq
        return {p: (iq if f == "IQ" else iqn) for p, f in self.output_function.items()}

    def when(self, vector, stored: int) -> str:
        terms = [("" if b else "!") + p for p, b in zip(self.inputs, vector)]
        terms += [("" if b else "!") + p for p, b in self.output_levels(stored, vector).items()]
        return "&".join(terms)

    def states(self) -> list[State]:
        out = []
        n = len(self.inputs)
        for vector in itertools.product((0, 1), repeat=n):
            f = self.forced_value(vector)
            for s in ([f] if f is not None else [0, 1]):
                code = 0
                for b in vector:
                    code = (code << 1) | b
                code = (code << 1) | s
                out.append(State(tuple(vector), s, f is not None, self.when(vector, s), code))
        return out

    def state_by_when(self, when: str) -> State:
        for s in self.states():
            if s.when == when:
                return s
        raise CellError(f"{self.name}: no state {when!r}")

    # -- initialising sequences
    def _assign(self, expr: Expr, pins: list[str], want: int, prefer: dict[str, int]) -> dict[str, int]:
        """Levels of `pins` that make expr equal want, closest to `prefer`."""
        best = None
        for bits in itertools.product((0, 1), repeat=len(pins)):
            cand = dict(zip(pins, bits))
            vals = dict(prefer)
            vals.update(cand)
            if expr(vals) != want:
                continue
            dist = sum(cand[p] != prefer.get(p, 0) for p in pins)
            if best is None or dist < best[0]:
                best = (dist, cand)
        if best is None:
            raise CellError(f"{self.name}: no levels of {pins} give {expr.text} = {want}")
        return best[1]

    def init_sequence(self, state: State) -> list[tuple[int, ...]]:
        """Input vectors, the first the DC start, each following one step later.

        Force or clock in the stored bit, bring data inputs to it while the clock or enable is
        inactive, move the clock or enable to its target level, then the data and asynchronous inputs
        to theirs.
        """
        target = self._vals(state.vector)
        b = state.stored
        v = dict(target)
        v.update(self._assign_async_inactive(target))
        v.update(self._assign(self.data, self.data_pins, b, target))
        seq = []
        if self.kind == "latch":
            v.update(self._assign(self.clock, self.clock_pins, 1, target))     # open: stores b
            seq.append(dict(v))
            v.update({p: target[p] for p in self.clock_pins})                  # enable to target
            seq.append(dict(v))
        else:
            v.update(self._assign(self.clock, self.clock_pins, 0, target))     # before the edge
            seq.append(dict(v))
            v.update(self._assign(self.clock, self.clock_pins, 1, target))     # active edge: stores b
            seq.append(dict(v))
            v.update({p: target[p] for p in self.clock_pins})                  # clock to target
            seq.append(dict(v))
        seq.append(dict(target))                                                # data, async to target
        vectors = [tuple(s[p] for p in self.inputs) for s in seq]
        # the sequence must give the state it names
        stored = self.forced_value(vectors[0])            # None: not known yet
        for a, c in zip(vectors, vectors[1:]):
            stored = self.next_stored(a, c, stored)
        if stored != b or vectors[-1] != state.vector:
            raise CellError(f"{self.name}: sequence for {state.when} ends at {vectors[-1]} stored {stored}")
        return vectors

    def _assign_async_inactive(self, prefer):
        if not self.async_pins:
            return {}
        names = self.async_pins
        for bits in itertools.product((0, 1), repeat=len(names)):
            vals = dict(prefer)
            vals.update(zip(names, bits))
            if not (self.clear and self.clear(vals)) and not (self.preset and self.preset(vals)):
                return dict(zip(names, bits))
        raise CellError(f"{self.name}: clear and preset cannot both be inactive")

    # -- timing arcs
    def _active_edge(self, expr: Expr, pin: str) -> str:
        """The edge of `pin` that makes `expr` (a clock or enable of one pin) go from 0 to 1."""
        if expr.variables() != [pin]:
            raise CellError(f"{self.name}: {expr.text} is not a function of {pin} alone; arcs need one pin")
        lo, hi = expr({pin: 0}), expr({pin: 1})
        if lo == hi:
            raise CellError(f"{self.name}: {expr.text} does not depend on {pin}")
        return "rise" if hi else "fall"

    def arcs(self) -> list[Arc]:
        """The arcs the project writes: a flip-flop's clock to each output (rising_edge or falling_edge,
        non_unate); a latch's enable to each output, and its data to each output while transparent
        (combinational; positive_unate to IQ, negative_unate to IQN); then the arcs of the asynchronous
        pins (asynchronous_arcs)."""
        out = []
        clk = self.clock_pins[0]
        edge = self._active_edge(self.clock, clk)
        kind = "rising_edge" if edge == "rise" else "falling_edge"
        for o in self.outputs:
            out.append(Arc(o, clk, kind, "non_unate"))
        if self.kind == "latch":
            if self.data.variables() != [self.data.text.strip()]:
                raise CellError(f"{self.name}: data_in {self.data.text} is not one pin; arcs need one")
            [d] = self.data.variables()
            for o in self.outputs:
                sense = "positive_unate" if self.output_function[o] == "IQ" else "negative_unate"
                out.append(Arc(o, d, "combinational", sense))
        return out + self.asynchronous_arcs()

    def _asserting_edge(self, pin: str) -> str:
        """The edge of an asynchronous pin that asserts its own clear or preset."""
        for e in (self.clear, self.preset):
            if e is not None and pin in e.variables():
                return self._active_edge(e, pin)
        raise CellError(f"{self.name}: {pin} is not an asynchronous pin")

    def _moves(self, pin: str, pin_edge: str, out: str, out_edge: str) -> list[tuple[State, tuple[int, ...]]]:
        """The states from which `pin_edge` of `pin` moves `out` to `out_edge`'s rail, each with the
        input vector after the edge."""
        i = self.inputs.index(pin)
        before = 0 if pin_edge == "rise" else 1
        want = (0, 1) if out_edge == "rise" else (1, 0)
        found = []
        for s in self.states():
            if s.vector[i] != before:
                continue
            new = tuple(1 - b if k == i else b for k, b in enumerate(s.vector))
            q1 = self.next_stored(s.vector, new, s.stored)
            if q1 is None:
                continue
            if (self.output_levels(s.stored, s.vector)[out], self.output_levels(q1, new)[out]) == want:
                found.append((s, new))
        return found

    def _cube(self, states: list[State], pin: str, over: list[str] | None = None) -> str:
        """The `when` that holds in exactly the input vectors of `states` read over the pins `over`
        (default: every input but `pin`): the pins at one level in all of them, in port order ("" when
        none is). Vectors that no such product describes are an error."""
        others = [k for k, p in enumerate(self.inputs) if p != pin and (over is None or p in over)]
        vectors = {tuple(s.vector[k] for k in others) for s in states}
        fixed = [(self.inputs[k], lv.pop()) for n, k in enumerate(others)
                 if len(lv := {v[n] for v in vectors}) == 1]
        if len(vectors) != 2 ** (len(others) - len(fixed)):
            raise CellError(f"{self.name}: the states in which {pin} moves an output are no product of "
                            f"input levels: {', '.join(s.when for s in states)}")
        return "&".join(("" if lv else "!") + p for p, lv in fixed)

    def _both_held(self, vector) -> bool:
        """Whether clear and preset are both active, the outputs at the clear_preset_var levels."""
        v = self._vals(vector)
        return bool(self.clear and self.preset and self.clear(v) and self.preset(v))

    def asynchronous_arcs(self) -> list[Arc]:
        """Every edge of an asynchronous pin that moves an output, one arc an output edge, grouped as
        Liberty groups them: the output's fall under clear and its rise under preset, positive_unate
        where the pin moves as the output does.

        The asserting edge moves the output wherever it is not at the forced rail yet. An asserting
        edge that leaves clear and preset both active (sg13g2_sdfbbp_1, SET_B falling with RESET_B low)
        is left out: the outputs then take the clear_preset_var levels, which signoff's model of the
        cell leaves unknown and never simulates, and those states are the slowest, so a table that took
        them could not be checked against it. Its group then names the other asynchronous pin's level
        with a `when` (RESET_B); otherwise it has none.

        The releasing edge moves the output in some states only, which its `when` names: where the
        other pin's clear or preset still holds (sg13g2_sdfbbp_1, SET_B rising with RESET_B low:
        clear_preset_var1 gave Q high), the output's edge is grouped as clear or preset again; where
        the release leaves an open latch passing its data (sg13g2_dllrq_1, RESET_B rising with GATE_N
        low and D high), as combinational_rise or combinational_fall.
        """
        out = []
        for p in self.async_pins:
            first = self._asserting_edge(p)
            for pin_edge in (first, "rise" if first == "fall" else "fall"):
                for o in self.outputs:
                    for out_edge in EDGES:
                        every = self._moves(p, pin_edge, o, out_edge)
                        moves = [(s, new) for s, new in every if not self._both_held(new)]
                        if not moves:
                            continue
                        held = {bool((self.clear and self.clear(self._vals(new)))
                                     or (self.preset and self.preset(self._vals(new)))) for _, new in moves}
                        if len(held) != 1:
                            raise CellError(f"{self.name}: {p} {pin_edge} to {o} {out_edge}: clear or preset holds "
                                            f"the output after the edge in some states only")
                        if held.pop():
                            kind = "clear" if out_edge == "fall" else "preset"
                        else:
                            kind = f"combinational_{out_edge}"
                        sense = "positive_unate" if pin_edge == out_edge else "negative_unate"
                        if pin_edge != first:
                            when = self._cube([s for s, _ in moves], p)
                        elif len(moves) < len(every):
                            when = self._cube([s for s, _ in moves], p, self.async_pins)
                        else:
                            when = ""
                        out.append(Arc(o, p, kind, sense, when))
        return out

    def arc_side_states(self, arc: Arc, out_edge: str) -> list[State]:
        """The states from which the related pin's edge moves the arc's output in `out_edge` ("rise"
        or "fall"): the related pin before its edge, the output at the other rail, and the function
        taking it to `out_edge`'s rail; of an arc with a `when`, those it holds in. None for an edge
        that the arc's group does not hold (the rise of a clear arc)."""
        if out_edge not in arc.out_edges:
            return []
        moves = self._moves(arc.related_pin, arc.related_edge(out_edge), arc.pin, out_edge)
        if arc.when:
            return [s for s, _ in moves if parse(arc.when)(self._vals(s.vector))]
        return [s for s, _ in moves]

    # -- pin-capacitance side states
    def side_states(self, pin: str) -> list[State]:
        """States with `pin` low whose rise and fall of `pin` switch no output."""
        out = []
        i = self.inputs.index(pin)
        for s in self.states():
            if s.vector[i] != 0:
                continue
            hi = tuple(1 if k == i else b for k, b in enumerate(s.vector))
            q1 = self.next_stored(s.vector, hi, s.stored)
            q2 = self.next_stored(hi, s.vector, q1)
            if q1 == s.stored and q2 == s.stored:
                out.append(s)
        return out


    # -- pulse widths
    def pulses(self) -> list[tuple[str, int]]:
        """The pulses a min_pulse_width group constrains, as (pin, level during the pulse): a flip-flop's
        clock high and low, a latch's enable at its open level, and each asynchronous pin at its
        asserted level."""
        out = []
        clk = self.clock_pins[0]
        if self.kind == "ff":
            out += [(clk, 1), (clk, 0)]
        else:
            out.append((clk, 1 if self._active_edge(self.clock, clk) == "rise" else 0))
        quiet = {**{q: 0 for q in self.inputs}, **self._assign_async_inactive({q: 0 for q in self.inputs})}
        for p in self.async_pins:
            hits = [level for level in (0, 1)
                    if any(e is not None and e({**quiet, p: level}) for e in (self.clear, self.preset))]
            if len(hits) != 1:
                raise CellError(f"{self.name}: {p} has no one asserted level ({hits})")
            out.append((p, hits[0]))
        return out

    def pulse_side_states(self, pin: str, level: int) -> list[State]:
        """The states from which a pulse of `pin` to `level` and back leaves the outputs changed: the
        pin at the other level, and the stored bit after the pulse, known from the function, unlike the
        stored bit before. A pulse whose forced value is lost when the pin returns (an open latch that
        follows D again, or a preset whose clear takes over) leaves the stored bit as it was, so such a
        state is no side state."""
        i = self.inputs.index(pin)
        out = []
        for s in self.states():
            if s.vector[i] == level:
                continue
            during = tuple(level if k == i else b for k, b in enumerate(s.vector))
            q1 = self.next_stored(s.vector, during, s.stored)
            q2 = self.next_stored(during, s.vector, q1)
            if q2 is None or q2 == s.stored:
                continue
            if self.output_levels(q2, s.vector) != self.output_levels(s.stored, s.vector):
                out.append(s)
        return out


def cells_file():
    """The package's cells file, data/cells/sg13g2.toml (importlib.resources)."""
    return resources.files("inputleaksheet").joinpath("data", "cells", "sg13g2.toml")


def load_cells(path=None, kit: kitmod.Kit | None = None) -> dict[str, CellFunction]:
    """Read a cells file (default: the package's); with a kit, check each cell's pins against its
    subckt and LEF."""
    if path is None:
        path = cells_file()
    elif isinstance(path, (str, os.PathLike)):
        path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as e:
        raise CellError(f"cells file {path} is missing") from e
    except tomllib.TOMLDecodeError as e:
        raise CellError(f"cells file {path} does not parse: {e}") from e
    out = {}
    for name, spec in data.items():
        if not isinstance(spec, dict):
            raise CellError(f"{path}: {name} is not a table")
        if kit is not None:
            sub = kitmod.read_subckt(kit.stdcell_spice, name)
            macro = kitmod.read_lef_macro(kit.lef, name)
            ports = sub.ports
            if set(macro.pins) != set(ports):
                raise CellError(f"{name}: LEF pins {sorted(macro.pins)} differ from subckt ports {sorted(ports)}")
        else:
            ports = spec.get("ports")
            if ports is None:
                raise CellError(f"{name}: no kit to read ports from")
            spec = {k: v for k, v in spec.items() if k != "ports"}
        cf = CellFunction(name, spec, ports)
        if kit is not None:
            for p in cf.outputs:
                if macro.pins[p] != "OUTPUT":
                    raise CellError(f"{name}: {p} is {macro.pins[p]} in the LEF, not OUTPUT")
            for p in cf.inputs:
                if macro.pins[p] != "INPUT":
                    raise CellError(f"{name}: {p} is {macro.pins[p]} in the LEF, not INPUT")
        out[name] = cf
    return out
