"""Where the kit's files are, and what they say.

Reads the `.LIB` sections of cornerMOSlv.lib, the PSP model cards that a section's subckts name, the
stdcell SPICE subckts, LEF sizes and pin directions, and the shipped Liberty headers and cell groups (for
comparison only: no shipped table value goes into a written file).
"""
from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("ihp-sg13g2",)

# Process word of a cornerMOSlv.lib section and of a shipped Liberty file name.
PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}


class KitError(Exception):
    """A kit file is missing, does not parse, or a lookup has no single answer."""


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path  # $PDK_ROOT/<name>

    @property
    def pdk_root(self) -> Path:
        return self.root.parent

    @property
    def ngspice_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def models_dir(self) -> Path:
        return self.ngspice_dir / "models"

    @property
    def corner_lib(self) -> Path:
        return self.models_dir / "cornerMOSlv.lib"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice_dir / ".spiceinit"

    @property
    def stdcell_spice(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    @property
    def lef(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

    @property
    def liberty_dir(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell" / "lib"

    def env(self) -> dict[str, str]:
        """Environment for every ngspice process: this kit, one thread."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.pdk_root)
        env["PDK"] = self.name
        env["OMP_NUM_THREADS"] = "1"
        return env


def open_kit(name: str, pdk_root: str | os.PathLike | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; kits known: {', '.join(KITS)}")
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds " + name)
    kit = Kit(name, Path(root) / name)
    for p in (kit.corner_lib, kit.spiceinit, kit.stdcell_spice, kit.lef, kit.liberty_dir):
        if not p.exists():
            raise KitError(f"kit {name}: missing {p}")
    return kit


# ---------------------------------------------------------------- model files

def corner_sections(corner_lib: Path) -> list[str]:
    """The `.LIB` section names of cornerMOSlv.lib, in file order."""
    try:
        text = Path(corner_lib).read_text()
    except OSError as e:
        raise KitError(f"cannot read {corner_lib}: {e}") from e
    names = re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, flags=re.I | re.M)
    if not names:
        raise KitError(f"{corner_lib}: no .LIB sections")
    return names


def section_text(corner_lib: Path, section: str) -> str:
    text = Path(corner_lib).read_text()
    m = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text, flags=re.I | re.M | re.S)
    if not m:
        raise KitError(f"{corner_lib}: no section {section!r}; sections: {', '.join(corner_sections(corner_lib))}")
    return m.group(1)


def check_section(kit: Kit, section: str) -> str:
    if section not in corner_sections(kit.corner_lib):
        raise KitError(f"{kit.corner_lib.name}: no section {section!r}; "
                       f"sections: {', '.join(corner_sections(kit.corner_lib))}")
    return section


def _includes(path: Path, text: str) -> list[Path]:
    out = []
    for m in re.finditer(r"^\s*\.include\s+['\"]?([^\s'\"]+)", text, flags=re.I | re.M):
        p = Path(m.group(1))
        out.append(p if p.is_absolute() else path.parent / p)
    return out


def model_files(kit: Kit, section: str) -> list[Path]:
    """cornerMOSlv.lib and every file its section includes, recursively, once each, in order."""
    seen: list[Path] = [kit.corner_lib]
    todo = _includes(kit.corner_lib, section_text(kit.corner_lib, section))
    while todo:
        p = todo.pop(0)
        if p in seen:
            continue
        if not p.exists():
            raise KitError(f"{section}: included file {p} is missing")
        seen.append(p)
        todo.extend(_includes(p, p.read_text(errors="replace")))
    return seen


def osdi_files(kit: Kit) -> list[Path]:
    """The OSDI binaries that the kit's .spiceinit loads."""
    out = []
    for m in re.finditer(r"^\s*osdi\s+'([^']+)'", kit.spiceinit.read_text(), flags=re.M):
        p = m.group(1).replace("$PDK_ROOT", str(kit.pdk_root)).replace("$PDK", kit.name)
        p = Path(p)
        if not p.exists():
            raise KitError(f".spiceinit loads {p}, which is missing")
        out.append(p)
    if not out:
        raise KitError(f"{kit.spiceinit}: loads no OSDI binary")
    return out


# ---------------------------------------------------------------- model cards and the PSP statement

# The PSP 103 parameters that set gate tunnelling current, as the kit's cards spell them: the switch,
# the oxide thicknesses of channel and overlaps, and the gate current coefficients and their temperature
# dependence.
GATE_CURRENT_PARAMS = ("swigate", "toxo", "toxovo", "toxovdo", "gcoo", "iginvlw", "igovw", "igovdw",
                       "stigo", "gc2o", "gc3o", "chibo")

_KEY = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*\Z")
_CLOSE = {"'": "'", '"': '"', "{": "}"}


@dataclass(frozen=True)
class ModelCard:
    name: str
    level: str               # the word after the name: psp103va, pspnqs103va
    type: int                # +1 NMOS, -1 PMOS
    params: dict[str, str]   # lower-case key -> value as read, quotes and their inner end spaces stripped
    path: Path
    line: int                # line of the .model


@dataclass(frozen=True)
class DeviceModel:
    subckt: str              # sg13_lv_nmos
    element: str             # Nsg13_lv_nmos
    card: ModelCard


def _read_lines(path: Path) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as e:
        raise KitError(f"cannot read {path}: {e}") from e


def _logical_lines(numbered: list[tuple[int, str]]) -> list[list[tuple[int, str]]]:
    """SPICE lines joined with their `+` continuations: each a list of (line number, text) parts.
    Comment and blank lines are dropped and do not break a continuation."""
    out: list[list[tuple[int, str]]] = []
    for n, raw in numbered:
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1].append((n, s[1:]))
        else:
            out.append([(n, s)])
    return out


def _tokens(path: Path, n: int, text: str) -> list[tuple[str, bool, int]]:
    """Words, '=' and quoted texts of one line as (text, quoted, line); `;` and ` $` start a comment."""
    out = []
    i = 0
    while i < len(text):
        c = text[i]
        if c.isspace():
            i += 1
        elif c == ";" or (c == "$" and (i == 0 or text[i - 1].isspace())):
            break
        elif c == "=":
            out.append(("=", False, n))
            i += 1
        elif c in _CLOSE:
            j = text.find(_CLOSE[c], i + 1)
            if j < 0:
                raise KitError(f"{path.name} line {n}: the quote {c} at column {i + 1} does not close "
                               f"({path})")
            out.append((text[i + 1:j], True, n))
            i = j + 1
        else:
            m = re.match(r"[^\s=;'\"{]+", text[i:])
            out.append((m.group(0), False, n))
            i += m.end()
    return out


def _card(path: Path, parts: list[tuple[int, str]]) -> ModelCard:
    line = parts[0][0]
    toks = [t for n, s in parts for t in _tokens(path, n, s)]
    where = f"{path.name} line {line}"
    if len(toks) < 2 or toks[1][1] or toks[1][0] == "=":
        raise KitError(f"{where}: .model without a card name ({path})")
    name = toks[1][0]
    if len(toks) < 3 or toks[2][1] or toks[2][0] == "=" or (len(toks) > 3 and toks[3][0] == "="
                                                           and not toks[3][1]):
        raise KitError(f"{where}: .model {name} has no level ({path})")
    level = toks[2][0]
    params: dict[str, str] = {}
    rest = toks[3:]
    i = 0
    while i < len(rest):
        key, eq, val = (rest[i:i + 3] + [("", False, rest[-1][2])] * 3)[:3]
        if (key[1] or not _KEY.match(key[0]) or eq[0] != "=" or eq[1]
                or (val[0] == "=" and not val[1]) or not val[0].strip()):
            raise KitError(f"{path.name} line {key[2]}: card {name}: {key[0]!r} is not key = value "
                           f"({path})")
        k = key[0].lower()
        if k in params:
            raise KitError(f"{path.name} line {key[2]}: card {name}: {k} given twice ({path})")
        params[k] = val[0].strip()
        i += 3
    if "type" not in params:
        raise KitError(f"{where}: card {name} has no type ({path})")
    try:
        tv = float(params["type"])
    except ValueError:
        tv = None
    if tv not in (1.0, -1.0):
        raise KitError(f"{where}: card {name}: type = {params['type']} is not +1 or -1 ({path})")
    if level.lower().startswith("psp") and "swigate" not in params:
        raise KitError(f"{where}: PSP card {name} has no swigate: its gate current is not stated "
                       f"({path})")
    return ModelCard(name, level, int(tv), params, Path(path), line)


def _cards_of_lines(path: Path, numbered: list[tuple[int, str]]) -> dict[str, ModelCard]:
    cards: dict[str, ModelCard] = {}
    for parts in _logical_lines(numbered):
        if parts[0][1].split()[0].lower() != ".model":
            continue
        card = _card(path, parts)
        key = card.name.lower()
        if key in cards:
            raise KitError(f"{path.name} line {card.line}: card {card.name} twice "
                           f"(first at line {cards[key].line}) ({path})")
        cards[key] = card
    return cards


def read_model_cards(path: Path) -> dict[str, ModelCard]:
    """Every `.model` card of a file, by lower-case name. A file without a card is an error."""
    path = Path(path)
    cards = _cards_of_lines(path, list(enumerate(_read_lines(path), start=1)))
    if not cards:
        raise KitError(f"{path}: no .model card")
    return cards


def _section_lines(kit: Kit, section: str, path: Path) -> list[tuple[int, str]]:
    """The numbered lines of a model file; of cornerMOSlv.lib, only those of the section."""
    lines = list(enumerate(_read_lines(path), start=1))
    if path != kit.corner_lib:
        return lines
    out, inside = [], False
    for n, s in lines:
        words = s.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            break
        elif inside:
            out.append((n, s))
    return out


def _cond(text: str) -> str:
    """The condition of a `.if`/`.elseif`, spaces out, outer parentheses off, lower case."""
    c = re.sub(r"\s+", "", text).lower()
    while c.startswith("(") and c.endswith(")"):
        depth = 0
        for i, ch in enumerate(c):
            depth += ch == "("
            depth -= ch == ")"
            if depth == 0 and i < len(c) - 1:
                return c
        c = c[1:-1]
    return c


def _subckt_cards(path: Path, numbered: list[tuple[int, str]]) -> dict[str, list[tuple[str, str, int]]]:
    """subckt -> [(element, card, line)] of the PSP element lines (N...) that rfmode = 0 selects."""
    logical = _logical_lines(numbered)
    heads = []                                   # (line, word, condition) of .if/.elseif/.else/.endif
    for parts in logical:
        words = parts[0][1].split(None, 1)
        w = words[0].lower()
        if w in (".if", ".elseif", ".else", ".endif"):
            c = _cond(" ".join(p for _, p in parts)[len(words[0]):])
            if w in (".if", ".elseif") and not c:
                raise KitError(f"{path.name} line {parts[0][0]}: {w} without a condition ({path})")
            heads.append((parts[0][0], w, c))
    # which .if chains test rfmode: the chain of each .if, by the line of its .if
    chains: dict[int, list[str]] = {}
    stack: list[int] = []
    for n, w, c in heads:
        if w == ".if":
            stack.append(n)
            chains[n] = [c]
        elif not stack:
            raise KitError(f"{path.name} line {n}: {w} without .if ({path})")
        elif w == ".elseif":
            chains[stack[-1]].append(c)
        elif w == ".endif":
            stack.pop()
    if stack:
        raise KitError(f"{path.name} line {stack[-1]}: .if without .endif ({path})")

    out: dict[str, list[tuple[str, str, int]]] = {}
    seen: dict[str, int] = {}                    # PSP element lines of each subckt, in any branch
    frames: list[tuple[bool, str]] = []          # (chain tests rfmode, condition of this branch or 'else')
    sub = None
    conds = {n: c for n, w, c in heads}
    for parts in logical:
        n = parts[0][0]
        words = parts[0][1].split(None, 1)
        w = words[0].lower()
        if w == ".if":
            frames.append((any(re.search(r"\brfmode\b", c) for c in chains[n]), conds[n]))
        elif w == ".elseif":
            frames[-1] = (frames[-1][0], conds[n])
        elif w == ".else":
            frames[-1] = (frames[-1][0], "else")
        elif w == ".endif":
            frames.pop()
        elif w == ".subckt":
            if sub is not None:
                raise KitError(f"{path.name} line {n}: .subckt inside subckt {sub} ({path})")
            name = words[1].split()[0] if len(words) > 1 else ""
            if not name:
                raise KitError(f"{path.name} line {n}: .subckt without a name ({path})")
            if name in out:
                raise KitError(f"{path.name} line {n}: subckt {name} twice ({path})")
            sub = name
            out[sub] = []
        elif w == ".ends":
            sub = None
        elif sub is not None and w[0] == "n":
            seen[sub] = seen.get(sub, 0) + 1
            if not all(c == "rfmode==0" for tests, c in frames if tests):
                continue
            toks = [t for m, s in parts for t in _tokens(path, m, s)]
            pos = []
            for i, t in enumerate(toks):
                if t[1] or t[0] == "=" or (i + 1 < len(toks) and toks[i + 1][0] == "="):
                    break
                pos.append(t[0])
            if len(pos) != 6:
                raise KitError(f"{path.name} line {n}: subckt {sub}: cannot read PSP element line "
                               f"{parts[0][1]!r}: it needs a name, d g s b and a card ({path})")
            out[sub].append((pos[0], pos[5], n))
    if sub is not None:
        raise KitError(f"{path.name}: subckt {sub} has no .ends ({path})")
    for s, els in out.items():
        if seen.get(s) and not els:
            raise KitError(f"{path.name}: subckt {s} has {seen[s]} PSP element lines and none in a "
                           f"branch whose condition is rfmode == 0 ({path})")
    return {s: els for s, els in out.items() if els}


def device_models(kit: Kit, section: str) -> dict[str, DeviceModel]:
    """Each subckt of the section's model files that holds PSP element lines, with the card its
    rfmode = 0 branch names. Two cards in that branch, or a card not in the model files, is an error."""
    files = model_files(kit, section)
    cards: dict[str, ModelCard] = {}
    subs: dict[str, tuple[Path, list[tuple[str, str, int]]]] = {}
    for p in files:
        numbered = _section_lines(kit, section, p)
        for key, card in _cards_of_lines(p, numbered).items():
            if key in cards:
                first = cards[key]
                raise KitError(f"{section}: card {card.name} twice: {first.path.name} line {first.line} "
                               f"and {p.name} line {card.line}")
            cards[key] = card
        for name, els in _subckt_cards(p, numbered).items():
            if name in subs:
                raise KitError(f"{section}: subckt {name} twice: in {subs[name][0].name} and {p.name}")
            subs[name] = (p, els)
    out = {}
    for name, (p, els) in subs.items():
        names = sorted({c.lower() for _, c, _ in els})
        if len(names) != 1:
            raise KitError(f"{p.name}: subckt {name}: its rfmode == 0 branch names {len(names)} cards "
                           f"({', '.join(names)}); it must name one")
        elements = sorted({e for e, _, _ in els})
        if len(elements) != 1:
            raise KitError(f"{p.name}: subckt {name}: its rfmode == 0 branch names elements "
                           f"{', '.join(elements)}; it must name one")
        element, card, line = els[0]
        if card.lower() not in cards:
            raise KitError(f"{p.name} line {line}: subckt {name} names card {card}, which is in none of "
                           f"the model files of {section}: {', '.join(f.name for f in files)}")
        out[name] = DeviceModel(name, element, cards[card.lower()])
    return out


def _psp_cards(kit: Kit, section: str, subckts) -> list[tuple[str, ModelCard]]:
    """(subckt, its PSP card) for each subckt named; a subckt without a PSP element in the section, or
    a card of another kind, is an error."""
    models = device_models(kit, section)
    out = []
    for name in subckts:
        dm = models.get(name)
        if dm is None:
            raise KitError(f"{section}: no subckt {name} with a PSP element; subckts: {', '.join(models)}")
        c = dm.card
        if not c.level.lower().startswith("psp"):
            raise KitError(f"{c.path.name} line {c.line}: card {c.name} is {c.level}, not a PSP card")
        out.append((name, c))
    return out


def psp_statement(kit: Kit, section: str, subckts=("sg13_lv_nmos", "sg13_lv_pmos")) -> list[str]:
    """One line a device: subckt, card, type, swigate and the gate current parameters as the card
    gives them, and the file and line of the card."""
    out = []
    for name, c in _psp_cards(kit, section, subckts):
        vals = []
        for k in GATE_CURRENT_PARAMS:
            v = c.params.get(k)
            v = "absent" if v is None else (f"'{v}'" if re.search(r"\s", v) else v)
            vals.append(f"{k}={v}")
        out.append(f"{name}: {c.name} type {c.type:+d} " + " ".join(vals) + f" ({c.path.name} line {c.line})")
    return out


def psp_table(kit: Kit, section: str, subckts=("sg13_lv_nmos", "sg13_lv_pmos")) -> list[list[str]]:
    """The PSP statement as a table: a header row (parameter, then each subckt and its card), then a
    row for type, each parameter of GATE_CURRENT_PARAMS as the card gives it ('absent' where it is
    not on the card), and the file and line of each card."""
    named = _psp_cards(kit, section, subckts)
    cards = [c for _, c in named]
    rows = [["parameter"] + [f"{n} ({c.name})" for n, c in named],
            ["type"] + [f"{c.type:+d}" for c in cards]]
    for k in GATE_CURRENT_PARAMS:
        rows.append([k] + [c.params.get(k, "absent") for c in cards])
    rows.append(["card at"] + [f"{c.path.name} line {c.line}" for c in cards])
    return rows


# ---------------------------------------------------------------- corners and shipped Liberty

def process_of_section(section: str) -> str:
    m = re.fullmatch(r"mos_(tt|ss|ff|sf|fs)", section)
    if not m:
        raise KitError(f"section {section!r} is not one of mos_tt, mos_ss, mos_ff, mos_sf, mos_fs")
    return m.group(1)


_LIB_NAME = re.compile(r"sg13g2_stdcell_(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C\.lib")


def shipped_liberties(kit: Kit) -> list[tuple[str, float, float, Path]]:
    """(process word, voltage V, temperature C, path) of each shipped stdcell Liberty file."""
    out = []
    for p in sorted(kit.liberty_dir.glob("*.lib")):
        m = _LIB_NAME.fullmatch(p.name)
        if not m:
            continue
        word, vi, vf, neg, t = m.groups()
        out.append((word, float(f"{vi}.{vf}"), (-1 if neg else 1) * float(t), p))
    return out


def shipped_corners(kit: Kit) -> list[tuple[str, float, float]]:
    """(process, voltage V, temperature C) of each shipped stdcell Liberty file, once each, in the
    order tt, ss, ff and then by voltage: the corners that can be characterised."""
    process_of_word = {w: p for p, w in PROCESS_WORDS.items()}
    found = {(process_of_word[w], v, t) for w, v, t, _ in shipped_liberties(kit) if w in process_of_word}
    order = list(PROCESS_WORDS)
    return sorted(found, key=lambda c: (order.index(c[0]), c[1], c[2]))


def _no_liberty(kit: Kit, asked: str) -> KitError:
    have = ", ".join(f"mos_{p} {v:.2f} V {t:g} C" for p, v, t in shipped_corners(kit)) or "none"
    return KitError(f"the kit ships no Liberty for {asked}; the corners are {have}")


def shipped_liberty(kit: Kit, process: str, vdd: float, temp: float) -> Path:
    """The one shipped Liberty of a process, voltage and temperature. None is an error that names
    the corners the kit ships a Liberty for; two is an error that names the files."""
    word = PROCESS_WORDS.get(process)
    if word is None:
        raise _no_liberty(kit, f"mos_{process}")
    hits = [p for w, v, t, p in shipped_liberties(kit)
            if w == word and abs(v - vdd) < 1e-6 and abs(t - temp) < 1e-6]
    if not hits:
        raise _no_liberty(kit, f"mos_{process} at {vdd:.2f} V {temp:g} C")
    if len(hits) != 1:
        raise KitError(f"{len(hits)} shipped Liberty files match {word} {vdd:.2f} V {temp:g} C "
                       f"(exactly one must): {', '.join(p.name for p in hits)}")
    return hits[0]


def core_voltage(kit: Kit, process: str) -> float:
    """The process's core voltage: the lower of the shipped Liberty voltages of its process word."""
    volts = sorted({v for p, v, t in shipped_corners(kit) if p == process})
    if not volts:
        raise _no_liberty(kit, f"mos_{process}")
    return volts[0]


def corner_name(process: str, vdd: float, temp: float) -> str:
    v = f"{vdd:.2f}".replace(".", "p")
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{v}V_{t}C"


# ---------------------------------------------------------------- netlists and LEF

@dataclass
class Device:
    name: str
    nets: list[str]          # d g s b
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)

    @property
    def internal_nets(self) -> list[str]:
        seen = []
        for d in self.devices:
            for n in d.nets:
                if n not in self.ports and n not in seen:
                    seen.append(n)
        return seen


def read_subckt(path: Path, cell: str) -> Subckt:
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    sub = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            sub = Subckt(cell, [w for w in words[2:] if "=" not in w])
            continue
        if sub is None:
            continue
        if words[0].lower() == ".ends":
            if not sub.devices:
                raise KitError(f"{path}: subckt {cell} holds no device")
            return sub
        if words[0][0] in "Xx":
            nets = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(nets) != 5:
                raise KitError(f"{path}: {cell}: cannot read device line {line!r}")
            sub.devices.append(Device(words[0], nets[:4], nets[4], params))
        else:
            raise KitError(f"{path}: {cell}: unexpected line {line!r}")
    raise KitError(f"{path}: no complete subckt {cell}")


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict[str, str]     # name -> INPUT/OUTPUT/INOUT

    @property
    def area(self) -> float:
        return round(self.width * self.height, 6)


def read_lef_macro(path: Path, cell: str) -> Macro:
    text = Path(path).read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, flags=re.M | re.S)
    if not m:
        raise KitError(f"{path}: no MACRO {cell}")
    body = m.group(1)
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, flags=re.M)
    if not s:
        raise KitError(f"{path}: MACRO {cell} has no SIZE")
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, flags=re.M | re.S):
        d = re.search(r"DIRECTION (\w+)", pm.group(2))
        pins[pm.group(1)] = d.group(1) if d else "UNKNOWN"
    return Macro(cell, float(s.group(1)), float(s.group(2)), pins)


