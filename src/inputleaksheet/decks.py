"""Fills the deck templates (package data, data/decks/); one function per template.

Input edges are straight ramps of RAMP_S (0-100%), the ramp whose 20-80% time is the smallest input
slew of the kit's tables (18.6 ps); the steps of an initialising sequence are STEP_RAMPS ramp times
apart. Node names at the top level are the cell's port names in lower case; input sources are
VP_<pin>, so that no source name can meet VDD or VSS.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from . import cells as cellsmod
from . import kit as kitmod
from . import netlist
from .run import Deck

RAMP_S = 31e-12              # 0-100%; 20-80% is 18.6 ps
STEP_RAMPS = 64              # steps of an initialising sequence: 64 ramps (1.984 ns) apart
PINCAP_WINDOW_S = 2e-9       # settling after each pin-capacitance ramp
PINCAP_TMAX_S = 5e-12        # step cap at the first slew: the coarsest that moves C by under 1% against
                             # 1.25 ps (tests/test_second_sim.py)
PINCAP_RAMP_STEPS = 50       # the other slews: the step cap is the ramp over this count, the coarsest that
                             # moves C at the last slew by under 1% against four times finer (tests)
PINCAP_BASELINE_S = 0.2e-9   # before each ramp: the steady current taken off the pin current
PINCAP_LEAD_S = 0.3e-9       # from the .op of the side state (t = 0) to the rising ramp; longer than
                             # the baseline; 1 ns moves C by under 0.01% (tests/test_second_sim.py)
BANK_STATES = 16             # the most states in one bank .op deck: sg13g2_sdfbbp_1's bank deck run alone
                             # with `ngspice -b` at tt took 70.8 s CPU for 80 states, 3.66 s for 16
FIRST_HOLD_S = 320e-6        # first hold of settle.sp; 4 doublings reach 5.12 ms (tests/test_settle_holds.py)


def template(name: str) -> str:
    """The text of a deck template, read from the package's data with importlib.resources."""
    p = resources.files("inputleaksheet").joinpath("data", "decks", name)
    try:
        return p.read_text()
    except OSError as e:
        raise FileNotFoundError(f"deck template {name} is missing from the package: {e}") from e


@dataclass(frozen=True)
class Corner:
    """A corner, read once: its .LIB section, process word, VDD and temperature, and, each read on first
    use and kept, the shipped Liberty it maps to, that file's header, units and thresholds, the grid of
    each shipped timing table, the model cards of its section and the PSP statement. sim, lib, check and
    path take this record. With a build folder the timing tables read from the shipped Liberty are kept
    in build/kit under the sha256 of that file (kit.cell_timing), so a later command parses no cell."""
    kit: kitmod.Kit
    section: str       # mos_tt
    process: str       # tt
    vdd: float
    temp: float
    build: Path | None = field(default=None, compare=False)

    @property
    def name(self) -> str:
        return kitmod.corner_name(self.process, self.vdd, self.temp)

    @classmethod
    def of_record(cls, kit: kitmod.Kit, rec: dict, build: Path | None = None) -> "Corner":
        """The corner of a results-store record."""
        return cls(kit, rec["section"], rec["process"], rec["vdd_V"], rec["temp_C"], build)

    @functools.cached_property
    def shipped(self) -> Path:
        return kitmod.shipped_liberty(self.kit, self.process, self.vdd, self.temp)

    @functools.cached_property
    def header(self) -> list:
        """The header attributes of the shipped Liberty (liberty.header_from_shipped)."""
        from . import liberty as libmod
        return libmod.header_from_shipped(self.shipped, self.vdd, self.temp)

    @functools.cached_property
    def scales(self) -> dict[str, float]:
        from . import liberty as libmod
        return libmod.scales(self.header)

    @functools.cached_property
    def thresholds(self):
        """The trip points of the shipped header (measure.Thresholds), read, not assumed."""
        from . import liberty as libmod
        return libmod.thresholds(self.header)

    @functools.cached_property
    def devices(self) -> dict[str, kitmod.DeviceModel]:
        return kitmod.device_models(self.kit, self.section)

    @functools.cached_property
    def psp(self) -> list[list[str]]:
        return kitmod.psp_table(self.kit, self.section)

    def grid(self, cell: str, pin: str, related_pin: str, timing_type: str, table: str) -> kitmod.Grid:
        """The index values of a shipped timing table (kit.shipped_grid), the cell's tables kept in the
        build when the corner has one."""
        keep = Path(self.build) / "kit" if self.build is not None else None
        return kitmod.shipped_grid(self.shipped, cell, pin, related_pin, timing_type, table, keep)

    def grid1(self, cell: str, pin: str, related_pin: str, timing_type: str, table: str) -> kitmod.Grid:
        """The index values of a shipped one-axis table, such as a min_pulse_width constraint
        (kit.shipped_grid1)."""
        keep = Path(self.build) / "kit" if self.build is not None else None
        return kitmod.shipped_grid1(self.shipped, cell, pin, related_pin, timing_type, table, keep)


