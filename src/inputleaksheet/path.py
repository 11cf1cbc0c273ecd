"""The timed path: a path of written cells timed in OpenSTA on the merged library, against the same
mapped netlist in ngspice on the kit's subckts.

map_design runs synth/map_regs.ys (yosys dfflibmap) on tests/cases/regs.v with the library and writes
the mapped netlist. Its path: the rising edge of clk, q_ff[0]_reg (sg13g2_dfrbpq_1) CLK to Q, the net
q_ff[0], q_lat_reg (sg13g2_dlhq_1) D to Q with the latch held open (en at 1), the port q_lat. The
arrival at q_lat is for its rising edge: q_ff[0] rises at the clock edge (d[0] at 1), and D to Q is
positive_unate.

How OpenSTA times through the latch. OpenSTA 3.1.0 gives a latch's D to Q arc the role "Latch D to Q"
(report_dcalc prints "Arc type: Latch D to Q"). Whether an arrival passes that arc depends on the
latch's enable (OpenSTA's search/Latches.cc: latchDtoQEnable, latchOutArrival). A constant 1 on the
enable (set_case_analysis 1) makes the latch always open: Q's arrival is D's arrival plus the arc's
delay, with the data's clock, as through a combinational arc. With neither a constant nor a clock on
the enable, no arrival passes the latch: report_checks -rise_to q_lat prints "No paths found.". A clock
on the enable gives the same arrival by time borrowing, but the path then starts at the latch and the
flip-flop's stage is one line, "time given to startpoint". sta/timed_path.tcl so holds en at 1 with
set_case_analysis, as the deck holds it at VDD, and reports the whole path from clk.

The clock is propagated, so the slew at each CLK pin is the port's input transition (clk_slew_s),
as the deck's clock source drives the pins directly. Delay is from 50% to 50%, slew 20% to 80%
(the library's thresholds; the deck reads them from the library).

OpenSTA's slew at q_lat_reg/Q is the greater of the slews of the arcs into Q: D to Q at D's slew, and
GATE to Q at GATE's slew, 0 ps (en is a constant with no input transition). At 0.05 pF the second is
0.208566 ns against 0.208502 ns (tests/test_path.py). The arrival does not depend on it: q_lat ends
the path.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks
from . import kit as kitmod
from . import liberty as libmod
from . import measure
from .run import Deck

ROOT = Path.cwd()            # the project's root, where the commands run (as for spec/bounds.toml)
SCRIPT = ROOT / "synth" / "map_regs.ys"
TCL = ROOT / "sta" / "timed_path.tcl"
MAPPED_NAME = "regs_mapped.v"

TOP = "regs"
# the written cells dfflibmap maps regs onto: q_ff[2:0], q_lat (with the flip-flops, the path's two
# stages) and q_latn. Without one of them Yosys maps its register onto another cell with plain logic
# around it (assign statements), which OpenSTA cannot read, so such a library is refused before Yosys runs.
MAPPED_CELLS = ("sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")
CLK = "clk"                  # launches the path on its rising edge
RESET = "rst_n"              # low from t = 0, high from RESET_AT_S
OPEN = ("en",)               # latch enables held at 1 (q_lat_reg open)
END = "q_lat"                # the path's end
PATH_NETS = ("clk", "q_ff[0]", "q_lat")   # the nets of the path, in order: the deck measures each stage
HELD = {"en": 1, "en_n": 1, "d[0]": 1, "d[1]": 0, "d[2]": 0}
# en 1 holds q_lat_reg open; en_n 1 holds q_latn_reg closed; d[0] 1 makes q_ff[0] rise at the edge.

# Off the grid of the written tables: the clock's 0.15 ns lies between index_1 points 0.0966 ns and
# 0.174 ns; q_lat's 0.05 pF between index_2 points 0.039 pF and 0.0648 pF; the net q_ff[0] carries
# 0.02 pF plus the latch's D pin (0.0028 pF), between 0.0178 pF and 0.0234 pF.
CLK_SLEW_S = 0.15e-9
LOADS_F = {"q_ff[0]": 0.02e-12, "q_ff[1]": 0.02e-12, "q_ff[2]": 0.02e-12, "q_lat": 0.05e-12,
           "q_latn": 0.02e-12}

RESET_AT_S = 1e-9            # rst_n's rising ramp (decks.RAMP_S) starts here
EDGE_AT_S = 4e-9             # clk's ramp starts here: 3 ns after the reset is released
WINDOW_S = 4e-9              # after clk's ramp: the path's output settles within 1 ns
PATH_STEP = decks.ARC_STEP   # the arc decks' step control
PATH_TSTEP_S = 1e-12
PATH_TMAX_S = 10e-12         # the arrival at 10 ps, 602.454 ps, against 602.571 ps at 2.5 ps and 602.514 ps
                             # at 40 ps (clk 0.15 ns, LOADS_F, tt): within 0.12 ps, 0.02%
SETTLE_FRAC = 0.02           # each node of the path ends within 2% of VDD of the rail it reaches

STA_TIMEOUT_S = 120
YOSYS_TIMEOUT_S = 120
PS, FF = 1e-12, 1e-15        # sta/timed_path.tcl works in ps and fF (set_cmd_units)

# the written library's thresholds: 50% delay, 20-80% slew, slew_derate_from_library 1
LIBRARY_THRESHOLDS = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)


class PathError(Exception):
    """A timed path that cannot be mapped, timed or simulated; the message names the file or run."""


# ---------------------------------------------------------------- mapping

def missing_cells(cells) -> list[str]:
    """The cells of MAPPED_CELLS that are not among CELLS, in the order of MAPPED_CELLS."""
    have = set(cells)
    return [c for c in MAPPED_CELLS if c not in have]


def _quoted(path: Path) -> str:
    """A path as a Yosys script argument: in double quotes, so that a space does not split it. A path
    that holds a double quote or a line break is refused, not escaped."""
    text = str(path)
    if '"' in text or "\n" in text or "\r" in text:
        raise PathError(f"the path {text!r} holds a double quote or a line break, which a Yosys script "
                        f"cannot quote")
    return f'"{text}"'


def _script_copy(lib: Path, work: Path, out: Path, script: Path = SCRIPT) -> Path:
    """synth/map_regs.ys written into WORK: the design read from the project, dfflibmap on LIB, and a
    last line that writes the mapped netlist OUT."""
    try:
        text = script.read_text()
    except OSError as e:
        raise PathError(f"cannot read {script}: {e}") from None
    edits = ((r"^read_verilog (\S+)$", lambda m: f"read_verilog {_quoted(ROOT / m.group(1))}"),
             (r"^(debug dfflibmap -liberty) (\S+)$", lambda m: f"{m.group(1)} {_quoted(lib)}"))
    for pattern, repl in edits:
        text, n = re.subn(pattern, repl, text, flags=re.M)
        if n != 1:
            raise PathError(f"{script}: {n} lines match {pattern!r}, not one")
    path = work / "map_regs.ys"
    path.write_text(text.rstrip("\n") + f"\nwrite_verilog -noattr {_quoted(out)}\n")
    return path


def map_design(lib: Path, work: Path) -> Path:
    """yosys on a copy of synth/map_regs.ys in WORK with the library LIB: the mapped netlist
    WORK/regs_mapped.v. A yosys failure raises PathError with its error lines."""
    lib, work = Path(lib).resolve(), Path(work)
    if not lib.is_file():
        raise PathError(f"library {lib} is missing")
    if shutil.which("yosys") is None:
        raise PathError("yosys is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    out = work.resolve() / MAPPED_NAME
    out.unlink(missing_ok=True)
    script = _script_copy(lib, work, out)
    try:
        res = subprocess.run(["yosys", "-s", str(script.resolve())], cwd=work, capture_output=True, text=True,
                             timeout=YOSYS_TIMEOUT_S, env={**os.environ, "TMPDIR": str(work.resolve())})
    except subprocess.TimeoutExpired:
        raise PathError(f"yosys -s {script} ran past {YOSYS_TIMEOUT_S} s") from None
    log = res.stdout + res.stderr
    (work / "yosys.log").write_text(log)
    if res.returncode != 0 or not out.is_file():
        errs = [ln for ln in log.splitlines() if re.match(r"\s*error", ln, flags=re.I)]
        raise PathError(f"yosys -s {script} exited {res.returncode}: "
                        + ("\n".join(errs) or "\n".join(log.splitlines()[-10:])))
    return out


# ---------------------------------------------------------------- the mapped netlist

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str]     # pin -> net ('' when the pin is left open)


@dataclass
class Netlist:
    top: str
    inputs: list[str]        # bits, as q_ff[0]
    outputs: list[str]
    instances: list[Instance] = field(default_factory=list)


def _bits(decl: str, where: str) -> list[str]:
    m = re.fullmatch(r"(?:\[(\d+):(\d+)\]\s*)?([A-Za-z_][\w$]*)", decl.strip())
    if not m:
        raise PathError(f"{where}: cannot read the port declaration {decl.strip()!r}")
    if m.group(1) is None:
        return [m.group(3)]
    hi, lo = int(m.group(1)), int(m.group(2))
    step = -1 if hi >= lo else 1
    return [f"{m.group(3)}[{i}]" for i in range(hi, lo + step, step)][::-1]


def read_netlist(path: Path) -> Netlist:
    """The mapped netlist that yosys write_verilog -noattr writes: one module, its ports bit by bit, and
    its cell instances with named connections to single bits. Anything else is a PathError."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise PathError(f"cannot read the netlist {path}: {e}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(mods) != 1:
        raise PathError(f"{path}: {len(mods)} modules, not one")
    top, _, body = mods[0]
    net = Netlist(top, [], [])
    for stmt in (s.strip() for s in body.split(";")):
        if not stmt:
            continue
        word = stmt.split()[0]
        if word in ("input", "output"):
            (net.inputs if word == "input" else net.outputs).extend(_bits(stmt[len(word):], str(path)))
        elif word == "wire":
            continue
        else:
            m = re.fullmatch(r"(\S+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", stmt, flags=re.S)
            if not m:
                raise PathError(f"{path}: cannot read the statement {' '.join(stmt.split())!r}")
            pins = {}
            for conn in (c.strip() for c in m.group(3).split(",")):
                c = re.fullmatch(r"\.(\w+)\(\s*(\\\S+\s|[A-Za-z_][\w$]*(?:\s*\[\d+\])?)?\s*\)", conn)
                if not c:
                    raise PathError(f"{path}: instance {m.group(2)}: cannot read the connection {conn!r}")
                pins[c.group(1)] = re.sub(r"\s+", "", (c.group(2) or "").lstrip("\\"))
            net.instances.append(Instance(m.group(1), m.group(2).lstrip("\\"), pins))
    if not net.instances:
        raise PathError(f"{path}: module {top} holds no cell instance")
    return net


