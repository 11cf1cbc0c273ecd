"""Where the kit's files are, and what they say.

Reads the `.LIB` sections of cornerMOSlv.lib, the stdcell SPICE subckts, LEF sizes and pin directions,
and the shipped Liberty headers and cell groups (for comparison only: no shipped table value goes into
a written file).
"""
from __future__ import annotations

import os
import re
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


def shipped_liberty(kit: Kit, process: str, vdd: float, temp: float) -> Path:
    """The one shipped Liberty of a process, voltage and temperature; none or two is an error."""
    word = PROCESS_WORDS.get(process)
    if word is None:
        raise KitError(f"the kit ships no Liberty for process {process!r}")
    hits = [p for w, v, t, p in shipped_liberties(kit)
            if w == word and abs(v - vdd) < 1e-6 and abs(t - temp) < 1e-6]
    if len(hits) != 1:
        have = ", ".join(p.name for *_, p in shipped_liberties(kit)) or "none"
        raise KitError(f"{len(hits)} shipped Liberty files match {word} {vdd:.2f} V {temp:g} C "
                       f"(exactly one must); files: {have}")
    return hits[0]


def core_voltage(kit: Kit, process: str) -> float:
    """The process's core voltage: the lower of the shipped Liberty voltages of its process word."""
    word = PROCESS_WORDS.get(process)
    volts = sorted({v for w, v, t, p in shipped_liberties(kit) if w == word})
    if not volts:
        raise KitError(f"no shipped Liberty for process {process!r}: give --vdd")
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
    """The library group of a shipped Liberty with its attributes and templates, without cells."""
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
    head = text[:m.start()]
    body = []
    for cell in cells:
        cm = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text, flags=re.M)
        if not cm:
            raise KitError(f"{path}: no cell {cell}")
        body.append(_group_text(text, cm.start()))
    try:
        lib = parse_liberty(head + "\n".join(body) + "\n}\n")
    except Exception as e:
        raise KitError(f"{path}: does not parse: {e}") from e
    return {c: lib.get_group("cell", c) for c in cells}