def corner(kit: kitmod.Kit, section: str, temp: float, vdd: float | None = None,
           build: Path | None = None) -> Corner:
    """The corner of a .LIB section at a temperature and VDD (default: the process's core voltage); the
    shipped Liberty is matched here, so a corner the kit ships none for fails before any deck."""
    section = kitmod.check_section(kit, section)
    process = kitmod.process_of_section(section)
    vdd = kitmod.core_voltage(kit, process) if vdd is None else vdd
    c = Corner(kit, section, process, vdd, temp, build)

    # match the shipped Liberty now, so that a corner without one fails before any deck
    c.shipped
    return c


def fmt(x: float) -> str:
    return f"{x:.9g}"


def pwl(levels: list[int], vdd: float, t_first: float, step: float, ramp: float) -> str:
    """A PWL source: levels[0] from t=0, then levels[k] reached by a ramp starting at t_first+(k-1)*step."""
    pts = [(0.0, levels[0] * vdd)]
    for k in range(1, len(levels)):
        t = t_first + (k - 1) * step
        pts.append((t, levels[k - 1] * vdd))
        pts.append((t + ramp, levels[k] * vdd))
    return "pwl(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts) + ")"


def node(pin: str) -> str:
    return pin.lower()


def source_name(pin: str) -> str:
    return f"VP_{pin}"


def _ports(sub: kitmod.Subckt) -> str:
    return " ".join(node(p) for p in sub.ports)


def _common(corner: Corner, cf: cellsmod.CellFunction) -> dict:
    return {"cell": cf.name, "corner": corner.name, "section": corner.section,
            "netlist": corner.kit.stdcell_spice.name, "temp": fmt(corner.temp), "vdd": fmt(corner.vdd)}


def sequence_times(nvectors: int) -> tuple[float, float, float]:
    """(first edge, step, end of the last ramp) of an initialising sequence of n vectors."""
    step = STEP_RAMPS * RAMP_S
    first = step
    end = first + (nvectors - 2) * step + RAMP_S
    return first, step, end


def saves(cf: cellsmod.CellFunction, sub: kitmod.Subckt) -> list[str]:
    out = ["i(VDD)"] + [f"i({source_name(p)})" for p in cf.inputs]
    out += [f"v({node(p)})" for p in cf.ports]
    out += [f"v(x1.{n})" for n in sub.internal_nets]
    return out


def settle_nodes(cf: cellsmod.CellFunction, sub: kitmod.Subckt) -> dict[str, str]:
    """The node voltages of a settle run that the settling rule judges: name -> raw vector.

    Every saved node of the cell but its inputs, which ideal sources hold.
    """
    out = {p.lower(): f"v({node(p)})" for p in cf.outputs}
    out.update({f"x1.{n}": f"v(x1.{n})" for n in sub.internal_nets})
    return out


def raw_name(save: str) -> str:
    return save.lower()


def _held(kind: str, corner: Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, state: cellsmod.State,
          hold_s: float, extra_saves: list[str]) -> tuple[Deck, dict]:
    seq = cf.init_sequence(state)
    first, step, end = sequence_times(len(seq))
    sources = [f"{source_name(p)} {node(p)} 0 "
               + pwl([v[i] for v in seq], corner.vdd, first, step, RAMP_S)
               for i, p in enumerate(cf.inputs)]
    sv = saves(cf, sub) + extra_saves
    tstop = float(fmt(end + hold_s))    # the stop time as the deck prints it
    text = template(f"{kind}.sp").format(
        **_common(corner, cf), when=state.when, hold_ns=fmt(hold_s * 1e9), sources="\n".join(sources),
        nodes=_ports(sub), saves=" ".join(sv), tstep=fmt(RAMP_S), tstop=fmt(tstop), tmax=fmt(hold_s / 100))
    # name a hold other than the first one on the progress line, so that a doubled hold reads as such
    label = f"{cf.name} state {state.hexcode} {kind}" + ("" if hold_s == FIRST_HOLD_S else f" (hold {fmt(hold_s * 1e6)} us)")
    deck = Deck(text, label, ["time"] + [raw_name(s) for s in sv], tstop=tstop, kind=kind)
    return deck, {"hold_start": end, "tstop": tstop}