def node(net: str) -> str:
    """The deck's node of a net: q_ff[0] -> q_ff_0."""
    return re.sub(r"[^a-z0-9_]", "_", net.lower().replace("]", ""))


# ---------------------------------------------------------------- OpenSTA

def _point(m: re.Match) -> dict:
    nums = [float(x) for x in m.group(1).split()]
    cap = nums[0] * FF if len(nums) == 4 else None
    slew, delay, time = (x * PS for x in nums[-3:])
    return {"pin": m.group(3), "what": m.group(4), "edge": "rise" if m.group(2) == "^" else "fall",
            "cap_F": cap, "slew_s": slew, "delay_s": delay, "time_s": time}


_POINT = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\((.+)\)\s*$")


def parse_report(text: str, end: str = END, source: str = "report") -> dict:
    """OpenSTA's report_checks (fields slew, cap, input_pins; times in ps, capacitances in fF) as
    numbers in s and F: the arrival at END, the path's points and its stages (a cell's input pin to its
    output pin: input slew, load, delay, output slew). A report that does not give them is a PathError
    naming SOURCE; never a zero."""
    if "No paths found." in text:
        raise PathError(f"{source}: OpenSTA found no path to {end}")
    head = re.search(r"^Startpoint: (\S+) \((.*)\)$\n^Endpoint: (\S+) \((.*)\)$", text, flags=re.M)
    if not head:
        raise PathError(f"{source}: no Startpoint and Endpoint lines")
    if head.group(3) != end or not head.group(4).startswith("output port"):
        raise PathError(f"{source}: the path ends at {head.group(3)} ({head.group(4)}), not the output port {end}")
    arr = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", text, flags=re.M)
    if not arr:
        raise PathError(f"{source}: no data arrival time")
    section = text[head.end():arr.start()]
    if not re.search(r"clock \S+ \(rise edge\)", section):
        raise PathError(f"{source}: the path is not launched by a rising clock edge")
    points = [_point(m) for m in (_POINT.match(ln) for ln in section.splitlines()) if m]
    if not points:
        raise PathError(f"{source}: no pin lines before the data arrival time")
    arrival = float(arr.group(1)) * PS
    last = points[-1]
    if last["pin"] != end or last["what"] != "out":
        raise PathError(f"{source}: the last pin is {last['pin']} ({last['what']}), not {end} (out)")
    if last["edge"] != "rise":
        raise PathError(f"{source}: {end} falls on this path; the timed path is for its rising edge")
    if abs(last["time_s"] - arrival) > 1e-3 * PS:
        raise PathError(f"{source}: the data arrival time {arrival / PS:g} ps is not {end}'s time "
                        f"{last['time_s'] / PS:g} ps")
    stages = []
    for prev, p in zip(points, points[1:]):
        if p["cap_F"] is None or p["what"] in ("in", "out") or "/" not in p["pin"]:
            continue
        inst, pin = p["pin"].rsplit("/", 1)
        if "/" not in prev["pin"] or prev["pin"].rsplit("/", 1)[0] != inst:
            raise PathError(f"{source}: the output pin {p['pin']} does not follow an input pin of {inst}")
        stages.append({"inst": inst, "cell": p["what"], "from": prev["pin"].rsplit("/", 1)[1], "to": pin,
                       "in_edge": prev["edge"], "edge": p["edge"], "in_slew_s": prev["slew_s"],
                       "load_F": p["cap_F"], "delay_s": p["delay_s"], "slew_s": p["slew_s"]})
    if not stages:
        raise PathError(f"{source}: no cell stage on the path")
    total = sum(p["delay_s"] for p in points)
    if abs(total - arrival) > 1e-3 * PS * len(points):
        raise PathError(f"{source}: the delays add up to {total / PS:g} ps, not the arrival {arrival / PS:g} ps")
    return {"arrival_s": arrival, "startpoint": head.group(1), "endpoint": head.group(3),
            "points": points, "stages": stages}


