"""Characterisation of cells at a corner: settle runs, the bank .op, pin capacitance, replays.

Everything runs through the runner (one ngspice process a deck, cached by key); this module turns
raw files into the numbers of the results store.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Callable

from . import cells as cellsmod
from . import decks
from . import kit as kitmod
from . import measure
from . import netlist
from .run import Runner


class StateError(Exception):
    """A state that did not reach its rails or did not settle; the message holds the figures."""


@dataclass
class Bounds:
    min_hold_s: float
    tenths_agree_rel: float
    max_doublings: int


def _final(plot, name):
    return float(plot[name][-1])


def settle_state(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
                 state: cellsmod.State, b: Bounds, first_hold_s: float | None = None) -> dict:
    """A state's sequence, then a hold doubled until the power and every saved node have settled
    (settle.sp on the kit's subckt as shipped).

    The first hold is decks.FIRST_HOLD_S (at least b.min_hold_s); each of at most b.max_doublings
    doublings is a new deck. Settled: measure.settling, the rule of spec/bounds.toml [settle] on the
    power, relative to its own tail, and on every node voltage the deck saves but the inputs, relative
    to VDD.
    """
    hold = decks.FIRST_HOLD_S if first_hold_s is None else first_hold_s
    if hold < b.min_hold_s:
        raise StateError(f"{cf.name} {state.when}: first hold {hold * 1e6:g} us is shorter than the "
                         f"bound's {b.min_hold_s * 1e6:g} us")
    history = []
    for doubling in range(b.max_doublings + 1):
        if doubling:
            runner.plan(1)             # one more deck than planned: the progress total says so
        deck, info = decks.settle(corner, cf, sub, state, hold)
        key = runner.key(deck)
        plot = runner.run(deck)[0]
        t = plot["time"]
        outs = {p: _final(plot, f"v({decks.node(p)})") for p in cf.outputs}
        bad = measure.rail_check(outs, cf.output_levels(state.stored, state.vector), corner.vdd)
        if bad:
            raise StateError(f"{cf.name} {state.when}: after its sequence, outputs off their rails: "
                             + "; ".join(bad) + f" (deck {key[:12]})")
        i_vdd = -plot["i(vdd)"]
        i_pins = {p: -plot[f"i({decks.source_name(p).lower()})"] for p in cf.inputs}
        vpin = {p: b_ * corner.vdd for p, b_ in zip(cf.inputs, state.vector)}
        power = measure.state_power(corner.vdd, i_vdd, {p: (vpin[p], i_pins[p]) for p in cf.inputs})
        start, stop = info["hold_start"], info["tstop"]
        vecs = decks.settle_nodes(cf, sub)
        rule = measure.settling(t, power, {n: plot[v] for n, v in vecs.items()}, start, stop,
                                b.tenths_agree_rel, corner.vdd)
        tl, worst = rule.power, rule.node_tail
        history.append({"hold_s": hold, "key": key, "agree": tl.agree, "remaining": tl.remaining,
                        "node": rule.node, "node_agree": worst.agree, "node_remaining": worst.remaining,
                        "node_V": float(plot[vecs[rule.node]][-1])})
        if rule.settled:
            t0 = stop - (stop - start) / 10
            nodes = {p.lower(): _final(plot, f"v({decks.node(p)})") for p in cf.ports}
            nodes.update({f"x1.{n}": _final(plot, f"v(x1.{n})") for n in sub.internal_nets})
            out = {
                "key": key, "hold_s": hold, "doublings": doubling,
                "power_W": measure.time_mean(t, power, t0, stop),
                "i_vdd_A": measure.time_mean(t, i_vdd, t0, stop),
                "i_vss_A": measure.time_mean(t, -plot["i(vss)"], t0, stop),
                "pins_A": {p: measure.time_mean(t, i_pins[p], t0, stop) for p in cf.inputs},
                "tenths_agree": tl.agree, "remaining_drift": tl.remaining,
                "outputs_V": outs, "nodes_V": nodes, "history": history}
            return out
        hold *= 2
    raise StateError(f"{cf.name} {state.when}: not settled after {b.max_doublings} doublings: "
                     + "; ".join(f"hold {h['hold_s'] * 1e6:g} us: power tenths agree {h['agree'] * 100:.3g}%, "
                                 f"drift to come {h['remaining'] * 100:.3g}%; worst node {h['node']} "
                                 f"({h['node_V']:.4f} V) tenths agree {h['node_agree'] * 100:.3g}% of VDD, "
                                 f"drift to come {h['node_remaining'] * 100:.3g}% of VDD" for h in history)
                     + f" (bound {b.tenths_agree_rel * 100:g}%)")


def transistors(plot, k: int, sub: kitmod.Subckt, devices: dict[str, kitmod.DeviceModel]) -> dict[str, dict]:
    """Per-transistor figures of instance X<k> of a bank .op through the rewritten copy.

    Currents into the transistor: ig, id, ib from the zero-volt sources, is by Kirchhoff; p_i over
    the four terminals (measure.transistor_power); PSP's igs, igd, igb as reported (n-type sense), and
    psp_ig = type * (igs + igd + igb), the card's type read by kit.device_models (design review,
    finding 2: on a PMOS PSP's sign is the opposite of the terminal current).
    """
    out = {}
    for d in sub.devices:
        dm = devices[d.model]
        cur = {t: float(plot[decks.probe_vector(k, d.name, t)][0]) for t in netlist.PROBED}
        cur["s"] = -(cur["g"] + cur["d"] + cur["b"])
        volts = {t: float(plot[decks.net_vector(k, n, sub)][0]) for t, n in zip(netlist.TERMINALS, d.nets)}
        ops = {v: float(plot[decks.op_vector(s)][0]) for v, s in decks.op_saves(k, d.name, dm.element).items()}
        out[d.name] = {"ig_A": cur["g"], "id_A": cur["d"], "ib_A": cur["b"], "is_A": cur["s"],
                       "p_W": measure.transistor_power(volts, cur),
                       "igs_A": ops["igs"], "igd_A": ops["igd"], "igb_A": ops["igb"],
                       "psp_ig_A": dm.card.type * (ops["igs"] + ops["igd"] + ops["igb"])}
    return out


def bank(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
         states: list[cellsmod.State], settles: list[dict], vdd: float | None = None,
         devices: dict[str, kitmod.DeviceModel] | None = None) -> dict:
    """One .op of the given states (at most decks.BANK_STATES); every instance must hold the rails its
    settle run held.

    With `devices` the instances are of the rewritten copy and each row has its transistors' figures,
    the dominant transistor and its share of P(s).
    """
    vdd = corner.vdd if vdd is None else vdd
    nodesets = [s["nodes_V"] for s in settles]
    deck = decks.bank_op(corner, cf, sub, states, nodesets, vdd, devices)
    key = runner.key(deck)
    plot = runner.run(deck)[0]
    rows = []
    for k, s in enumerate(states):
        i_vdd = -float(plot[f"i(vdd_{k})"][0])
        i_vss = -float(plot[f"i(vss_{k})"][0])
        pins = {p: -float(plot[f"i({decks.source_name(p).lower()}_{k})"][0]) for p in cf.inputs}
        volts = {p: b_ * vdd for p, b_ in zip(cf.inputs, s.vector)}
        # outputs, and every node that sat at a rail at the end of the settle run, on that rail here
        want, seen = {}, {}
        for n, v in settles[k]["nodes_V"].items():
            name = f"v(x{k}.{n[3:]})" if n.startswith("x1.") else f"v({n}_{k})"
            if name not in plot:
                continue
            frac = v / corner.vdd
            if frac < 0.1 or frac > 0.9:
                want[n] = int(frac > 0.5)
                seen[n] = float(plot[name][0])
        for p, lev in cf.output_levels(s.stored, s.vector).items():
            want[p.lower()] = lev
            seen[p.lower()] = float(plot[f"v({decks.node(p)}_{k})"][0])
        bad = measure.rail_check(seen, want, vdd)
        if bad:
            raise StateError(f"{cf.name} {s.when}: the bank .op left its rails (instance X{k}; nodes named as "
                             f"in its settle run): " + "; ".join(bad)
                             + f" (deck {key[:12]})")
        power = measure.state_power(vdd, i_vdd, {p: (volts[p], pins[p]) for p in cf.inputs})
        row = {"i_vdd_A": i_vdd, "i_vss_A": i_vss, "pins_A": pins, "pin_volts_V": volts, "power_W": power,
               "outputs_V": {p: seen[p.lower()] for p in cf.outputs}}
        if devices is not None:
            row["transistors"] = transistors(plot, k, sub, devices)
            name, share = measure.dominant({n: f["p_W"] for n, f in row["transistors"].items()}, power)
            row["dominant"] = {"transistor": name, "share": share}
        rows.append(row)
    return {"key": key, "vdd": vdd, "rows": rows}


def pin_capacitance(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
                    pin: str, state: cellsmod.State, settled: dict,
                    tmax_s: float = decks.PINCAP_TMAX_S) -> dict:
    """Rise and fall capacitance of `pin` in a side state, from the state's .op (`settled`: its settle
    result, whose final node voltages set the .op)."""
    deck, info = decks.pincap(corner, cf, sub, pin, state, settled["nodes_V"], tmax_s)
    key = runner.key(deck)
    plot = runner.run(deck)[0]
    t = plot["time"]
    for when_t in (info["t_rise"], info["t_fall"], info["tstop"]):     # the .op, then after each ramp
        idx = int(min(len(t) - 1, max(0, t.searchsorted(when_t) - 1)))
        outs = {p: float(plot[f"v({decks.node(p)})"][idx]) for p in cf.outputs}
        bad = measure.rail_check(outs, cf.output_levels(state.stored, state.vector), corner.vdd)
        if bad:
            raise StateError(f"{cf.name} pin {pin} side state {state.when}: an output is off its rail at "
                             f"{when_t * 1e9:.4g} ns (the .op, or after a ramp): "
                             + "; ".join(bad) + f" (deck {key[:12]})")
    ch = measure.pin_charge(t, -plot[f"i({decks.source_name(pin).lower()})"], corner.vdd, info["t_rise"],
                            info["t_fall"], info["ramp"], info["window"], before=info["baseline"])
    return {"when": state.when, "key": key, "c_rise_F": ch.c_rise, "c_fall_F": ch.c_fall,
            "ramp_s": info["ramp"], "window_s": info["window"], "tmax_s": tmax_s}


def replay(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
           state: cellsmod.State, b: Bounds) -> dict:
    """A settled replay of a state on the kit's subckt as shipped: the settle deck of the state (so a
    build's cache serves it), judged by the same rule."""
    return settle_state(runner, corner, cf, sub, state, b)