def settle(corner: Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, state: cellsmod.State,
           hold_s: float) -> tuple[Deck, dict]:
    """The initialising sequence of a state, then its final input vector held for hold_s, on the kit's
    subckt as shipped (never the rewritten copy), with the currents of VDD, VSS and every input saved.

    check replay runs this deck for the state a written `when` names: after `sim` the cache holds it.
    """
    return _held("settle", corner, cf, sub, state, hold_s, ["i(VSS)"])


PSP_GATE_OPS = ("igs", "igd", "igb")


def op_saves(k: int, inst: str, element: str) -> dict[str, str]:
    """What `save` names for PSP's op variables igs, igd, igb of one transistor of instance X<k>: the
    element inside the kit's device subckt (Nsg13_lv_pmos) under the cell's instance (XP7)."""
    dev = f"n.x{k}.{inst.lower()}.{element.lower()}"
    return {v: f"@{dev}[{v}]" for v in PSP_GATE_OPS}


def op_vector(save: str) -> str:
    """The raw vector of a saved op variable."""
    return f"i({save})"


def probe_vector(k: int, inst: str, terminal: str) -> str:
    """The raw vector of a zero-volt source of the rewritten copy in instance X<k>."""
    return f"i(v.x{k}.{netlist.source_name(inst, terminal).lower()})"


def net_vector(k: int, net: str, sub: kitmod.Subckt) -> str:
    """The raw vector of a net of instance X<k>: a port is a top-level node, any other net an inner one."""
    if net.lower() in {p.lower() for p in sub.ports}:
        return f"v({net.lower()}_{k})"
    return f"v(x{k}.{net.lower()})"


def bank_op(corner: Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, states: list[cellsmod.State],
            nodesets: list[dict[str, float]], vdd: float | None = None,
            devices: dict[str, kitmod.DeviceModel] | None = None) -> Deck:
    """All states of a cell as separate instances, each with its own sources; one .op.

    With `devices` (kit.device_models of the corner's section) the instances are of the rewritten copy
    (netlist.probed_copy), included in the deck's text, and the deck saves every zero-volt source and
    PSP's igs, igd, igb of every transistor. Without, they are of the kit's subckt as shipped.
    nodesets[k] maps a node of state k ('q', 'x1.qint') to its voltage at the end of its settle run;
    at another VDD they scale with it.
    """
    vdd = corner.vdd if vdd is None else vdd
    scale = vdd / corner.vdd
    blocks = []
    for k, (s, ns) in enumerate(zip(states, nodesets)):
        lines = [f"* state {k}: {s.when}",
                 f"VDD_{k} vdd_{k} 0 {fmt(vdd)}",
                 f"VSS_{k} vss_{k} 0 0"]
        for p, b in zip(cf.inputs, s.vector):
            lines.append(f"{source_name(p)}_{k} {node(p)}_{k} 0 {fmt(b * vdd)}")
        nodes = " ".join(f"{node(p)}_{k}" if p not in ("VDD", "VSS") else f"{p.lower()}_{k}" for p in sub.ports)
        lines.append(f"X{k} {nodes} {cf.name}")
        lines += nodeset_lines(ns, lambda n, k=k: f"x{k}.{n[3:]}" if n.startswith("x1.") else f"{n}_{k}",
                               scale)
        blocks.append("\n".join(lines))
    needs = []
    for k in range(len(states)):
        needs += [f"i(vdd_{k})", f"i(vss_{k})"] + [f"i({source_name(p).lower()}_{k})" for p in cf.inputs]
        needs += [f"v({node(p)}_{k})" for p in cf.outputs]
    if devices is None:
        net_text, saves, what = f".include {corner.kit.stdcell_spice.name}", "", "the kit's subckt as shipped"
    else:
        net_text, what = netlist.probed_copy(sub), "the rewritten copy (zero-volt sources)"
        save_lines = ["save all"]
        for k in range(len(states)):
            ops = []
            for d in sub.devices:
                if d.model not in devices:
                    raise kitmod.KitError(f"{cf.name}: {d.name} is a {d.model}, which the model files of "
                                          f"{corner.section} do not define as a PSP device")
                ops += list(op_saves(k, d.name, devices[d.model].element).values())
                needs += [probe_vector(k, d.name, t) for t in netlist.PROBED]
                needs += [net_vector(k, n, sub) for n in d.nets]
            needs += [op_vector(s) for s in ops]
            save_lines += ["save " + " ".join(ops[i:i + 12]) for i in range(0, len(ops), 12)]
        saves = "\n".join(save_lines)
    fields = {**_common(corner, cf), "netlist": net_text}
    text = template("bank_op.sp").format(**fields, nstates=len(states), what=what, saves=saves,
                                         instances="\n\n".join(blocks))
    return Deck(text, f"{cf.name} bank .op ({len(states)} states)", sorted(set(needs)), kind="bank")


# ---------------------------------------------------------------- variation samples