def _check_loads(loads_F: dict, where: str) -> None:
    if not loads_F or END not in loads_F:
        raise PathError(f"{where}: no load on the path's end {END}")
    for p, c in loads_F.items():
        if not (isinstance(c, (int, float)) and math.isfinite(c) and c > 0):
            raise PathError(f"{where}: the load on {p} is {c!r}, not a capacitance above 0 F")


def _check_slew(clk_slew_s: float, where: str) -> None:
    if not (isinstance(clk_slew_s, (int, float)) and math.isfinite(clk_slew_s) and clk_slew_s > 0):
        raise PathError(f"{where}: the clock slew {clk_slew_s!r} is not a time above 0 s")


def sta_arrival(lib: Path, netlist: Path, work: Path, clk_slew_s: float, loads_F: dict[str, float]) -> dict:
    """OpenSTA (sta/timed_path.tcl) on the mapped netlist and the library: the arrival (s) at q_lat for
    its rising edge launched by a rising clk, with the path's points and stages as parse_report gives
    them; the report is kept in WORK/timed_path.rpt."""
    lib, netlist, work = Path(lib).resolve(), Path(netlist).resolve(), Path(work)
    for what, p in (("library", lib), ("netlist", netlist), ("script", TCL)):
        if not p.is_file():
            raise PathError(f"{what} {p} is missing")
    _check_slew(clk_slew_s, "sta")
    _check_loads(loads_F, "sta")
    if shutil.which("sta") is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "LIB": str(lib), "NETLIST": str(netlist), "TOP": TOP, "CLK": CLK, "END": END,
           "CLK_SLEW": f"{clk_slew_s / PS:.9g}", "OPEN": " ".join(OPEN),
           "LOADS": " ".join(f"{p} {c / FF:.9g}" for p, c in loads_F.items())}
    try:
        res = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], cwd=work, env=env,
                             capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta {TCL.name} ran past {STA_TIMEOUT_S} s") from None
    rpt = work / "timed_path.rpt"
    rpt.write_text(res.stdout + res.stderr)
    bad = [ln for ln in (res.stdout + res.stderr).splitlines() if re.match(r"(Error|Warning)\b", ln)]
    if res.returncode != 0 or bad:
        raise PathError(f"sta {TCL.name} on {lib.name} and {netlist.name} exited {res.returncode}: "
                        + ("\n".join(bad) or "\n".join(res.stdout.splitlines()[-10:])))
    out = parse_report(res.stdout, END, str(rpt))
    out["report"] = rpt
    return out