# ---------------------------------------------------------------- shipped Liberty (read for comparison)

def _group_text(text: str, start: int) -> str:
    depth = 0
    i = text.index("{", start)
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return text[start:j + 1]
    raise KitError("unbalanced braces in a Liberty group")


def liberty_header(path: Path):
    """The library group of a shipped Liberty with its attributes and templates, without cells; parsed
    once a file and kept (callers only read it), and parsed again when the file changes."""
    return _header_of(Path(path), file_sha256(path))


@functools.lru_cache(maxsize=16)
def _header_of(path: Path, digest: str):
    from liberty.parser import parse_liberty
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise KitError(f"cannot read {path}: {e}") from e
    m = re.search(r"^\s*cell\s*\(", text, flags=re.M)
    if not m or "library" not in text[:m.start()]:
        raise KitError(f"{path}: no library header before the first cell")
    try:
        return parse_liberty(text[:m.start()] + "}\n")
    except Exception as e:  # liberty-parser raises several types
        raise KitError(f"{path}: header does not parse: {e}") from e


def liberty_cells(path: Path, cells: list[str]):
    """Parsed cell groups of a shipped Liberty, by name; a missing cell is an error."""
    from liberty.parser import parse_liberty
    text = Path(path).read_text()
    m = re.search(r"^\s*cell\s*\(", text, flags=re.M)
    if not m:
        raise KitError(f"{path}: no cell group")
    body = []
    for cell in cells:
        cm = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, flags=re.M)
        if not cm:
            raise KitError(f"{path}: no cell {cell}")
        body.append(_group_text(text, cm.start()))

    # parse the cell groups alone: the header is liberty_header's, parsed once a file
    try:
        lib = parse_liberty("library (cells) {\n" + "\n".join(body) + "\n}\n")
    except Exception as e:
        raise KitError(f"{path}: does not parse: {e}") from e
    return {c: lib.get_group("cell", c) for c in cells}