# the kit's oxide-thickness multipliers of the PSP cards, set by .param after the .lib line
OXIDE_PARAMS = ("sg13g2_lv_nmos_toxo", "sg13g2_lv_nmos_toxovo", "sg13g2_lv_pmos_toxo", "sg13g2_lv_pmos_toxovo")


def oxide_nominal(corner: Corner) -> dict[str, float]:
    """The value each oxide multiplier takes in the corner's .LIB section, as its .param line sets it."""
    import re
    text = kitmod.section_text(corner.kit.corner_lib, corner.section)
    out = {}
    for name in OXIDE_PARAMS:
        m = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text, flags=re.M | re.I)
        if len(m) != 1:
            raise kitmod.KitError(f"{corner.kit.corner_lib.name}: section {corner.section} sets {name} {len(m)} times")
        out[name] = float(m[0])
    return out


@dataclass(frozen=True)
class Chunk:
    """A part of a sample deck: states of one cell, as instances of the kit's subckt, with their nodesets."""
    cf: cellsmod.CellFunction
    sub: kitmod.Subckt
    states: list
    nodesets: list


def sample(corner: Corner, chunks: list[Chunk], vdd: float, oxide: float, label: str) -> Deck:
    """One deck of a variation sample: every chunk a circuit of its own (a bank of at most BANK_STATES
    instances of the kit's subckt, nodesets scaled with VDD), at supply `vdd` and with the four oxide
    multipliers at `oxide` times their section's value, each solved by one .op, one plot a chunk.

    The chunks are circuits of their own because ngspice's nodeset loading costs the number of nodesets
    times the number of nodes at each iteration: a bank deck of sg13g2_sdfbbp_1 at tt run alone with
    `ngspice -b` took 56.5 s CPU for 80 states against 2.54 s for 16.
    """
    if not chunks:
        raise ValueError(f"{label}: a sample deck with no state")
    if not (vdd > 0 and oxide > 0):
        raise ValueError(f"{label}: VDD {vdd!r} V and oxide multiplier {oxide!r} must be above 0")
    params = [f".param {n} = {fmt(v * oxide)}" for n, v in oxide_nominal(corner).items()]
    parts, control = {}, []
    for k, c in enumerate(chunks):
        if len(c.states) > BANK_STATES:
            raise ValueError(f"{label}: a chunk of {len(c.states)} states; at most {BANK_STATES}")
        b = bank_op(corner, c.cf, c.sub, c.states, c.nodesets, vdd)
        net = b.text[:b.text.index(".control")]
        head = f".lib cornerMOSlv.lib {corner.section}\n"
        if net.count(head) != 1:
            raise ValueError(f"{label}: the bank deck has no single .lib line")
        net = net.replace(head, head + "\n".join(params) + "\n", 1)
        name = f"part{k}.cir"
        parts[name] = net + ".end\n"
        control += [f"source {name}", "op", "write out.raw"]
    text = "\n".join([f"* inputleaksheet sample: {label}, at {corner.name} with VDD {fmt(vdd)} V and oxide x{fmt(oxide)}",
                      f"* {len(chunks)} circuits, each a bank .op of one cell's states (part0.cir ...)",
                      ".control", "pre_set strict_errorhandling", "set num_threads=1", "set filetype=binary",
                      "set appendwrite", *control, ".endc", ".end", ""])
    return Deck(text, label, ["i(vdd_0)", "i(vss_0)"], plots=len(chunks), kind="sample", parts=parts)


def nodeset_lines(nodes: dict[str, float], name_of, scale: float = 1.0) -> list[str]:
    """`.nodeset` lines, six nodes a line; name_of maps a settle-run node name ('q', 'x1.qint') to the
    deck's node name."""
    sets = [f"v({name_of(n)})={fmt(v * scale)}" for n, v in nodes.items()]
    return [".nodeset " + " ".join(sets[i:i + 6]) for i in range(0, len(sets), 6)]


@dataclass(frozen=True)
class PinSlew:
    """One input slew of the pin-capacitance deck: the table's index value and the rail-to-rail times
    of the straight rising and falling ramps that give it (measure.Thresholds.ramp)."""
    slew_s: float
    ramp_rise_s: float
    ramp_fall_s: float


def pincap_step(k: int, ramp_s: float, tmax_s: float = PINCAP_TMAX_S, ramp_steps: int = PINCAP_RAMP_STEPS) -> float:
    """The step cap of the transient of slew k: tmax_s at the first slew; the rising ramp over ramp_steps
    at the others, where the first stage switches inside the ramp (design review, finding 16: the first
    slew's step on the slow ramps would triple the deck's cost)."""
    return tmax_s if k == 0 else float(fmt(ramp_s / ramp_steps))