# ---------------------------------------------------------------- ngspice

def _levels(netlist: Netlist, where: str) -> None:
    known = {CLK, RESET, *HELD}
    lacks = sorted(set(netlist.inputs) - known)
    if lacks:
        raise PathError(f"{where}: no level for the inputs {', '.join(lacks)}")
    missing = sorted(known - set(netlist.inputs))
    if missing:
        raise PathError(f"{where}: no input port {', '.join(missing)}")
    for n in PATH_NETS:
        if n not in netlist.inputs + netlist.outputs:
            raise PathError(f"{where}: the path's net {n} is no port")


def path_deck(corner: decks.Corner, netlist: Path, clk_slew_s: float, loads_F: dict[str, float],
              th: measure.Thresholds = LIBRARY_THRESHOLDS) -> tuple[Deck, dict]:
    """The deck of the timed path (data/decks/path.sp): the mapped netlist's instances on the kit's
    subckts, the inputs' sources, a capacitor on each loaded output port."""
    net = read_netlist(netlist)
    where = str(netlist)
    _check_slew(clk_slew_s, where)
    _check_loads(loads_F, where)
    _levels(net, where)
    extra = sorted(set(loads_F) - set(net.outputs))
    if extra:
        raise PathError(f"{where}: loads on {', '.join(extra)}, which are no output ports")
    nets = sorted({*net.inputs, *net.outputs, *(n for i in net.instances for n in i.pins.values() if n)})
    nodes = {n: node(n) for n in nets}
    if len(set(nodes.values())) != len(nodes) or {"vdd", "vss", "0"} & set(nodes.values()):
        raise PathError(f"{where}: two nets, or a net and a supply, share a node name")
    vdd = corner.vdd
    ramp = th.ramp(clk_slew_s, "rise")
    f = decks.fmt
    sources = [f"VP_{nodes[CLK]} {nodes[CLK]} 0 pwl(0 0 {f(EDGE_AT_S)} 0 {f(EDGE_AT_S + ramp)} {f(vdd)})",
               f"VP_{nodes[RESET]} {nodes[RESET]} 0 pwl(0 0 {f(RESET_AT_S)} 0 "
               f"{f(RESET_AT_S + decks.RAMP_S)} {f(vdd)})"]
    sources += [f"VP_{nodes[p]} {nodes[p]} 0 {f(HELD[p] * vdd)}" for p in net.inputs if p in HELD]
    lines = []
    for k, inst in enumerate(net.instances):
        try:
            sub = kitmod.read_subckt(corner.kit.stdcell_spice, inst.cell)
        except (kitmod.KitError, OSError) as e:
            raise PathError(f"{where}: instance {inst.name}: {e}") from None
        ports = []
        for p in sub.ports:
            if p in ("VDD", "VSS"):
                ports.append(p.lower())
            elif inst.pins.get(p):
                ports.append(nodes[inst.pins[p]])
            elif p in inst.pins:
                ports.append(f"nc_{k}_{p.lower()}")     # a pin the netlist leaves open
            else:
                raise PathError(f"{where}: instance {inst.name} ({inst.cell}) does not connect pin {p}")
        extra_pins = sorted(set(inst.pins) - set(sub.ports))
        if extra_pins:
            raise PathError(f"{where}: instance {inst.name}: {inst.cell} has no pin {', '.join(extra_pins)}")
        lines.append(f"* {inst.name}\nX{k} {' '.join(ports)} {inst.cell}")
    caps = [f"CL_{nodes[p]} {nodes[p]} 0 {f(c)}" for p, c in loads_F.items()]
    saves = [f"v({nodes[n]})" for n in PATH_NETS]
    tstop = float(f(EDGE_AT_S + ramp + WINDOW_S))
    held = ", ".join(f"{p} {HELD[p]}" for p in net.inputs if p in HELD)
    text = decks.template("path.sp").format(
        path=" -> ".join(PATH_NETS), corner=corner.name, design=Path(netlist).name, reset=RESET,
        reset_ns=f(RESET_AT_S * 1e9), clk=CLK, edge_ns=f(EDGE_AT_S * 1e9), slew_ns=f(clk_slew_s * 1e9),
        ramp_ns=f(ramp * 1e9), held=held, loads=", ".join(f"{p} {f(c * 1e12)} pF" for p, c in loads_F.items()),
        section=corner.section, netlist=corner.kit.stdcell_spice.name, temp=f(corner.temp), step=PATH_STEP,
        vdd=f(vdd), sources="\n".join(sources), instances="\n".join(lines), caps="\n".join(caps),
        saves=" ".join(saves), tstep=f(PATH_TSTEP_S), tstop=f(tstop), tmax=f(PATH_TMAX_S))
    deck = Deck(text, f"timed path {' -> '.join(PATH_NETS)} clk slew {f(clk_slew_s * 1e9)} ns",
                ["time"] + saves, tstop=tstop, kind="path")
    return deck, {"edge": EDGE_AT_S, "ramp": ramp, "tstop": tstop, "vectors": dict(zip(PATH_NETS, saves))}