@dataclass(frozen=True)
class Grid:
    """The index values of a shipped timing table (index values only: no table value is taken), in
    the shipped file's time and capacitance units, and the template it names with its variables."""
    template: str
    variable_1: str
    variable_2: str | None             # None for a one-axis table
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]


def _index_text(v) -> str | None:
    """An index attribute as the text of its numbers, or None when it is absent."""
    if v is None:
        return None
    return ",".join(str(x) for x in v) if isinstance(v, (list, tuple)) else str(v)


def _floats(text: str, where: str) -> tuple[float, ...]:
    try:
        out = tuple(float(x) for x in text.replace('"', "").split(","))
    except ValueError:
        raise KitError(f"{where}: index {text!r} is not a list of numbers") from None
    if len(out) < 2 or any(b <= a for a, b in zip(out, out[1:])):
        raise KitError(f"{where}: index {text!r} does not rise strictly over two or more points")
    return out


# ---------------------------------------------------------------- timing grids, kept in the build

# Shape of a kept entry: build/kit/<sha256 of the shipped Liberty>/<cell>.json. The tables of the cell
# and the templates they name, as the file writes them; shipped_grid judges them on every call.
KEPT_SCHEMA = 2
# the tables of a timing group whose grids are read: delays and slews, constraints and pulse widths
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                 "fall_constraint")
TABLE_FIELDS = ("pin", "related_pin", "timing_type", "table", "template", "index_1", "index_2")
TEMPLATE_FIELDS = ("variable_1", "variable_2", "index_1", "index_2")