def pincap(corner: Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, pin: str, state: cellsmod.State,
           nodes: dict[str, float], slews: list[PinSlew], tmax_s: float = PINCAP_TMAX_S,
           ramp_steps: int = PINCAP_RAMP_STEPS) -> tuple[Deck, list[dict]]:
    """The side state from its .op, then a rising and a falling ramp on `pin`: one transient a slew, the
    first slew's step at most tmax_s and the others' their ramp over ramp_steps (pincap_step).

    The inputs sit at the side state's vector from t = 0; `nodes` (the settle run's final node
    voltages of that state) set the outputs and inner nets for the .op, so each transient starts settled.
    """
    if PINCAP_LEAD_S <= PINCAP_BASELINE_S:
        raise ValueError(f"pincap lead {PINCAP_LEAD_S * 1e9:g} ns is not longer than the baseline before the "
                         f"ramp ({PINCAP_BASELINE_S * 1e9:g} ns)")
    if not slews or any(not (x.ramp_rise_s > 0 and x.ramp_fall_s > 0) for x in slews):
        raise ValueError(f"{cf.name} pin {pin}: slews {slews} are not a list of ramps above 0 s")
    need = set(settle_nodes(cf, sub))
    lacks = sorted(need - set(nodes))
    if lacks:
        raise ValueError(f"{cf.name} {state.when}: no settled voltage for {', '.join(lacks)}")
    i = cf.inputs.index(pin)
    if state.vector[i] != 0:
        raise ValueError(f"{cf.name} {state.when}: {pin} is high; a side state holds its pin low")
    v0, v1 = fmt(0.0), fmt(corner.vdd)

    # one transient a slew, each with its own ramps and step
    runs, waves = [], []
    for k, x in enumerate(slews):
        t_rise = PINCAP_LEAD_S
        t_fall = t_rise + x.ramp_rise_s + PINCAP_WINDOW_S
        tstop = float(fmt(t_fall + x.ramp_fall_s + PINCAP_WINDOW_S))    # as the deck prints it
        tmax = pincap_step(k, x.ramp_rise_s, tmax_s, ramp_steps)
        waves.append(f"0 {v0} {fmt(t_rise)} {v0} {fmt(t_rise + x.ramp_rise_s)} {v1} {fmt(t_fall)} {v1} "
                     f"{fmt(t_fall + x.ramp_fall_s)} {v0}")
        runs.append({"slew_s": x.slew_s, "t_rise": t_rise, "t_fall": t_fall, "tstop": tstop,
                     "ramp_rise": x.ramp_rise_s, "ramp_fall": x.ramp_fall_s, "tmax": tmax,
                     "window": PINCAP_WINDOW_S, "lead": PINCAP_LEAD_S, "baseline": PINCAP_BASELINE_S})
    sources = []
    for p, b in zip(cf.inputs, state.vector):
        src = f"pwl({waves[0]})" if p == pin else fmt(b * corner.vdd)
        sources.append(f"{source_name(p)} {node(p)} 0 {src}")
    sets = nodeset_lines({n: nodes[n] for n in settle_nodes(cf, sub)}, lambda n: n)
    sv = ["i(VDD)", f"i({source_name(pin)})"] + [f"v({node(p)})" for p in cf.inputs + cf.outputs]
    control = []
    for k, (r, wave) in enumerate(zip(runs, waves)):
        if k:
            control.append(f"alter @{source_name(pin)}[pwl] = [ {wave} ]")
        control += [f"tran {fmt(r['tmax'])} {fmt(r['tstop'])} 0 {fmt(r['tmax'])}", f"write out.raw {' '.join(sv)}"]
    described = ", ".join(f"{fmt(x.slew_s * 1e9)} ns ({fmt(x.ramp_rise_s * 1e12)} ps rail to rail, step at most "
                          f"{fmt(r['tmax'] * 1e12)} ps)" for x, r in zip(slews, runs))
    text = template("pincap.sp").format(
        **_common(corner, cf), pin=pin, when=state.when, lead_ns=fmt(PINCAP_LEAD_S * 1e9),
        window_ns=fmt(PINCAP_WINDOW_S * 1e9), slews=described, sources="\n".join(sources),
        nodesets="\n".join(sets), nodes=_ports(sub), saves=" ".join(sv), runs="\n".join(control))
    deck = Deck(text, f"{cf.name} pin {pin} side {state.hexcode} pincap", ["time"] + [raw_name(s) for s in sv],
                plots=len(runs), tstop=[r["tstop"] for r in runs], kind="pincap")
    return deck, runs


# ---------------------------------------------------------------- the switching cycle

