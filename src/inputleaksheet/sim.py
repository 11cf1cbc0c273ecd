"""Characterisation of cells at a corner: settle runs, the bank .op, pin capacitance, replays.

Everything runs through the runner (one ngspice process a deck, cached by key); this module turns
raw files into the numbers of the results store.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import cells as cellsmod
from . import decks
from . import kit as kitmod
from . import measure
from . import netlist
from . import run as runmod
from . import search as searchmod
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
        history.append({"hold_s": hold, "key": key, "agree": tl.agree, "remaining": tl.remaining, "drift": tl.drift,
                        "node": rule.node, "node_agree": worst.agree, "node_remaining": worst.remaining,
                        "node_drift": worst.drift, "node_V": float(plot[vecs[rule.node]][-1])})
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
                                 f"drift {h['drift']}; worst node {h['node']} ({h['node_V']:.4f} V) tenths "
                                 f"agree {h['node_agree'] * 100:.3g}% of VDD, drift {h['node_drift']} of VDD"
                                 for h in history)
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
    return {"key": key, "vdd": vdd, "rows": bank_rows(plot, corner, cf, sub, states, settles, vdd, key, devices)}


def bank_rows(plot, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
              states: list[cellsmod.State], settles: list[dict], vdd: float, key: str,
              devices: dict[str, kitmod.DeviceModel] | None = None) -> list[dict]:
    """Each state's row of a bank .op plot (instance X<k> for state k) at supply `vdd`: I(VDD), I(VSS),
    each input's current, P(s), the outputs; with `devices`, the transistors. An instance whose outputs,
    or a node that sat within 10% of a rail at the end of its settle run, are not within 10% of that rail
    (scaled to `vdd`) fails the cell."""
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
    return rows


def pin_capacitance(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
                    pin: str, state: cellsmod.State, settled: dict, slews: list[decks.PinSlew],
                    tmax_s: float = decks.PINCAP_TMAX_S, ramp_steps: int = decks.PINCAP_RAMP_STEPS) -> dict:
    """Rise and fall capacitance of `pin` in a side state at each slew, from the state's .op (`settled`:
    its settle result, whose final node voltages set the .op): the charge over each ramp alone, and the
    post-ramp charge after it. The record's c_rise_F, c_fall_F and ramp_s are the first slew's."""
    deck, runs = decks.pincap(corner, cf, sub, pin, state, settled["nodes_V"], slews, tmax_s, ramp_steps)
    key = runner.key(deck)
    plots = runner.run(deck)
    out = []
    for r, plot in zip(runs, plots):
        t = plot["time"]

        # outputs on their rails at the .op and after each ramp's window
        for when_t in (r["t_rise"], r["t_fall"], r["tstop"]):
            idx = int(min(len(t) - 1, max(0, t.searchsorted(when_t) - 1)))
            outs = {p: float(plot[f"v({decks.node(p)})"][idx]) for p in cf.outputs}
            bad = measure.rail_check(outs, cf.output_levels(state.stored, state.vector), corner.vdd)
            if bad:
                raise StateError(f"{cf.name} pin {pin} side state {state.when}, slew {r['slew_s'] * 1e9:g} ns: an "
                                 f"output is off its rail at {when_t * 1e9:.4g} ns (the .op, or after a ramp): "
                                 + "; ".join(bad) + f" (deck {key[:12]})")
        ch = measure.pin_charge(t, -plot[f"i({decks.source_name(pin).lower()})"], corner.vdd, r["t_rise"],
                                r["t_fall"], r["ramp_rise"], r["ramp_fall"], r["window"], r["baseline"])
        out.append({"slew_s": r["slew_s"], "ramp_rise_s": r["ramp_rise"], "ramp_fall_s": r["ramp_fall"],
                    "tmax_s": r["tmax"], "c_rise_F": ch.c_rise, "c_fall_F": ch.c_fall,
                    "post_rise_F": ch.post_rise, "post_fall_F": ch.post_fall})
    first = out[0]
    return {"when": state.when, "key": key, "c_rise_F": first["c_rise_F"], "c_fall_F": first["c_fall_F"],
            "post_rise_F": first["post_rise_F"], "post_fall_F": first["post_fall_F"],
            "ramp_s": first["ramp_rise_s"], "window_s": runs[0]["window"], "tmax_s": first["tmax_s"], "slews": out}


def arc_points(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
               a: cellsmod.Arc, out_edge: str, state: cellsmod.State, settled: dict, slew_s: float,
               loads_F: list[float], th: measure.Thresholds) -> dict:
    """Delay and transition of an arc's output edge at one input slew and each load, in a side state
    (arc.sp from the state's .op; `settled` is its settle result)."""
    ramp = th.ramp(slew_s, a.related_edge(out_edge))
    window = decks.arc_window(loads_F)

    # run on, doubling the window after the ramp, until every load's output has reached its rail
    for doubling in range(decks.ARC_WINDOW_DOUBLINGS + 1):
        if doubling:
            runner.plan(1)             # one more deck than planned: the progress total says so
        deck, info = decks.arc(corner, cf, sub, a, out_edge, state, settled["nodes_V"], slew_s, loads_F, ramp,
                               window)
        key = runner.key(deck)
        plots = runner.run(deck)
        short = [c for c, plot in zip(loads_F, plots)
                 if not measure.output_arrived(plot[info["out"]], corner.vdd, out_edge)]
        if not short:
            break
        window *= 2
    else:
        ends = ", ".join(f"{c * 1e12:g} pF at {float(plot[info['out']][-1]):.4f} V" for c, plot in zip(loads_F, plots)
                         if c in short)
        raise StateError(f"{cf.name} {a.name(out_edge)} side state {state.when}, slew {slew_s * 1e9:g} ns: the "
                         f"output does not reach within {measure.ARC_SETTLE_FRAC:.0%} of its rail after "
                         f"{decks.ARC_WINDOW_DOUBLINGS} doublings of the window ({info['tstop'] * 1e9:g} ns): {ends} "
                         f"(deck {key[:12]})")
    out = []
    for c, plot in zip(loads_F, plots):
        try:
            e = measure.arc_timing(plot["time"], plot[info["in"]], plot[info["out"]], corner.vdd, th,
                                   info["edge"], out_edge, info["t_start"])
        except measure.MeasureError as err:
            raise StateError(f"{cf.name} {a.name(out_edge)} side state {state.when}, slew {slew_s * 1e9:g} ns, "
                             f"load {c * 1e12:g} pF: {err} (deck {key[:12]})") from None
        out.append({"delay_s": e.delay, "transition_s": e.transition})
    return {"key": key, "when": state.when, "slew_s": slew_s, "loads_F": list(loads_F), "points": out}


def cycle_states(cf: cellsmod.CellFunction, pin: str, side: cellsmod.State) -> tuple[cellsmod.State, cellsmod.State]:
    """The states of a switching cycle of `pin` from a side state: OFF (the side state) and ON (the pin
    high, the same stored bit: a side state's edges switch no output)."""
    i = cf.inputs.index(pin)
    hi = tuple(1 if k == i else b for k, b in enumerate(side.vector))
    on = [s for s in cf.states() if s.vector == hi and s.stored == side.stored]
    if len(on) != 1:
        raise StateError(f"{cf.name} pin {pin} from {side.when}: {len(on)} states with the pin high and the same "
                         f"stored bit")
    return side, on[0]


def cycle(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, pin: str,
          state: cellsmod.State, settled: dict, slew: decks.PinSlew, bank: dict[str, float], rel: float,
          abs_: float) -> dict:
    """The switching cycle of `pin` from side state `state` (cycle.sp), its steady regions checked against
    the bank .op's gate current of their states (`bank`: when -> A) within max(rel * |bank|, abs_). A
    region whose tunnelling current is off doubles every steady region, at most
    decks.CYCLE_HOLD_DOUBLINGS times; then the cycle fails with its figures.

    The record holds the traces: time, the pin voltage, the current the pin's source delivers, the
    tunnelling current (the sum over the transistors whose gate is on the pin of type * (igs + igd + igb))
    and its igs, igd and igb parts, and the displacement current (the source's current less the
    tunnelling current); and the steady regions with their figures."""
    off, on = cycle_states(cf, pin, state)
    hold = decks.CYCLE_HOLD_S
    for doubling in range(decks.CYCLE_HOLD_DOUBLINGS + 1):
        if doubling:
            runner.plan(1)             # one more deck than planned: the progress total says so
        deck, info = decks.cycle(corner, cf, sub, pin, state, settled["nodes_V"], slew, hold)
        key = runner.key(deck)
        [plot] = runner.run(deck)
        t = plot["time"]
        parts = {v: sum(info["types"][n] * plot[o[v]] for n, o in info["ops"].items()) for v in decks.PSP_GATE_OPS}
        tunnel = parts["igs"] + parts["igd"] + parts["igb"]
        (_, _, t1), _, (_, t2, t3), _, (_, t4, t5) = info["edges"]
        regions = [("OFF", off.when, 0.0, t1), ("ON", on.when, t2, t3), ("OFF", off.when, t4, t5)]
        steady = measure.cycle_check(t, tunnel, regions, bank, rel, abs_)
        if all(x.passed for x in steady):
            break
        hold *= 2
    else:
        raise StateError(f"{cf.name} pin {pin} cycle from {state.when}: the tunnelling current is off the bank "
                         f".op after {decks.CYCLE_HOLD_DOUBLINGS} doublings of its {decks.CYCLE_HOLD_S * 1e6:g} us "
                         f"regions: " + "; ".join(f"{x.region} ({x.when}) {x.tunnel_A * 1e12:.4g} pA against "
                                                  f"{x.bank_A * 1e12:.4g} pA" for x in steady if not x.passed)
                         + f" (bound {rel * 100:g}% or {abs_ * 1e12:g} pA; deck {key[:12]})")
    i_pin = -plot[info["in"]]
    return {"pin": pin, "key": key, "hold_s": hold, "doublings": doubling, "t_r_s": slew.ramp_rise_s,
            "edges": [{"region": n, "t0_s": a, "t1_s": b_} for n, a, b_ in info["edges"]],
            "steady": [{"region": x.region, "when": x.when, "t0_s": x.t0, "t1_s": x.t1, "tunnel_A": x.tunnel_A,
                        "bank_A": x.bank_A, "share": x.share} for x in steady],
            "transistors": sorted(info["ops"]),
            "time_s": t.tolist(), "v_pin_V": plot[info["v"]].tolist(), "i_pin_A": i_pin.tolist(),
            "tunnel_A": tunnel.tolist(), **{f"{v}_A": parts[v].tolist() for v in decks.PSP_GATE_OPS},
            "displacement_A": (i_pin - tunnel).tolist()}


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
    "pincap": Procedure("a cell, its subckt, an input pin, a side state, its settle result and the slews",
                        "rise and fall capacitance over each ramp and the post-ramp charge, a slew each "
                        "(pincap.sp)", pin_capacitance),
    "bank": Procedure("a cell, its subckt, up to decks.BANK_STATES of its states and their settle results",
                      "the .op of "
                      "bank_op.sp: each state's currents and, through the rewritten copy, its transistors",
                      bank),
    "arc": Procedure("a cell, its subckt, an arc, an output edge, a side state, its settle result, an input "
                     "slew, loads and the thresholds", "delay and transition at each load (arc.sp)", arc_points),
    "cycle": Procedure("a cell, its subckt, an input pin, a side state, its settle result, the first slew, the "
                       "bank .op's pin currents by state and the bound", "the pin's source current, tunnelling "
                       "current and its parts over a switching cycle, steady regions checked (cycle.sp)", cycle),
    "pulse": Procedure("a cell, its subckt, an input pin and the level of its pulse, the side states with their "
                       "settle results, the input slews and the search bounds", "the least width at each slew, the "
                       "greatest over the side states, with every evaluation (search.sp through the pipe mode)",
                       lambda runner, corner, *a, **k: pulse_table(runner, corner, *a, **k)),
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
    """Each input's capacitance and gate-current figures.

    rise and fall capacitance: the mean over the side states of the charge over the first slew's ramp;
    their ranges: the least and greatest over the side states and every slew run; post_ramp: the mean
    post-ramp charge at the first slew, over VDD. Gate current: I_tun, I_max and I_min with their
    states, C_tun, t_r (the 0-100% time of the first slew's rising ramp), C + C_tun.
    """
    out = {}
    for p in cf.inputs:
        sides = caps[p]
        every = [x for r in sides for x in r["slews"]]
        summ = measure.summarise_capacitance([r["c_rise_F"] for r in sides], [r["c_fall_F"] for r in sides],
                                             [x["c_rise_F"] for x in every], [x["c_fall_F"] for x in every])
        ramps = {r["ramp_s"] for r in sides}
        if len(ramps) != 1:
            raise measure.MeasureError(f"{cf.name} pin {p}: side states with different ramps {sorted(ramps)}")
        gate = measure.pin_gate(p, [(s["when"], s["pins_A"][p]) for s in states], vdd, ramps.pop(),
                                summ["capacitance"])
        post = {"rise_F": float(np.mean([r["post_rise_F"] for r in sides])),
                "fall_F": float(np.mean([r["post_fall_F"] for r in sides]))}
        out[p] = {**{k + ("" if k.endswith("range") else "_F"): v for k, v in summ.items()},
                  "post_ramp": post, "slews_s": sorted({x["slew_s"] for x in every}),
                  "side_states": sides, "gate": gate.record()}
    return out


def pincap_slews(plans: list["TablePlan"], th: measure.Thresholds) -> list[decks.PinSlew]:
    """The input slews of the pin-capacitance decks: the first, middle and last index_1 value of the kit's
    tables of the cells (every table must have the same axis), each with its rising and falling ramp. The
    first slew's ramp is the t_r of C_tun."""
    axes = {tuple(pl.slews) for pl in plans}
    if len(axes) != 1:
        raise StateError(f"the kit's tables of the cells have {len(axes)} input slew axes; the pin-capacitance "
                         f"slews need exactly one")
    axis = axes.pop()
    if len(axis) < 3:
        raise StateError(f"the kit's input slew axis {[x * 1e9 for x in axis]} ns has fewer than three values")
    picks = [axis[0], axis[len(axis) // 2], axis[-1]]
    return [decks.PinSlew(x, th.ramp(x, "rise"), th.ramp(x, "fall")) for x in picks]


@dataclass
class TablePlan:
    """One output edge of one arc of a cell: its grid (index values of the shipped table of the same
    arc, in seconds and farads), its side states, and the runs that fill it.

    One side state: every slew is swept (one arc deck a slew, one transient a load). Several: each is
    first run at the table's four corners and centre (design review, findings 7 and 15); side states
    are swept until each of those points holds one within decks.ARC_TIE_S of its greatest delay and
    one within it of its greatest transition (take_probes). Each point of the delay table takes the
    greatest delay of them and each point of the transition table the greatest transition, so that
    neither table jumps where two side states' delays cross.
    """
    cf: cellsmod.CellFunction
    arc: cellsmod.Arc
    out_edge: str
    grid: kitmod.Grid
    slews: list[float]
    loads: list[float]
    sides: list[cellsmod.State]
    probes: list[dict] = field(default_factory=list)
    swept: list[cellsmod.State] = field(default_factory=list)

    def probe_runs(self) -> list[tuple[cellsmod.State, float, list[float]]]:
        """(side state, slew, loads) of the probe decks: the first and last slew at the first and last
        load, the middle slew at the middle load. None for a table of one side state."""
        if len(self.sides) == 1:
            return []
        s, c = self.slews, self.loads
        runs = [(s[0], [c[0], c[-1]]), (s[-1], [c[0], c[-1]]), (s[len(s) // 2], [c[len(c) // 2]])]
        return [(st, slew, loads) for st in self.sides for slew, loads in runs]

    def take_probes(self, results: list[dict]) -> None:
        """Keep the probe results and choose the side states to sweep. At a probe point every side state
        within decks.ARC_TIE_S of the greatest delay counts as slowest (the step control's own
        tolerance), and likewise for the transition. Side states are taken one at a time, the one
        slowest in most of the delays and transitions not yet held first (ties in the order of the
        cell's states), until every probe point holds both."""
        self.probes = [{"when": r["when"], "slew_s": r["slew_s"], "load_F": c, **pt}
                       for r in results for c, pt in zip(r["loads_F"], r["points"])]
        points = sorted({(p["slew_s"], p["load_F"]) for p in self.probes})
        order = [st.when for st in self.sides]
        slowest = {}
        for pt in points:
            here = [p for p in self.probes if (p["slew_s"], p["load_F"]) == pt]
            if sorted(p["when"] for p in here) != sorted(order):
                raise StateError(f"{self.cf.name} {self.arc.name(self.out_edge)}: probe point "
                                 f"{pt[0] * 1e9:g} ns, {pt[1] * 1e12:g} pF lacks a side state")
            for key in ("delay_s", "transition_s"):
                top = max(p[key] for p in here)
                slowest[(pt, key)] = {p["when"] for p in here if p[key] >= top - decks.ARC_TIE_S}
        chosen, left = [], set(slowest)
        while left:
            best = max(order, key=lambda w: (sum(w in slowest[k] for k in left), -order.index(w)))
            chosen.append(best)
            left = {k for k in left if best not in slowest[k]}
        self.swept = [st for st in self.sides if st.when in chosen]

    @property
    def chosen(self) -> list[cellsmod.State]:
        """The side states the table is swept in: its one, or those take_probes chose."""
        return self.sides if len(self.sides) == 1 else self.swept

    def sweep_runs(self) -> list[tuple[cellsmod.State, float, list[float]]]:
        states = self.chosen
        if not states:
            raise StateError(f"{self.cf.name} {self.arc.name(self.out_edge)}: no side state chosen to sweep")
        return [(st, slew, list(self.loads)) for st in states for slew in self.slews]

    def table(self, results: list[dict]) -> dict:
        """The table record: at each point the greatest delay of the swept side states and, apart, the
        greatest transition, with the side state each comes from (winner, transition_winner)."""
        by = {(r["when"], r["slew_s"]): r for r in results}
        states = [st.when for st in self.chosen]
        delay, trans, winner, trans_winner = [], [], [], []
        for slew in self.slews:
            row_d, row_t, row_w, row_tw = [], [], [], []
            for j, _ in enumerate(self.loads):
                slowest = {}
                for key in ("delay_s", "transition_s"):
                    slowest[key] = max(states, key=lambda w: (by[(w, slew)]["points"][j][key], -states.index(w)))
                row_d.append(by[(slowest["delay_s"], slew)]["points"][j]["delay_s"])
                row_t.append(by[(slowest["transition_s"], slew)]["points"][j]["transition_s"])
                row_w.append(slowest["delay_s"])
                row_tw.append(slowest["transition_s"])
            delay.append(row_d)
            trans.append(row_t)
            winner.append(row_w)
            trans_winner.append(row_tw)
        return {"pin": self.arc.pin, "related_pin": self.arc.related_pin, "timing_type": self.arc.timing_type,
                "timing_sense": self.arc.timing_sense, "when": self.arc.when, "out_edge": self.out_edge,
                "related_edge": self.arc.related_edge(self.out_edge),
                "template": f"inputleaksheet_{len(self.slews)}x{len(self.loads)}", "kit_template": self.grid.template,
                "variable_1": self.grid.variable_1, "variable_2": self.grid.variable_2,
                "index_1_s": list(self.slews), "index_2_F": list(self.loads), "delay_s": delay,
                "transition_s": trans, "winner": winner, "transition_winner": trans_winner,
                "side_states": [st.when for st in self.sides],
                "swept": states, "probes": self.probes, "keys": sorted({r["key"] for r in results})}


@functools.lru_cache(maxsize=16)
def _shipped_groups(shipped, cell: str) -> frozenset[tuple[str, str, str, str]]:
    """(pin, related_pin, timing_type, table) of each delay table of a cell in a shipped Liberty."""
    [group] = kitmod.liberty_cells(shipped, [cell]).values()
    out = set()
    for p in group.get_groups("pin"):
        for t in p.get_groups("timing"):
            if t["related_pin"] is None:
                continue
            tt = str(t["timing_type"]).strip('"') if t["timing_type"] is not None else "combinational"
            for table in ("cell_rise", "cell_fall"):
                if t.get_groups(table):
                    out.add((str(p.args[0]).strip('"'), str(t["related_pin"]).strip('"'), tt, table))
    return frozenset(out)


def arc_grid(corner: decks.Corner, cf: cellsmod.CellFunction, a: cellsmod.Arc, out_edge: str) -> kitmod.Grid:
    """The grid of the shipped table of the same arc and output edge.

    An arc with a `when` (a release, or an asynchronous edge whose group leaves some states out) is
    grouped as its function implies, which the kit's files do not always do: sg13g2_dllrq_1 RESET_B
    rising to Q rising is a preset there, and sg13g2_sdfbbp_1 SET_B rising with RESET_B low has no
    table. Where the kit has no table of the arc's own grouping, it takes the grid of the kit's clear or
    preset table of the same pins, of the same output edge first."""
    table = f"cell_{out_edge}"
    if not a.when:
        return corner.grid(cf.name, a.pin, a.related_pin, a.timing_type, table)
    have = _shipped_groups(corner.shipped, cf.name)
    other = "cell_fall" if out_edge == "rise" else "cell_rise"
    for tt, tb in [(a.timing_type, table), ("clear", table), ("preset", table), ("clear", other), ("preset", other)]:
        if (a.pin, a.related_pin, tt, tb) in have:
            return corner.grid(cf.name, a.pin, a.related_pin, tt, tb)
    raise cellsmod.CellError(f"{corner.shipped.name}: {cf.name} has no delay table of {a.related_pin} to {a.pin} "
                             f"{a.timing_type}, clear or preset to take the grid of {a.name(out_edge)} from")


def table_plans(corner: decks.Corner, funcs: list[cellsmod.CellFunction]) -> list[TablePlan]:
    """A plan for each output edge of each arc of the cells, on the grid of the shipped table of the
    same arc (arc_grid: index values only), scaled by the shipped header's units, with the first load
    interval split (decks.split_first_interval)."""
    sc = corner.scales
    extra = grid_points()
    plans = []
    for cf in funcs:
        for a in cf.arcs():
            for e in cellsmod.EDGES:
                sides = cf.arc_side_states(a, e)
                if not sides:
                    continue
                g = arc_grid(corner, cf, a, e)
                loads = [x * sc["cap"] for x in g.index_2]
                n = extra.pop(f"{cf.name} {a.related_pin} to {a.pin} {e}", decks.ARC_FIRST_LOAD_POINTS)
                plans.append(TablePlan(cf, a, e, g, [x * sc["time"] for x in g.index_1],
                                       decks.split_first_interval(loads, n), sides))
    names = {cf.name for cf in funcs}
    unknown = [k for k in extra if k.split()[0] in names]
    if unknown:
        raise cellsmod.CellError(f"{GRIDS_FILE}: {', '.join(unknown)} name no table of the cells")
    return plans


GRIDS_FILE = "data/cells/grids.toml"


def grid_points(text: str | None = None) -> dict[str, int]:
    """The tables of the grids file (package data, data/cells/grids.toml) and the points each adds
    inside its first load interval: "cell related_pin to pin out_edge" -> count."""
    data = _grids_file(text)
    out = {}
    for k, v in data.items():
        parts = k.split()
        if parts[-1:] == ["pulse"]:
            continue                    # a pulse-width table's entry: pulse_points_of_grids
        if not (len(parts) == 5 and parts[2] == "to" and parts[4] in cellsmod.EDGES):
            raise cellsmod.CellError(f"{GRIDS_FILE}: {k!r} is not \"cell related_pin to pin rise|fall\"")
        if not isinstance(v, dict) or set(v) != {"first_load_points"}:
            raise cellsmod.CellError(f"{GRIDS_FILE}: {k}: the one key is first_load_points")
        n = v["first_load_points"]
        if isinstance(n, bool) or not isinstance(n, int) or not 0 <= n <= 9:
            raise cellsmod.CellError(f"{GRIDS_FILE}: {k}: first_load_points {n!r} is not a count from 0 to 9")
        out[k] = n
    return out


def _grids_file(text: str | None) -> dict:
    """The grids file (package data, data/cells/grids.toml, or `text`), parsed."""
    import tomllib
    from importlib import resources
    if text is None:
        text = resources.files("inputleaksheet").joinpath("data", "cells", "grids.toml").read_text()
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise cellsmod.CellError(f"{GRIDS_FILE} does not parse: {e}") from e


def pulse_points_of_grids(text: str | None = None) -> dict[str, int]:
    """The pulse-width tables of the grids file and the points each adds past the knee of its first slew
    interval: "cell pin high|low pulse" -> count."""
    data = _grids_file(text)
    out = {}
    for k, v in data.items():
        parts = k.split()
        if parts[-1:] != ["pulse"]:
            continue
        if not (len(parts) == 4 and parts[2] in ("high", "low")):
            raise cellsmod.CellError(f"{GRIDS_FILE}: {k!r} is not \"cell pin high|low pulse\"")
        if not isinstance(v, dict) or set(v) != {"knee_points"}:
            raise cellsmod.CellError(f"{GRIDS_FILE}: {k}: the one key is knee_points")
        n = v["knee_points"]
        if isinstance(n, bool) or not isinstance(n, int) or not 0 <= n <= 9:
            raise cellsmod.CellError(f"{GRIDS_FILE}: {k}: knee_points {n!r} is not a count from 0 to 9")
        out[k] = n
    return out


def characterise(runner: Runner, corner: decks.Corner, funcs: list[cellsmod.CellFunction],
                 b: Bounds, sb: SearchBounds) -> dict[str, dict]:
    """Every state and pin of the cells; returns the results-store record of each cell."""
    kit = corner.kit
    subs = {cf.name: kitmod.read_subckt(kit.stdcell_spice, cf.name) for cf in funcs}
    devices = corner.devices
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

    # the arc decks start from the settled side states too: probes and one-side-state sweeps here
    th = corner.thresholds
    plans = table_plans(corner, funcs)
    slews = pincap_slews(plans, th)
    cap_jobs = [Job("pincap", (cf, subs[cf.name], p, s, settled[(cf.name, s.when)], slews))
                for cf, p, s in sides]

    def arc_jobs(plan, runs):
        return [Job("arc", (plan.cf, subs[plan.cf.name], plan.arc, plan.out_edge, st,
                            settled[(plan.cf.name, st.when)], slew, loads, th)) for st, slew, loads in runs]
    first = [(pl, arc_jobs(pl, pl.probe_runs() or pl.sweep_runs())) for pl in plans]
    arc_first = [j for _, js in first for j in js]

    # the pulse-width searches, the longest (most side states) first
    pulses = sorted(pulse_plans(corner, funcs), key=lambda pp: -len(pp.sides))
    pulse_jobs = [Job("pulse", (pp.cf, subs[pp.cf.name], pp.pin, pp.level, pp.sides,
                                [settled[(pp.cf.name, st.when)] for st in pp.sides], pp.slews, sb),
                       {"knee_points": pp.knee_points})
                  for pp in pulses]
    runner.plan(len(bank_jobs) - len(funcs) + len(arc_first) + len(pulse_jobs))
    results = run_jobs(runner, corner, pulse_jobs + bank_jobs + cap_jobs + arc_first)
    pulse_recs: dict[str, list] = {cf.name: [] for cf in funcs}
    for pp, r in zip(pulses, results[:len(pulse_jobs)]):
        pulse_recs[pp.cf.name].append(pp.table(r))
    results = results[len(pulse_jobs):]
    rows: dict[str, list] = {cf.name: [] for cf in funcs}
    for (cf, _), bk in zip(chunks, results[:len(bank_jobs)]):
        rows[cf.name] += [(bk["key"], row) for row in bk["rows"]]
    caps: dict[tuple[str, str], list[dict]] = {}
    for (cf, p, _), r in zip(sides, results[len(bank_jobs):len(bank_jobs) + len(cap_jobs)]):
        caps.setdefault((cf.name, p), []).append(r)
    k = len(bank_jobs) + len(cap_jobs)
    swept: dict[int, list] = {}
    second = []
    for n, (pl, js) in enumerate(first):
        part = results[k:k + len(js)]
        k += len(js)
        if len(pl.sides) == 1:
            swept[n] = part
        else:
            pl.take_probes(part)
            second.append((n, arc_jobs(pl, pl.sweep_runs())))
    runner.plan(sum(len(js) for _, js in second))
    results = run_jobs(runner, corner, [j for _, js in second for j in js])
    k = 0
    for n, js in second:
        swept[n] = results[k:k + len(js)]
        k += len(js)
    tables: dict[str, list] = {cf.name: [] for cf in funcs}
    for n, pl in enumerate(plans):
        tables[pl.cf.name].append(pl.table(swept[n]))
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
                        "devices": devs, "states": states, "pins": pins, "tables": tables[cf.name],
                        "pulses": sorted(pulse_recs[cf.name], key=lambda t: (cf.inputs.index(t["pin"]), -t["level"]))}
    return out


def cycles(runner: Runner, corner: decks.Corner, funcs: list[cellsmod.CellFunction], records: dict[str, dict],
           b: Bounds, rel: float, abs_: float) -> dict[str, dict[str, dict]]:
    """The switching cycle of every input of the cells (`records`: their results-store records at the
    corner), each from the pin's first side state, with the first slew of the pin-capacitance deck: cell ->
    pin -> sim.cycle's record. The side states' settle runs come from the cache of `sim`."""
    subs = {cf.name: kitmod.read_subckt(corner.kit.stdcell_spice, cf.name) for cf in funcs}
    slew = pincap_slews(table_plans(corner, funcs), corner.thresholds)[0]
    sides = [(cf, p, cf.side_states(p)[0]) for cf in funcs for p in cf.inputs]
    settle_jobs = {(cf.name, s.when): Job("settle", (cf, subs[cf.name], s, b)) for cf, _, s in sides}
    runner.plan(len(settle_jobs) + len(sides))
    settled = dict(zip(settle_jobs, run_jobs(runner, corner, list(settle_jobs.values()))))
    jobs = []
    for cf, p, s in sides:
        bank = {st["when"]: st["pins_A"][p] for st in records[cf.name]["states"]}
        jobs.append(Job("cycle", (cf, subs[cf.name], p, s, settled[(cf.name, s.when)], slew, bank, rel, abs_)))
    out: dict[str, dict[str, dict]] = {cf.name: {} for cf in funcs}
    for (cf, p, _), r in zip(sides, run_jobs(runner, corner, jobs)):
        out[cf.name][p] = r
    return out


# ---------------------------------------------------------------- pulse widths

# The rules of the pulse-width search, part of every search's key: a change to its judge, seeds or grid
# renames them, so that no record of the old rules is read back.
PULSE_RULES = "pulse 5"


@dataclass(frozen=True)
class SearchBounds:
    """spec/bounds.toml [constraints]: what a pulse-width search needs besides its limits."""
    limits: searchmod.Limits
    rail_rel: float
    load_F: float


def search_bounds(b: dict) -> SearchBounds:
    c = b.get("constraints")
    lim = searchmod.Limits.of(b)
    try:
        rail, load = float(c["rail_rel"]), float(c["load_F"])
    except (KeyError, TypeError, ValueError) as e:
        raise searchmod.SearchError(f"[constraints] lacks a number: {e}") from None
    if not (0 < rail < 0.5 and load > 0):
        raise searchmod.SearchError(f"[constraints] rail_rel {rail!r} or load_F {load!r} is out of range")
    return SearchBounds(lim, rail, load)


def pulse_name(pin: str, level: int) -> str:
    return f"{pin} {'high' if level else 'low'} pulse"


def pulse_first_seed(ramp: float) -> tuple[float, float]:
    """The seed and step of a pulse search with no neighbour: the ramp and 100 ps, a quarter of that."""
    seed = ramp + 100e-12
    return seed, seed / 4


def seed_1d(known: dict[float, float], x: float, resolution: float) -> tuple[float, float] | None:
    """The seed and step of a search at slew x from the values already found along one slew axis:
    interpolated between the nearest known points on either side, else extrapolated along the line
    through the two nearest on one side, else the one known value with a step of a quarter of it. Lines
    run in the square root of the slew, along which pulse widths bend least. The step of
    a line is a tenth of the move from the nearest point, at least 4 resolutions, 2 ps and 2% of the
    seed."""
    r = {k ** 0.5: v for k, v in known.items()}
    x = x ** 0.5
    below = sorted(k for k in r if k < x)
    above = sorted(k for k in r if k > x)
    if below and above:
        a, b = below[-1], above[0]
        seed = r[a] + (r[b] - r[a]) * (x - a) / (b - a)
        near = r[a] if x - a <= b - x else r[b]
    elif len(below) >= 2 or len(above) >= 2:
        a, b = (below[-2], below[-1]) if len(below) >= 2 else (above[1], above[0])
        seed = r[b] + (r[b] - r[a]) * (x - b) / (b - a)
        near = r[b]
    elif below or above:
        v = r[(below or above)[-1 if below else 0]]
        return v, max(4 * resolution, 2e-12, 0.25 * abs(v))
    else:
        return None
    return seed, max(4 * resolution, 2e-12, 0.1 * abs(seed - near), 0.02 * abs(seed))


def _part(sides: list[cellsmod.State], p: "searchmod.Candidate") -> dict:
    """A side state's part in a search over side states, for the record."""
    if p.outcome is None:
        return {"when": sides[p.index].when, "value_s": None, "failing_s": None,
                "evaluations": [{"value_s": p.tried.value, "passed": p.tried.passed, "why": p.tried.why}]}
    return {"when": sides[p.index].when, **p.outcome.record()}


def pulse_judge(session, cf: cellsmod.CellFunction, pin: str, level: int, state: cellsmod.State,
                corner: decks.Corner, ramps: tuple[float, float], rail_rel: float):
    """The pass function of a pulse search in one side state: after the pulse every output has taken,
    and kept to the end of the window, the level the function gives it."""
    i = cf.inputs.index(pin)
    during = tuple(level if k == i else b for k, b in enumerate(state.vector))
    q2 = cf.next_stored(during, state.vector, cf.next_stored(state.vector, during, state.stored))
    want = cf.output_levels(q2, state.vector)
    saves = [f"v({decks.node(p)})" for p in cf.outputs]

    def judge(width: float) -> tuple[bool, str]:
        pts = measure.pulse_points(level, width, ramps[0], ramps[1], decks.SEARCH_LEAD_S, corner.vdd)
        tstop = float(decks.fmt(pts[-1][0] + decks.SEARCH_WINDOW_S))
        plot = session.evaluate([decks.alter_pwl(pin, pts), decks.search_tran(tstop)], saves, tstop)
        whys = []
        for p in cf.outputs:
            ok, why = measure.taken_and_kept(plot["time"], plot[f"v({decks.node(p)})"], want[p], corner.vdd,
                                             rail_rel)
            whys.append(f"{p} {why}")
            if not ok:
                return False, "; ".join(whys)
        return True, "; ".join(whys)
    return judge


def pulse_table(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt, pin: str,
                level: int, sides: list[cellsmod.State], settled: list[dict], slews: list[float],
                sb: SearchBounds, seeds: list[float] | None = None, knee_points: int | None = None) -> dict:
    """The least width of a pulse of `pin` to `level` at each input slew, the greatest over the side states.

    One ngspice session a side state (search.sp, driven through the pipe mode) serves every slew. The first
    and last slew take every side state, the other slews the side states that won at those two. At each
    slew the side state predicted widest is searched from its own or the neighbouring slews' values (the
    first slew from a seed of its ramp); every other is tried once at the greatest width so far, and
    searched only when it fails there (search.greatest). With `seeds` (an unseen point's interpolated value) each slew's first search
    starts there, its step the unseen-points bound. With `knee_points` (a table's grid) the first slew
    interval gains its knee and that many points past it (decks.knee_slews) once the first slew's width
    is found."""
    th = corner.thresholds
    first_edge = "rise" if level else "fall"
    second_edge = "fall" if level else "rise"
    name = pulse_name(pin, level)
    out_pin = next(p for p in cf.outputs if cf.output_function[p] == "IQ")
    decks_ = [decks.search(corner, cf, sub, st, s["nodes_V"], [pin], out_pin, sb.load_F, name)
              for st, s in zip(sides, settled)]
    params = {"procedure": "pulse", "rules": PULSE_RULES, "pin": pin, "level": level, "slews_s": list(slews),
              "ramps_s": [[th.ramp(x, first_edge), th.ramp(x, second_edge)] for x in slews],
              "resolution_s": sb.limits.resolution_s, "max_steps": sb.limits.max_steps, "rail_rel": sb.rail_rel,
              "load_F": sb.load_F, "window_s": decks.SEARCH_WINDOW_S, "lead_s": decks.SEARCH_LEAD_S,
              "ceiling_s": decks.PULSE_CEILING_S,
              "seeds_s": seeds, "knee_points": knee_points, "sides": [st.when for st in sides]}

    def fn(open_session) -> dict:
        found: dict[float, dict] = {}
        known: dict[float, float] = {}
        own: dict[int, dict[float, float]] = {i: {} for i in range(len(sides))}
        winners: list[int] = []
        misses: list[float] = []
        todo = list(slews) if seeds is not None else [slews[0], slews[-1]] + list(slews[1:-1])
        probes = set(slews) if seeds is not None else {slews[0], slews[-1]}
        while todo:
            slew = todo.pop(0)
            ramps = (th.ramp(slew, first_edge), th.ramp(slew, second_edge))
            if seeds is not None:
                seed = seeds[slews.index(slew)]
                step = max(4 * sb.limits.resolution_s, UNSEEN_STEP_REL * abs(seed))
            else:
                seeded = seed_1d(known, slew, sb.limits.resolution_s)
                seed, step = seeded or pulse_first_seed(max(ramps))
                if seeded and misses and len(known) >= 2:
                    step = adaptive_step(misses, sb.limits.resolution_s)
            seed = min(max(seed, sb.limits.resolution_s), decks.PULSE_CEILING_S)

            # every side state at a probe slew, the probes' winners elsewhere, each from its own values
            # where it has them, the one predicted widest first
            order = list(range(len(sides))) if slew in probes else winners
            mine = {i: seed_1d(own[i], slew, sb.limits.resolution_s) if seeds is None and len(own[i]) >= 2 else None
                    for i in order}
            order = sorted(order, key=lambda i: (mine[i] is None, -(mine[i] or (0, 0))[0], i not in winners))

            def seed_of(i: int) -> tuple[float, float]:
                if mine[i] is None:
                    return seed, step
                return min(max(mine[i][0], sb.limits.resolution_s), decks.PULSE_CEILING_S), \
                    adaptive_step(misses, sb.limits.resolution_s) if misses else mine[i][1]
            k, o, parts = searchmod.greatest(
                order, lambda i: pulse_judge(open_session(i), cf, pin, level, sides[i], corner, ramps, sb.rail_rel),
                seed_of, sb.limits, what_of=lambda i: f"{cf.name} {name} side {sides[i].hexcode} slew "
                                                      f"{slew * 1e9:.4g} ns",
                floor=sb.limits.resolution_s, ceiling=decks.PULSE_CEILING_S)
            for p in parts:
                if p.outcome is not None:
                    own[p.index][slew] = p.outcome.value
            if slew in probes and k not in winners:
                winners.append(k)
            if seeds is None and len(known) >= 2:
                misses.append(abs(o.value - seed))
            known[slew] = o.value
            found[slew] = {"slew_s": slew, "value_s": o.value, "failing_s": o.failing, "winner": sides[k].when,
                           "probe": slew in probes, "searches": [_part(sides, p) for p in parts]}

            # split the first interval at the knee: the slew whose ramp equals the width found there
            if slew == slews[0] and knee_points is not None and len(slews) > 1:
                knee = o.value / th.ramp(1.0, first_edge)
                todo += decks.knee_slews(slew, slews[1], knee, knee_points)
        return {"cell": cf.name, "pin": pin, "level": level, "points": [found[x] for x in sorted(found)]}

    return runmod.run_search(runner, f"{cf.name} {name}", decks_, params, fn, kind="pulse")


# an unseen point's search starts at the interpolated value, its step this share of it (the bound's share)
UNSEEN_STEP_REL = 0.05


@dataclass
class PulsePlan:
    """One min_pulse_width table of a cell: a pin's pulse to a level, its side states and the input slews
    of the kit's table of the same pin (index values only)."""
    cf: cellsmod.CellFunction
    pin: str
    level: int
    sides: list[cellsmod.State]
    slews: list[float]               # the kit's index values
    kit_template: str
    knee_points: int

    @property
    def name(self) -> str:
        return pulse_name(self.pin, self.level)

    def table(self, rec: dict) -> dict:
        """The results-store record of the table from its search record."""
        pts = rec["points"]
        return {"pin": self.pin, "related_pin": self.pin, "level": self.level, "timing_type": "min_pulse_width",
                "constraint": "rise_constraint" if self.level else "fall_constraint",
                "template": f"inputleaksheet_mpw_{len(pts)}", "kit_template": self.kit_template,
                "variable_1": "constrained_pin_transition", "index_1_s": [p["slew_s"] for p in pts],
                "values_s": [p["value_s"] for p in pts], "failing_s": [p["failing_s"] for p in pts],
                "winner": [p["winner"] for p in pts], "side_states": [st.when for st in self.sides],
                "evaluations": rec["evaluations"], "key": rec["key"],
                "searches": [[{"when": s["when"], "value_s": s["value_s"], "evaluations": len(s["evaluations"])}
                              for s in p["searches"]] for p in pts]}


def pulse_plans(corner: decks.Corner, funcs: list[cellsmod.CellFunction]) -> list[PulsePlan]:
    """A plan for each pulse a cell's min_pulse_width groups constrain, on the input slews of the kit's
    table of the same pin and constraint, scaled by the shipped header's units, with the first slew
    interval split at its knee once the first slew is found (decks.knee_slews; the count of points past the
    knee from the grids file's pulse entries)."""
    sc = corner.scales
    extra = pulse_points_of_grids()
    plans = []
    for cf in funcs:
        for pin, level in cf.pulses():
            sides = cf.pulse_side_states(pin, level)
            if not sides:
                raise cellsmod.CellError(f"{cf.name}: no side state for a {pulse_name(pin, level)}")
            g = corner.grid1(cf.name, pin, pin, "min_pulse_width", "rise_constraint" if level else "fall_constraint")
            n = extra.pop(f"{cf.name} {pulse_name(pin, level)}", decks.PULSE_KNEE_POINTS)
            plans.append(PulsePlan(cf, pin, level, sides, [x * sc["time"] for x in g.index_1], g.template, n))
    names = {cf.name for cf in funcs}
    unknown = [k for k in extra if k.split()[0] in names]
    if unknown:
        raise cellsmod.CellError(f"{GRIDS_FILE}: {', '.join(unknown)} name no pulse-width table of the cells")
    return plans


def adaptive_step(misses: list[float], resolution: float) -> float:
    """A search's first step from how far the seeds of the table's last three points missed their
    values: a quarter more than the greatest miss, at least two resolutions. A step near the miss needs
    one move to bracket the boundary and few halvings after it."""
    return max(2 * resolution, 1.25 * max(misses[-3:]))
