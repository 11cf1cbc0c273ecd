"""Characterisation of cells at a corner: settle runs, the bank .op, pin capacitance.

Everything runs through the runner (one ngspice process a deck, cached by key); this module turns
raw files into the numbers of the results store.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import cells as cellsmod
from . import decks
from . import kit as kitmod
from . import measure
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
    """A state's sequence, then a hold doubled until the power and every saved node have settled.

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
        bad = measure.rail_check(outs, cf.output_levels(state.stored), corner.vdd)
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
            return {
                "key": key, "hold_s": hold, "doublings": doubling,
                "power_W": measure.time_mean(t, power, t0, stop),
                "i_vdd_A": measure.time_mean(t, i_vdd, t0, stop),
                "pins_A": {p: measure.time_mean(t, i_pins[p], t0, stop) for p in cf.inputs},
                "tenths_agree": tl.agree, "remaining_drift": tl.remaining,
                "outputs_V": outs, "nodes_V": nodes, "history": history}
        hold *= 2
    raise StateError(f"{cf.name} {state.when}: not settled after {b.max_doublings} doublings: "
                     + "; ".join(f"hold {h['hold_s'] * 1e6:g} us: power tenths agree {h['agree'] * 100:.3g}%, "
                                 f"drift to come {h['remaining'] * 100:.3g}%; worst node {h['node']} "
                                 f"({h['node_V']:.4f} V) tenths agree {h['node_agree'] * 100:.3g}% of VDD, "
                                 f"drift to come {h['node_remaining'] * 100:.3g}% of VDD" for h in history)
                     + f" (bound {b.tenths_agree_rel * 100:g}%)")


def bank(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
         states: list[cellsmod.State], settles: list[dict], vdd: float | None = None) -> dict:
    """One .op of all states; every instance must hold the rails its settle run held."""
    vdd = corner.vdd if vdd is None else vdd
    nodesets = [s["nodes_V"] for s in settles]
    deck = decks.bank_op(corner, cf, sub, states, nodesets, vdd)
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
        for p, lev in cf.output_levels(s.stored).items():
            want[p.lower()] = lev
            seen[p.lower()] = float(plot[f"v({decks.node(p)}_{k})"][0])
        bad = measure.rail_check(seen, want, vdd)
        if bad:
            raise StateError(f"{cf.name} {s.when}: the bank .op left its rails (instance X{k}; nodes named as "
                             f"in its settle run): " + "; ".join(bad)
                             + f" (deck {key[:12]})")
        rows.append({"i_vdd_A": i_vdd, "i_vss_A": i_vss, "pins_A": pins, "pin_volts_V": volts,
                     "power_W": measure.state_power(vdd, i_vdd, {p: (volts[p], pins[p]) for p in cf.inputs}),
                     "outputs_V": {p: seen[p.lower()] for p in cf.outputs}})
    return {"key": key, "vdd": vdd, "rows": rows}


def pin_capacitance(runner: Runner, corner: decks.Corner, cf: cellsmod.CellFunction, sub: kitmod.Subckt,
                    pin: str, state: cellsmod.State, tmax_s: float = decks.PINCAP_TMAX_S) -> dict:
    deck, info = decks.pincap(corner, cf, sub, pin, state, tmax_s)
    key = runner.key(deck)
    plot = runner.run(deck)[0]
    t = plot["time"]
    for when_t in (info["t_fall"], info["tstop"]):
        idx = int(min(len(t) - 1, max(0, t.searchsorted(when_t) - 1)))
        outs = {p: float(plot[f"v({decks.node(p)})"][idx]) for p in cf.outputs}
        bad = measure.rail_check(outs, cf.output_levels(state.stored), corner.vdd)
        if bad:
            raise StateError(f"{cf.name} pin {pin} side state {state.when}: the ramp switched an output: "
                             + "; ".join(bad) + f" (deck {key[:12]})")
    ch = measure.pin_charge(t, -plot[f"i({decks.source_name(pin).lower()})"], corner.vdd, info["t_rise"],
                            info["t_fall"], info["ramp"], info["window"], before=info["window"] / 10)
    return {"when": state.when, "key": key, "c_rise_F": ch.c_rise, "c_fall_F": ch.c_fall,
            "ramp_s": info["ramp"], "window_s": info["window"], "tmax_s": tmax_s}


def characterise(runner: Runner, corner: decks.Corner, funcs: list[cellsmod.CellFunction],
                 b: Bounds) -> dict[str, dict]:
    """Every state and pin of the cells; returns the results-store record of each cell."""
    kit = corner.kit
    subs = {cf.name: kitmod.read_subckt(kit.stdcell_spice, cf.name) for cf in funcs}
    settle_jobs = [(cf, s) for cf in funcs for s in cf.states()]
    cap_jobs = [(cf, p, s) for cf in funcs for p in cf.inputs for s in cf.side_states(p)]
    runner.plan(len(settle_jobs) + len(cap_jobs) + len(funcs))

    def job(item):
        if len(item) == 2:
            cf, s = item
            return settle_state(runner, corner, cf, subs[cf.name], s, b)
        cf, p, s = item
        return pin_capacitance(runner, corner, cf, subs[cf.name], p, s)

    results = runner.map(job, settle_jobs + cap_jobs)
    settled = dict(zip([(cf.name, s.when) for cf, s in settle_jobs], results[:len(settle_jobs)]))
    caps = list(zip(cap_jobs, results[len(settle_jobs):]))

    banks = runner.map(lambda cf: bank(runner, corner, cf, subs[cf.name], cf.states(),
                                       [settled[(cf.name, s.when)] for s in cf.states()]), funcs)
    out = {}
    for cf, bk in zip(funcs, banks):
        macro = kitmod.read_lef_macro(kit.lef, cf.name)
        states = []
        for s, row in zip(cf.states(), bk["rows"]):
            st = settled[(cf.name, s.when)]
            states.append({"when": s.when, "code": s.hexcode,
                           "vector": dict(zip(cf.inputs, s.vector)), "stored": s.stored,
                           "leakage_power_W": row["power_W"], "i_vdd_A": row["i_vdd_A"],
                           "i_vss_A": row["i_vss_A"], "pins_A": row["pins_A"],
                           "pin_volts_V": row["pin_volts_V"], "outputs_V": row["outputs_V"],
                           "bank_key": bk["key"],
                           "settle": {k: v for k, v in st.items() if k != "nodes_V"}})
        pins = {}
        for p in cf.inputs:
            sides = [r for (c, pp, s), r in caps if c.name == cf.name and pp == p]
            summ = measure.summarise_capacitance([r["c_rise_F"] for r in sides], [r["c_fall_F"] for r in sides])
            pins[p] = {**{k + ("" if k.endswith("range") else "_F"): v for k, v in summ.items()},
                       "side_states": sides}
        out[cf.name] = {"cell": cf.name, "corner": corner.name, "section": corner.section,
                        "process": corner.process, "vdd_V": corner.vdd, "temp_C": corner.temp,
                        "area_um2": macro.area, "inputs": cf.inputs, "outputs": cf.outputs,
                        "states": states, "pins": pins}
    return out