CYCLE_HOLD_S = 1e-6          # each steady region of the cycle deck, at first; sim.cycle doubles it while
                             # a region's tunnelling current is off the bank .op's
CYCLE_HOLD_DOUBLINGS = 4     # at most this many doublings of the steady regions
CYCLE_REGIONS = ("OFF", "LH", "ON", "HL", "OFF")     # the paper's regions of a switching cycle


def gate_transistors(sub: kitmod.Subckt, pin: str) -> list[kitmod.Device]:
    """The transistors of the subckt whose gate is on the net of `pin`."""
    return [d for d in sub.devices if d.nets[netlist.TERMINALS.index("g")].lower() == pin.lower()]


def cycle(corner: Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, pin: str, state: cellsmod.State,
          nodes: dict[str, float], slew: PinSlew, hold_s: float = CYCLE_HOLD_S) -> tuple[Deck, dict]:
    """The rewritten copy of the cell from a side state's .op (`nodes`: its settle run's final voltages),
    `pin` low, rising, high, falling and low again with the ramps of `slew` (the first slew of the
    pin-capacitance deck, whose rising ramp is the t_r of C_tun), each steady region hold_s long. The
    deck saves the pin's source current, its voltage and PSP's igs, igd and igb of every transistor whose
    gate is on the pin (instance X1)."""
    need = set(settle_nodes(cf, sub))
    lacks = sorted(need - set(nodes))
    if lacks:
        raise ValueError(f"{cf.name} {state.when}: no settled voltage for {', '.join(lacks)}")
    if state.vector[cf.inputs.index(pin)] != 0:
        raise ValueError(f"{cf.name} {state.when}: {pin} is high; a cycle starts with its pin low")
    if not hold_s > 0:
        raise ValueError(f"cycle hold {hold_s!r} s is not above 0 s")
    gates = gate_transistors(sub, pin)
    if not gates:
        raise ValueError(f"{cf.name}: no transistor has its gate on {pin}")
    devices = corner.devices
    lacking = sorted({d.model for d in gates} - set(devices))
    if lacking:
        raise kitmod.KitError(f"{cf.name}: {', '.join(lacking)} is not a PSP device of the model files of {corner.section}")

    # the edges: OFF, LH, ON, HL, OFF
    t_rise = hold_s
    t_high = t_rise + slew.ramp_rise_s
    t_fall = t_high + hold_s
    t_low = t_fall + slew.ramp_fall_s
    tstop = float(fmt(t_low + hold_s))
    v0, v1 = fmt(0.0), fmt(corner.vdd)
    sources = []
    for p, b in zip(cf.inputs, state.vector):
        src = (f"pwl(0 {v0} {fmt(t_rise)} {v0} {fmt(t_high)} {v1} {fmt(t_fall)} {v1} {fmt(t_low)} {v0})"
               if p == pin else fmt(b * corner.vdd))
        sources.append(f"{source_name(p)} {node(p)} 0 {src}")
    sets = nodeset_lines({n: nodes[n] for n in settle_nodes(cf, sub)}, lambda n: n)
    ops = {d.name: op_saves(1, d.name, devices[d.model].element) for d in gates}
    sv = [f"i({source_name(pin)})", f"v({node(pin)})"] + [x for o in ops.values() for x in o.values()]
    saves = "\n".join("save " + " ".join(sv[i:i + 8]) for i in range(0, len(sv), 8))
    tmax = hold_s / 100
    text = template("cycle.sp").format(
        **{**_common(corner, cf), "netlist": netlist.probed_copy(sub)}, pin=pin, when=state.when,
        hold_us=fmt(hold_s * 1e6), ramp_rise_ps=fmt(slew.ramp_rise_s * 1e12), ramp_fall_ps=fmt(slew.ramp_fall_s * 1e12),
        ntrans=len(gates), tmax_ns=fmt(tmax * 1e9), sources="\n".join(sources), nodes=_ports(sub),
        nodesets="\n".join(sets), saves=saves, tstep=fmt(1e-12), tstop=fmt(tstop), tmax=fmt(tmax))
    label = f"{cf.name} pin {pin} side {state.hexcode} cycle" + ("" if hold_s == CYCLE_HOLD_S else
                                                                 f" (hold {fmt(hold_s * 1e6)} us)")
    needs = ["time", raw_name(sv[0]), raw_name(sv[1])] + [op_vector(x) for o in ops.values() for x in o.values()]
    deck = Deck(text, label, needs, tstop=tstop, kind="cycle")
    edges = [("OFF", 0.0, t_rise), ("LH", t_rise, t_high), ("ON", t_high, t_fall), ("HL", t_fall, t_low),
             ("OFF", t_low, tstop)]
    return deck, {"edges": edges, "tstop": tstop, "hold_s": hold_s, "in": raw_name(sv[0]), "v": raw_name(sv[1]),
                  "ops": {name: {k: op_vector(v) for k, v in o.items()} for name, o in ops.items()},
                  "types": {d.name: devices[d.model].card.type for d in gates}}