def spice_arrival(runner, corner: decks.Corner, netlist: Path, clk_slew_s: float, loads_F: dict[str, float],
                  th: measure.Thresholds = LIBRARY_THRESHOLDS) -> dict:
    """ngspice on the mapped netlist (path_deck, through the runner): the arrival (s) from clk's
    crossing of the input threshold to q_lat's crossing of the output threshold, and each stage's delay
    and output slew. Each node of the path must start within 10% of VDD of 0 V at the edge and end
    within SETTLE_FRAC of VDD."""
    deck, info = path_deck(corner, netlist, clk_slew_s, loads_F, th)
    plot = runner.run(deck)[0]
    t = plot["time"]
    vdd = corner.vdd
    v = {n: plot[info["vectors"][n]] for n in PATH_NETS}
    for n in PATH_NETS[1:]:
        before = float(np.interp(info["edge"], t, v[n]))
        if abs(before) > 0.1 * vdd:
            raise PathError(f"{deck.label}: {n} is at {before:.4f} V at the clock edge, not within 10% of 0 V")
        if abs(v[n][-1] - vdd) > SETTLE_FRAC * vdd:
            raise PathError(f"{deck.label}: {n} ends at {v[n][-1]:.4f} V, not within {SETTLE_FRAC:.0%} of "
                            f"{vdd:g} V")
    try:
        t_in = {n: measure.crossing(t, v[n], th.input_rise * vdd, "rise", info["edge"]) for n in PATH_NETS}
        t_out = {n: measure.crossing(t, v[n], th.output_rise * vdd, "rise", info["edge"]) for n in PATH_NETS[1:]}
        slew = {n: (measure.crossing(t, v[n], th.slew_upper_rise * vdd, "rise", info["edge"])
                    - measure.crossing(t, v[n], th.slew_lower_rise * vdd, "rise", info["edge"])) / th.derate
                for n in PATH_NETS}
    except measure.MeasureError as e:
        raise PathError(f"{deck.label}: {e}") from None
    stages = [{"from": a, "to": b, "delay_s": t_out[b] - t_in[a], "slew_s": slew[b]}
              for a, b in zip(PATH_NETS, PATH_NETS[1:])]
    return {"arrival_s": t_out[END] - t_in[CLK], "stages": stages, "clk_slew_s": slew[CLK], "label": deck.label}