_digests: dict[tuple, str] = {}
_timings: dict[tuple[str, str], dict] = {}


def file_sha256(path: Path) -> str:
    """sha256 of a file, computed again whenever its size, time or inode changes."""
    path = Path(path)
    try:
        st = path.stat()
        stamp = (str(path), st.st_dev, st.st_ino, st.st_size, st.st_mtime_ns)
        if stamp not in _digests:
            _digests[stamp] = hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as e:
        raise KitError(f"cannot read {path}: {e}") from e
    return _digests[stamp]


def _read_timing(path: Path, cell: str) -> dict:
    """The timing tables of a cell group (pin, related pin, timing type, table kind, template, own
    index texts) and the lu_table_template groups of the header that they name, parsed from the file."""
    g = liberty_cells(path, [cell])[cell]
    head = liberty_header(path)
    tables = []
    for p in g.get_groups("pin"):
        pin = str(p.args[0]).strip('"')
        for t in p.get_groups("timing"):
            rp = str(t["related_pin"]).strip('"') if t["related_pin"] is not None else None
            tt = str(t["timing_type"]).strip('"') if t["timing_type"] is not None else "combinational"
            for kind in TIMING_TABLES:
                for tab in t.get_groups(kind):
                    tables.append({"pin": pin, "related_pin": rp, "timing_type": tt, "table": kind,
                                   "template": str(tab.args[0]).strip('"'), "index_1": _index_text(tab["index_1"]),
                                   "index_2": _index_text(tab["index_2"])})
    named = {t["template"] for t in tables}
    templates: dict[str, list[dict]] = {}
    for x in head.get_groups("lu_table_template"):
        name = str(x.args[0]).strip('"')
        if name in named:
            templates.setdefault(name, []).append({
                "variable_1": _index_text(x["variable_1"]), "variable_2": _index_text(x["variable_2"]),
                "index_1": _index_text(x["index_1"]), "index_2": _index_text(x["index_2"])})
    return {"tables": tables, "templates": templates}