# ---------------------------------------------------------------- timing arcs

ARC_STEP = "reltol=1e-4 trtol=0.1 method=gear"   # the coarsest step control within 1% or 0.5 ps of a step
                                                 # four times finer (tests/test_arc_step.py)
ARC_TMAX_S = 100e-12         # a cap on the step; the truncation-error control sets it near the edges
ARC_TSTEP_S = 1e-12
ARC_FIRST_LOAD_POINTS = 1    # points added inside the first load interval of the kit's grid (design review,
                             # finding 14: the worst interpolation error sits there)
ARC_TIE_S = 0.5e-12          # side states whose delays at a probe point lie this close count as equally slow
ARC_LEAD_S = 0.1e-9          # from the .op of the side state (t = 0) to the start of the input ramp
ARC_WINDOW_S = 1e-9          # after the input ramp, besides ARC_WINDOW_S_PER_F times the largest load
ARC_WINDOW_S_PER_F = 10e-9 / 1e-12     # 10 ns a pF
ARC_WINDOW_DOUBLINGS = 3     # a window the output does not arrive within is doubled at most this many times


def split_first_interval(loads: list[float], n: int | None = None) -> list[float]:
    """The loads with n points (default ARC_FIRST_LOAD_POINTS) spaced evenly inside the first interval."""
    n = ARC_FIRST_LOAD_POINTS if n is None else n
    a, b = loads[0], loads[1]
    return [a] + [float(fmt(a + (b - a) * k / (n + 1))) for k in range(1, n + 1)] + list(loads[1:])


def arc_window(loads_F: list[float]) -> float:
    """The first window after an arc's input ramp: ARC_WINDOW_S and ARC_WINDOW_S_PER_F of the largest load."""
    return ARC_WINDOW_S + ARC_WINDOW_S_PER_F * max(loads_F)


def arc(corner: Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, a: cellsmod.Arc, out_edge: str,
        state: cellsmod.State, nodes: dict[str, float], slew_s: float, loads_F: list[float],
        ramp_s: float, window_s: float | None = None) -> tuple[Deck, dict]:
    """One input slew of an arc's output edge, from a side state's .op, one transient a load.

    slew_s is the table's index_1 value (between the slew thresholds); ramp_s the rail-to-rail time of
    the straight ramp that gives it (measure.Thresholds.ramp); window_s the time after the ramp (default
    arc_window). The related pin moves from the level the side state holds; every other input stays at
    its level.
    """
    need = set(settle_nodes(cf, sub))
    lacks = sorted(need - set(nodes))
    if lacks:
        raise ValueError(f"{cf.name} {state.when}: no settled voltage for {', '.join(lacks)}")
    if not loads_F or any(not c > 0 for c in loads_F):
        raise ValueError(f"{cf.name} {a.name(out_edge)}: loads {loads_F} are not a list of capacitances above 0")
    edge = a.related_edge(out_edge)
    i = cf.inputs.index(a.related_pin)
    before = 0 if edge == "rise" else 1
    if state.vector[i] != before:
        raise ValueError(f"{cf.name} {state.when}: {a.related_pin} is not at the level its {edge} starts from")
    v0, v1 = fmt(before * corner.vdd), fmt((1 - before) * corner.vdd)
    sources = []
    for p, b in zip(cf.inputs, state.vector):
        src = (f"pwl(0 {v0} {fmt(ARC_LEAD_S)} {v0} {fmt(ARC_LEAD_S + ramp_s)} {v1})" if p == a.related_pin
               else fmt(b * corner.vdd))
        sources.append(f"{source_name(p)} {node(p)} 0 {src}")
    sets = nodeset_lines({n: nodes[n] for n in settle_nodes(cf, sub)}, lambda n: n)
    first = arc_window(loads_F)
    window_s = first if window_s is None else window_s
    tstop = float(fmt(ARC_LEAD_S + ramp_s + window_s))
    sv = [f"v({node(a.related_pin)})", f"v({node(a.pin)})"]
    name = a.name(out_edge)
    text = template("arc.sp").format(
        **_common(corner, cf), arc=name, when=state.when, lead_ns=fmt(ARC_LEAD_S * 1e9), related=a.related_pin,
        slew_ns=fmt(slew_s * 1e9), ramp_ns=fmt(ramp_s * 1e9), out=a.pin,
        loads=", ".join(f"{fmt(c * 1e12)} pF" for c in loads_F), step=ARC_STEP, sources="\n".join(sources),
        nodes=_ports(sub), out_node=node(a.pin), first_load=fmt(loads_F[0]), nodesets="\n".join(sets),
        saves=" ".join(sv), load_list=" ".join(fmt(c) for c in loads_F), tstep=fmt(ARC_TSTEP_S),
        tstop=fmt(tstop), tmax=fmt(ARC_TMAX_S))
    label = f"{cf.name} {name} side {state.hexcode} slew {fmt(slew_s * 1e9)} ns arc"
    if window_s != first:
        label += f" (window {fmt(window_s * 1e9)} ns)"
    deck = Deck(text, label, ["time"] + [raw_name(s) for s in sv], plots=len(loads_F), tstop=tstop, kind="arc")
    return deck, {"t_start": ARC_LEAD_S, "ramp": ramp_s, "tstop": tstop, "in": raw_name(sv[0]),
                  "out": raw_name(sv[1]), "edge": edge}