@dataclass(frozen=True)
class Procedure:
    """One kind of deck: what a job of it takes, what it returns, and the function that runs it."""
    needs: str
    returns: str
    fn: Callable


PROCEDURES = {
    "settle": Procedure("a cell, its subckt and a state", "the settled tail of settle.sp: power, I(VDD), "
                        "input currents, outputs, every node voltage", settle_state),
    "pincap": Procedure("a cell, its subckt, an input pin, a side state and its settle result", "rise and "
                        "fall capacitance from pincap.sp, with the ramp", pin_capacitance),
    "bank": Procedure("a cell, its subckt, up to decks.BANK_STATES of its states and their settle results",
                      "the .op of "
                      "bank_op.sp: each state's currents and, through the rewritten copy, its transistors",
                      bank),
    "replay": Procedure("a cell, its subckt and a state (from a written `when`)", "the settled tail of "
                        "settle.sp on the kit's subckt: power, I(VDD), I(VSS), input currents", replay),
}


@dataclass(frozen=True)
class Job:
    procedure: str          # a key of PROCEDURES
    args: tuple             # its arguments after the runner and the corner
    kwargs: dict = field(default_factory=dict)


def run_jobs(runner: Runner, corner: decks.Corner, jobs: list[Job]) -> list:
    """Every job on the runner's pool; results in order."""
    for j in jobs:
        if j.procedure not in PROCEDURES:
            raise ValueError(f"no procedure {j.procedure!r}; procedures: {', '.join(PROCEDURES)}")
    return runner.map(lambda j: PROCEDURES[j.procedure].fn(runner, corner, *j.args, **j.kwargs), jobs)