def _text_or_none(v) -> bool:
    return v is None or isinstance(v, str)


def _timing_shape(timing) -> bool:
    """A kept timing record has the fields _read_timing writes, each a text or absent."""
    if not (isinstance(timing, dict) and sorted(timing) == ["tables", "templates"]
            and isinstance(timing["tables"], list) and isinstance(timing["templates"], dict)):
        return False
    for t in timing["tables"]:
        if not (isinstance(t, dict) and sorted(t) == sorted(TABLE_FIELDS) and all(map(_text_or_none, t.values()))):
            return False
    for name, defs in timing["templates"].items():
        if not (isinstance(defs, list) and defs and all(
                isinstance(d, dict) and sorted(d) == sorted(TEMPLATE_FIELDS) and all(map(_text_or_none, d.values()))
                for d in defs)):
            return False
    return True


def _digest_of(timing: dict) -> str:
    return hashlib.sha256(json.dumps(timing, sort_keys=True).encode()).hexdigest()


def _kept_timing(entry: Path, digest: str, cell: str) -> dict | None:
    """The timing record of a kept entry, or None when it is missing, garbled or of another file."""
    try:
        data = json.loads(entry.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None
    if not (isinstance(data, dict) and data.get("schema") == KEPT_SCHEMA and data.get("sha256") == digest
            and data.get("cell") == cell and _timing_shape(data.get("timing"))
            and data.get("timing_sha256") == _digest_of(data["timing"])):
        return None
    return data["timing"]


def cell_timing(path: Path, cell: str, keep: Path | None = None) -> dict:
    """The timing tables and templates of a cell in a shipped Liberty (_read_timing), read once a
    process. With `keep` (a folder of the build) they are also kept in keep/<sha256 of the file>/<cell>.json
    and read from there by later processes. An entry that is garbled, or of another file, is read again
    from the kit and written anew."""
    path = Path(path)
    digest = file_sha256(path)
    if (digest, cell) in _timings:
        return _timings[(digest, cell)]
    entry = Path(keep) / digest / f"{cell}.json" if keep is not None else None
    timing = _kept_timing(entry, digest, cell) if entry is not None else None
    if timing is None:
        timing = _read_timing(path, cell)
        if entry is not None:
            text = json.dumps({"schema": KEPT_SCHEMA, "file": path.name, "sha256": digest, "cell": cell,
                               "timing": timing, "timing_sha256": _digest_of(timing)}, indent=1)
            try:
                entry.parent.mkdir(parents=True, exist_ok=True)
                tmp = entry.with_name(f".{entry.name}.{os.getpid()}.{threading.get_ident()}")
                tmp.write_text(text)
                os.replace(tmp, entry)
            except OSError as e:
                raise KitError(f"cannot keep the timing of {cell} from {path.name} in {entry}: {e}") from e
    _timings[(digest, cell)] = timing
    return timing


def shipped_grid(path: Path, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
                 keep: Path | None = None) -> Grid:
    """The grid of one table (cell_rise, cell_fall, rise_transition, fall_transition) of the shipped
    timing group of (pin, related_pin, timing_type): its own index_1/index_2 where it has them, else its
    template's. None or two such groups with different grids is an error. `keep`: as cell_timing."""
    return _shipped_grid(Path(path), cell, pin, related_pin, timing_type, table, keep, axes=2)


def shipped_grid1(path: Path, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
                  keep: Path | None = None) -> Grid:
    """The grid of a one-axis table of the shipped timing group of (pin, related_pin, timing_type), such
    as a min_pulse_width rise_constraint over the pin's own transition: index_1 from the table or its
    template, no second axis. A template or table with a second axis, none such group, or two with
    different grids is an error."""
    return _shipped_grid(Path(path), cell, pin, related_pin, timing_type, table, keep, axes=1)


def _shipped_grid(path: Path, cell: str, pin: str, related_pin: str, timing_type: str, table: str,
                  keep: Path | None, axes: int) -> Grid:
    timing = cell_timing(path, cell, keep)
    found = []
    for t in timing["tables"]:
        if (t["pin"], t["related_pin"], t["timing_type"], t["table"]) != (pin, related_pin, timing_type, table):
            continue
        name = t["template"]
        where = f"{path.name}: {cell} pin {pin} {table} related_pin {related_pin}"
        tmpl = timing["templates"].get(name, [])
        if len(tmpl) != 1:
            raise KitError(f"{where}: template {name} is defined {len(tmpl)} times")
        i1 = t["index_1"] if t["index_1"] is not None else tmpl[0]["index_1"]
        i2 = t["index_2"] if t["index_2"] is not None else tmpl[0]["index_2"]
        if axes == 1:
            if tmpl[0]["variable_2"] is not None or i2 is not None:
                raise KitError(f"{where}: template {name} has a second axis")
            if i1 is None or tmpl[0]["variable_1"] is None:
                raise KitError(f"{where}: no index_1 or variable_1")
            found.append(Grid(name, tmpl[0]["variable_1"], None, _floats(i1, where), ()))
            continue
        if i1 is None or i2 is None:
            raise KitError(f"{where}: no index_1 or index_2")
        found.append(Grid(name, tmpl[0]["variable_1"], tmpl[0]["variable_2"], _floats(i1, where), _floats(i2, where)))
    if not found:
        raise KitError(f"{path.name}: {cell} has no {table} for pin {pin} related_pin {related_pin} {timing_type}")
    if len(set(found)) != 1:
        raise KitError(f"{path.name}: {cell} pin {pin} related_pin {related_pin} {timing_type}: "
                       f"{len(set(found))} different grids of {table}")
    return found[0]