# ---------------------------------------------------------------- pulse-width searches

SEARCH_LEAD_S = 0.1e-9       # from the .op of the side state (t = 0) to the first edge
PULSE_KNEE_POINTS = 2        # points a pulse-width table adds past the knee of its first slew interval: the
                             # width stays flat while the pulse reaches its rail and grows near the square root
                             # of the slew past the slew whose ramp equals that width (unseen-points at 0.2675 ns
                             # on the kit's four points: -15.0% for sg13g2_dllrq_1 RESET_B at tt)
PULSE_CEILING_S = 10e-9      # the widest pulse a search tries: a side state that no pulse this wide sets
                             # fails its search there, not after max_steps ever wider transients
SEARCH_WINDOW_S = 2e-9       # after the last edge's ramp: the output must have taken its value and kept it


def search(corner: Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, state: cellsmod.State,
           nodes: dict[str, float], moving: list[str], out: str, load_F: float, what: str) -> Deck:
    """A deck that a search drives command by command (search.sp): the side state's .op, the `moving`
    inputs as PWL sources held at their side-state levels until an evaluation sets them, `out` loaded."""
    need = set(settle_nodes(cf, sub))
    lacks = sorted(need - set(nodes))
    if lacks:
        raise ValueError(f"{cf.name} {state.when}: no settled voltage for {', '.join(lacks)}")
    if not load_F > 0:
        raise ValueError(f"{cf.name} {what}: load {load_F!r} F is not a capacitance above 0")
    unknown = [p for p in moving if p not in cf.inputs]
    if unknown or out not in cf.outputs:
        raise ValueError(f"{cf.name} {what}: {unknown or out} not an input (moving) or an output")
    sources = []
    for p, b in zip(cf.inputs, state.vector):
        level = fmt(b * corner.vdd)
        src = f"pwl(0 {level} 1 {level})" if p in moving else level
        sources.append(f"{source_name(p)} {node(p)} 0 {src}")
    sets = nodeset_lines({n: nodes[n] for n in settle_nodes(cf, sub)}, lambda n: n)
    text = template("search.sp").format(
        **_common(corner, cf), what=what, when=state.when, moving=", ".join(moving), out=out,
        load_ff=fmt(load_F * 1e15), step=ARC_STEP, sources="\n".join(sources), nodes=_ports(sub),
        out_node=node(out), load=fmt(load_F), nodesets="\n".join(sets))
    return Deck(text, f"{cf.name} {what} side {state.hexcode} search", ["time"], kind="search")


def knee_slews(first: float, second: float, knee: float, n: int | None = None) -> list[float]:
    """The slews a pulse-width table adds inside its first interval (first to second): the knee, where the
    ramp equals the width found at the first slew, and n points (default PULSE_KNEE_POINTS) past it at
    the squares of evenly spaced fractions, closest where the width bends most; each to four significant
    figures in ns. A knee below 1.5 times the first slew or above 0.7 times the second is left out, and
    the points then start at the first slew."""
    n = PULSE_KNEE_POINTS if n is None else n

    def ns4(x: float) -> float:
        return float(f"{x * 1e9:.4g}") * 1e-9
    if not (1.5 * first < knee < 0.7 * second):
        knee = first
    out = [] if knee == first else [ns4(knee)]
    out += [ns4(knee + (second - knee) * (k / (n + 1)) ** 2) for k in range(1, n + 1)]
    return sorted(set(out))


def alter_pwl(pin: str, points: list[tuple[float, float]]) -> str:
    """The pipe-mode command that sets a moving input's PWL points."""
    return f"alter @{source_name(pin).lower()}[pwl]=[ " + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in points) + " ]"


def search_tran(tstop: float) -> str:
    return f"tran {fmt(ARC_TSTEP_S)} {fmt(tstop)} 0 {fmt(ARC_TMAX_S)}"