# ---------------------------------------------------------------- the check

@dataclass
class PathResult:
    sta_s: float             # OpenSTA's arrival at q_lat
    spice_s: float           # ngspice's arrival at q_lat
    error: float             # (sta - spice) / spice
    rel: float               # the bound on |error|
    passed: bool
    sta: dict = field(repr=False)
    spice: dict = field(repr=False)
    lines: list[str] = field(repr=False, default_factory=list)   # a short Markdown report, no heading


def judge(sta_s: float, spice_s: float, rel: float) -> tuple[float, bool]:
    """The error of OpenSTA's arrival against ngspice's, (sta - spice) / spice, and whether it passes:
    |sta - spice| <= rel * |spice|."""
    for what, x in (("OpenSTA's arrival", sta_s), ("ngspice's arrival", spice_s), ("the bound rel", rel)):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x > 0):
            raise PathError(f"{what} {x!r} is not a number above 0")
    return (sta_s - spice_s) / spice_s, abs(sta_s - spice_s) <= rel * abs(spice_s)


def _ns(x: float) -> str:
    return f"{x * 1e9:.4f}"


def timed_path(lib: Path, work: Path, runner, corner: decks.Corner, clk_slew_s: float,
               loads_F: dict[str, float], rel: float) -> PathResult:
    """The path of the mapped design timed in OpenSTA on LIB and simulated in ngspice: it passes when
    |sta - spice| <= rel * |spice| (spec/bounds.toml [timed_path] rel)."""
    if not (isinstance(rel, (int, float)) and math.isfinite(rel) and rel > 0):
        raise PathError(f"the bound rel {rel!r} is not a number above 0")
    lib = Path(lib)
    if not lib.is_file():
        raise PathError(f"library {lib} is missing")
    try:
        library = libmod.read(lib)
        th = libmod.thresholds(list(library.attributes))
    except libmod.LibertyError as e:
        raise PathError(f"{lib}: {e}") from None
    lacks = missing_cells(str(c.args[0]).strip('"') for c in library.get_groups("cell") if c.args)
    if lacks:
        raise PathError(f"{lib} lacks {', '.join(lacks)}; the timed path needs {', '.join(MAPPED_CELLS)}")
    work = Path(work)
    netlist = map_design(lib, work)
    sta = sta_arrival(lib, netlist, work, clk_slew_s, loads_F)
    spice = spice_arrival(runner, corner, netlist, clk_slew_s, loads_F, th)
    arcs = [(s["from"], s["to"]) for s in sta["stages"]]
    if len(arcs) != len(PATH_NETS) - 1:
        raise PathError(f"{sta['report']}: OpenSTA's path has the stages {arcs}; the deck measures "
                        f"{len(PATH_NETS) - 1} ({' -> '.join(PATH_NETS)})")
    a, b = sta["arrival_s"], spice["arrival_s"]
    err, ok = judge(a, b, rel)
    lines = [f"Path at {corner.name}: {CLK} rising, " + ", ".join(f"{s['inst']} ({s['cell']}) {s['from']} to {s['to']}"
                                                 for s in sta["stages"])
             + f", {END} rising. Latch enable {', '.join(OPEN)} held at 1.",
             f"Clock slew {_ns(clk_slew_s)} ns (20-80%); loads: "
             + ", ".join(f"{p} {c * 1e12:g} pF" for p, c in loads_F.items()) + ".", "",
             "| stage | input slew (ns) | load (pF) | OpenSTA delay (ns) | OpenSTA slew (ns) "
             "| ngspice delay (ns) | ngspice slew (ns) |",
             "|---|---|---|---|---|---|---|"]
    for s, p in zip(sta["stages"], spice["stages"]):
        lines.append(f"| {s['cell']} {s['from']} to {s['to']} | {_ns(s['in_slew_s'])} | {s['load_F'] * 1e12:.6f} "
                     f"| {_ns(s['delay_s'])} | {_ns(s['slew_s'])} | {_ns(p['delay_s'])} | {_ns(p['slew_s'])} |")
    lines += ["", f"Arrival at {END}: OpenSTA {_ns(a)} ns, ngspice {_ns(b)} ns; error {err:+.2%} "
              f"(bound {rel:.0%}): {'pass' if ok else 'FAIL'}."]
    return PathResult(a, b, err, rel, ok, sta, spice, lines)