def pin_figures(cf: cellsmod.CellFunction, states: list[dict], caps: dict[str, list[dict]],
                vdd: float) -> dict[str, dict]:
    """Each input's capacitance and gate-current figures: I_tun, I_max and I_min with their states,
    C_tun, t_r (the 0-100% time of the pin-capacitance ramp), C + C_tun."""
    out = {}
    for p in cf.inputs:
        sides = caps[p]
        summ = measure.summarise_capacitance([r["c_rise_F"] for r in sides], [r["c_fall_F"] for r in sides])
        ramps = {r["ramp_s"] for r in sides}
        if len(ramps) != 1:
            raise measure.MeasureError(f"{cf.name} pin {p}: side states with different ramps {sorted(ramps)}")
        gate = measure.pin_gate(p, [(s["when"], s["pins_A"][p]) for s in states], vdd, ramps.pop(),
                                summ["capacitance"])
        out[p] = {**{k + ("" if k.endswith("range") else "_F"): v for k, v in summ.items()},
                  "side_states": sides, "gate": gate.record()}
    return out


def characterise(runner: Runner, corner: decks.Corner, funcs: list[cellsmod.CellFunction],
                 b: Bounds) -> dict[str, dict]:
    """Every state and pin of the cells; returns the results-store record of each cell."""
    kit = corner.kit
    subs = {cf.name: kitmod.read_subckt(kit.stdcell_spice, cf.name) for cf in funcs}
    devices = kitmod.device_models(kit, corner.section)
    settle_jobs = [Job("settle", (cf, subs[cf.name], s, b)) for cf in funcs for s in cf.states()]
    sides = [(cf, p, s) for cf in funcs for p in cf.inputs for s in cf.side_states(p)]
    runner.plan(len(settle_jobs) + len(sides) + len(funcs))
    results = run_jobs(runner, corner, settle_jobs)
    settled = {(j.args[0].name, j.args[2].when): r for j, r in zip(settle_jobs, results)}

    # the banks and the pin-capacitance runs start from the settled states: one pool, banks first
    chunks = [(cf, cf.states()[i:i + decks.BANK_STATES]) for cf in funcs
              for i in range(0, len(cf.states()), decks.BANK_STATES)]
    bank_jobs = [Job("bank", (cf, subs[cf.name], sts, [settled[(cf.name, s.when)] for s in sts]),
                     {"devices": devices}) for cf, sts in chunks]
    cap_jobs = [Job("pincap", (cf, subs[cf.name], p, s, settled[(cf.name, s.when)])) for cf, p, s in sides]
    runner.plan(len(bank_jobs) - len(funcs))
    results = run_jobs(runner, corner, bank_jobs + cap_jobs)
    rows: dict[str, list] = {cf.name: [] for cf in funcs}
    for (cf, _), bk in zip(chunks, results[:len(bank_jobs)]):
        rows[cf.name] += [(bk["key"], row) for row in bk["rows"]]
    caps: dict[tuple[str, str], list[dict]] = {}
    for (cf, p, _), r in zip(sides, results[len(bank_jobs):]):
        caps.setdefault((cf.name, p), []).append(r)
    out = {}
    for cf in funcs:
        macro = kitmod.read_lef_macro(kit.lef, cf.name)
        sub = subs[cf.name]
        states = []
        for s, (bank_key, row) in zip(cf.states(), rows[cf.name]):
            st = settled[(cf.name, s.when)]
            states.append({"when": s.when, "code": s.hexcode,
                           "vector": dict(zip(cf.inputs, s.vector)), "stored": s.stored,
                           "leakage_power_W": row["power_W"], "i_vdd_A": row["i_vdd_A"],
                           "i_vss_A": row["i_vss_A"], "pins_A": row["pins_A"],
                           "pin_volts_V": row["pin_volts_V"], "outputs_V": row["outputs_V"],
                           "transistors": row["transistors"], "dominant": row["dominant"],
                           "bank_key": bank_key,
                           "settle": {k: v for k, v in st.items() if k != "nodes_V"}})
        pins = pin_figures(cf, states, {p: caps[(cf.name, p)] for p in cf.inputs}, corner.vdd)
        devs = {d.name: {**dict(zip(netlist.TERMINALS, d.nets)), "model": d.model,
                         "card": devices[d.model].card.name, "type": devices[d.model].card.type}
                for d in sub.devices}
        out[cf.name] = {"cell": cf.name, "corner": corner.name, "section": corner.section,
                        "process": corner.process, "vdd_V": corner.vdd, "temp_C": corner.temp,
                        "area_um2": macro.area, "inputs": cf.inputs, "outputs": cf.outputs,
                        "devices": devs, "states": states, "pins": pins}
    return out
