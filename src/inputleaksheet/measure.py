"""Numbers from raw files: tail means, the settling rule, state leakage, pin capacitance, gate current
and tunneling capacitance, the power of a transistor.

Signs: ngspice reports a voltage source's current flowing into its + terminal, so the current a source
delivers into the cell is minus that. Every current here is the one delivered into the cell.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields

import numpy as np


class MeasureError(Exception):
    """A measurement whose input cannot give a number."""


# ---------------------------------------------------------------- time-weighted means

def time_integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Trapezoid integral of y over [t0, t1], with y interpolated at the ends."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("time and value vectors must be 1-D, equal and at least 2 long")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time vector is not increasing")
    tol = 1e-9 * (t[-1] - t[0])      # the deck's stop time as printed, against the last point
    if not (t[0] - tol <= t0 < t1 <= t[-1] + tol):
        raise MeasureError(f"window [{t0:g}, {t1:g}] s is not inside [{t[0]:g}, {t[-1]:g}] s")
    t0, t1 = max(t0, t[0]), min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def time_mean(t, y, t0: float, t1: float) -> float:
    return time_integral(t, y, t0, t1) / (t1 - t0)


# ---------------------------------------------------------------- settling rule

@dataclass
class Tail:
    means: list[float]      # time-weighted means of the last three tenths of the hold, oldest first
    agree: float            # |m10 - m9| / |m10|
    remaining: float | None     # extrapolated drift still to come, over |m10|; None: the drift does not slow
    settled: bool

    @property
    def drift(self) -> str:
        """The drift still to come in words: its share, or that it does not slow down."""
        return "not slowing" if self.remaining is None else f"{self.remaining * 100:.3g}% to come"

    @property
    def worst(self) -> float:
        """The larger of the two figures; a drift that does not slow counts above any figure."""
        return float("inf") if self.remaining is None else max(self.agree, self.remaining)


NOISE_REL = 1e-4   # the decks' reltol: a change of a tenth's mean below this share is numerical, not drift


def tail(t, y, hold_start: float, hold_stop: float, rel: float, ref: float | None = None) -> Tail:
    """The settling rule on the hold [hold_start, hold_stop].

    Settled when the time-weighted means of the last two tenths agree within rel, and the drift still
    to come, extrapolated from the decay over the last three tenths, is below rel too. With tenth means
    m8, m9, m10, d1 = m9 - m8 and d2 = m10 - m9, the drift decays by r = d2/d1 a tenth and what is
    left is d2 * r / (1 - r). A drift that does not slow down (r >= 1) has no end in sight: its
    remaining drift is None, and it is not settled.
    A d2 within NOISE_REL of the reference, or tenths that do not drift one way (r <= 0), leave |d2|.

    Both figures are shares of the reference: |m10| for a power or a current, VDD for a node voltage
    (`ref`), so that a node near 0 V is not judged by its own tiny value.
    """
    h = hold_stop - hold_start
    if h <= 0:
        raise MeasureError("empty hold")
    edges = [hold_start + h * k / 10 for k in (7, 8, 9, 10)]
    m = [time_mean(t, y, a, b) for a, b in zip(edges, edges[1:])]
    if ref is None:
        ref = abs(m[2])
        if ref == 0.0:
            raise MeasureError("tail mean is exactly zero: no current to settle")
    elif not ref > 0:
        raise MeasureError(f"the reference of a drift must be positive, not {ref!r}")
    d1, d2 = m[1] - m[0], m[2] - m[1]
    if abs(d2) <= NOISE_REL * ref or d1 == 0.0 or d2 / d1 <= 0:
        remaining = abs(d2) / ref
    else:
        r = d2 / d1
        remaining = abs(d2) * r / (1 - r) / ref if r < 1 else None
    agree = abs(d2) / ref
    return Tail(m, agree, remaining, agree <= rel and remaining is not None and remaining <= rel)


@dataclass
class Settling:
    power: Tail             # the rule on the power, relative to its own tail
    node: str | None        # the node whose drift is largest against VDD (None: no node saved)
    node_tail: Tail | None  # the rule on that node, relative to VDD
    settled: bool           # the power and every node settled


def settling(t, power, nodes: dict, hold_start: float, hold_stop: float, rel: float, vdd: float) -> Settling:
    """The settling rule on a hold: the power, and every node voltage with its drift measured against VDD.

    A node drifting while the power stays flat is not settled (second review, finding 11: a stack node
    of sg13g2_dlhq_1 moves for tens of microseconds after the power has plateaued). The node reported
    is the one with the largest of its two figures (tenths agree, drift to come).
    """
    p = tail(t, power, hold_start, hold_stop, rel)
    worst_name, worst = None, None
    ok = p.settled
    for name, v in nodes.items():
        nt = tail(t, v, hold_start, hold_stop, rel, ref=vdd)
        ok &= nt.settled
        if worst is None or nt.worst > worst.worst:
            worst_name, worst = name, nt
    return Settling(p, worst_name, worst, ok)


# ---------------------------------------------------------------- leakage of a state

def state_power(vdd: float, i_vdd: float, pins: dict[str, tuple[float, float]]) -> float:
    """P(s): power delivered by all sources, VDD*I(VDD) + sum of V(pin)*I(pin), currents into the cell."""
    return vdd * i_vdd + sum(v * i for v, i in pins.values())


def within(a: float, b: float, rel: float, abs_: float) -> bool:
    """A two-part bound: |a - b| <= max(rel*|b|, abs)."""
    return abs(a - b) <= max(rel * abs(b), abs_)


# ---------------------------------------------------------------- pin capacitance

@dataclass
class Charge:
    """The charge of a rising and a falling ramp of one run, less the baseline, as capacitances
    (charge / VDD): over the ramp alone (c_rise, c_fall), and after it while the cell settles
    (post_rise, post_fall)."""
    c_rise: float       # F
    c_fall: float       # F
    post_rise: float    # F
    post_fall: float    # F
    q_rise: float       # C over the ramp, less the baseline
    q_fall: float


def ramp_charge(t, i, t_ramp: float, ramp: float, window: float, before: float) -> tuple[float, float]:
    """Charge into the pin over a ramp, and over the settling window after it, each less the baseline.

    The baseline is the straight line from the steady current before the ramp (mean over the `before`
    seconds ending at the ramp) at its start to the steady current at the end of the window (mean over
    the window's last tenth). The ramp's charge ends exactly where the ramp ends; what flows later, while
    inner stages switch, is the post-ramp charge.
    """
    if not ramp > 0 or not window > 0 or not before > 0:
        raise MeasureError(f"ramp {ramp:g} s, window {window:g} s and baseline {before:g} s must be above 0")
    t_top = t_ramp + ramp
    t_end = t_top + window
    i0 = time_mean(t, i, t_ramp - before, t_ramp)
    i1 = time_mean(t, i, t_end - window / 10, t_end)
    slope = (i1 - i0) / (t_end - t_ramp)

    # trapezoids of the baseline over each part
    def base(a, b):
        return (b - a) * (i0 + slope * (0.5 * (a + b) - t_ramp))
    q_ramp = time_integral(t, i, t_ramp, t_top) - base(t_ramp, t_top)
    q_post = time_integral(t, i, t_top, t_end) - base(t_top, t_end)
    return q_ramp, q_post


def pin_charge(t, i_pin, vdd: float, t_rise: float, t_fall: float, ramp_rise: float, ramp_fall: float,
               window: float, before: float) -> Charge:
    """Rise and fall capacitance from the charge over a rising and a falling ramp of one run, and the
    post-ramp charge after each."""
    q_r, post_r = ramp_charge(t, i_pin, t_rise, ramp_rise, window, before)
    q_f, post_f = ramp_charge(t, i_pin, t_fall, ramp_fall, window, before)
    if q_r <= 0 or q_f >= 0:
        raise MeasureError(f"pin charge has the wrong sign: rise {q_r:.3e} C, fall {q_f:.3e} C")
    return Charge(q_r / vdd, -q_f / vdd, post_r / vdd, -post_f / vdd, q_r, q_f)


def summarise_capacitance(rise: list[float], fall: list[float], rise_all: list[float] | None = None,
                          fall_all: list[float] | None = None) -> dict:
    """Liberty's figures of a pin: rise and fall capacitance, the means of `rise` and `fall` (its side
    states at the first slew); their ranges, the least and greatest of `rise_all` and `fall_all` (every
    side state at every slew; by default the same lists); capacitance, the mean of rise and fall."""
    rise_all = rise if rise_all is None else rise_all
    fall_all = fall if fall_all is None else fall_all
    if not rise or not fall or not rise_all or not fall_all:
        raise MeasureError("no side state to take a capacitance from")
    for name, xs in (("rise", rise_all), ("fall", fall_all)):
        if not all(math.isfinite(x) and x > 0 for x in xs):
            raise MeasureError(f"a {name} capacitance that is not a finite number above 0: {xs}")
    r = float(np.mean(rise))
    f = float(np.mean(fall))
    lo_r, hi_r = float(min(rise_all)), float(max(rise_all))
    lo_f, hi_f = float(min(fall_all)), float(max(fall_all))
    return {"rise_capacitance": r, "fall_capacitance": f, "capacitance": 0.5 * (r + f),
            "rise_capacitance_range": [lo_r, hi_r], "fall_capacitance_range": [lo_f, hi_f]}


def rail_check(values: dict[str, float], want: dict[str, int], vdd: float, frac: float = 0.10) -> list[str]:
    """Outputs or nodes that are not within frac*VDD of the rail the state names."""
    bad = []
    for n, level in want.items():
        if n not in values:
            raise MeasureError(f"no voltage for {n}")
        v = values[n]
        target = level * vdd
        if abs(v - target) > frac * vdd:
            bad.append(f"{n} = {v:.4f} V (wants {target:.2f} V)")
    return bad


# ---------------------------------------------------------------- gate current and tunneling capacitance

@dataclass(frozen=True)
class PinGate:
    """Gate current of an input pin over the states of its cell, and the tunneling capacitance it gives.

    Currents are the ones the pin's source delivers into the cell, sign kept (into the cell positive).
    """
    pin: str
    i_tun_A: float          # mean over states of |I_pin(s)|: the state-independent average
    i_max_A: float          # greatest I_pin(s)
    i_max_when: str         # the state it comes from
    i_min_A: float          # least I_pin(s)
    i_min_when: str
    c_tun_F: float          # |I_max - I_min| / VDD * t_r
    t_r_s: float            # 0-100% time of the pin-capacitance ramp
    c_F: float              # pin capacitance
    c_plus_ctun_F: float    # C + C_tun
    n_states: int

    def record(self) -> dict:
        """The fields, for the results store."""
        return {f.name: getattr(self, f.name) for f in fields(self)}


def _finite(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {x!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{what} is not finite: {v!r}")
    return v


def _positive(x, what: str) -> float:
    v = _finite(x, what)
    if not v > 0:
        raise MeasureError(f"{what} must be positive, not {v!r}")
    return v


def c_tun(i_max: float, i_min: float, vdd: float, t_r: float) -> float:
    """Tunneling capacitance, C_tun = |I_max - I_min| / VDD * t_r (the paper's equation 2), in F."""
    i_max = _finite(i_max, "I_max")
    i_min = _finite(i_min, "I_min")
    vdd = _positive(vdd, "VDD")
    t_r = _positive(t_r, "ramp time t_r")
    return abs(i_max - i_min) / vdd * t_r


def pin_gate(pin: str, currents: list[tuple[str, float]], vdd: float, t_r: float, c: float) -> PinGate:
    """I_tun, I_max, I_min, C_tun and C + C_tun of `pin` from its current in every state.

    `currents` holds (when, A) over the states, in state order. A tie for I_max or I_min takes the
    first state in that order.
    """
    if not isinstance(pin, str) or not pin:
        raise MeasureError(f"pin name must be a non-empty string, not {pin!r}")
    vdd = _positive(vdd, f"VDD for pin {pin}")
    t_r = _positive(t_r, f"ramp time t_r for pin {pin}")
    c = _positive(c, f"pin capacitance of {pin}")
    if not currents:
        raise MeasureError(f"pin {pin}: no state to take a gate current from")
    seen: set[str] = set()
    rows: list[tuple[str, float]] = []
    for k, item in enumerate(currents):
        try:
            when, i = item
        except (TypeError, ValueError):
            raise MeasureError(f"pin {pin}: state {k} is not a (when, current) pair: {item!r}") from None
        if not isinstance(when, str) or not when:
            raise MeasureError(f"pin {pin}: state {k} has no when string: {when!r}")
        if when in seen:
            raise MeasureError(f"pin {pin}: state {when} is given twice")
        seen.add(when)
        rows.append((when, _finite(i, f"pin {pin}: current in state {when}")))
    hi = lo = rows[0]
    for row in rows[1:]:
        if row[1] > hi[1]:
            hi = row
        if row[1] < lo[1]:
            lo = row
    i_tun = sum(abs(i) for _, i in rows) / len(rows)
    ct = c_tun(hi[1], lo[1], vdd, t_r)
    return PinGate(pin, i_tun, hi[1], hi[0], lo[1], lo[0], ct, t_r, c, c + ct, len(rows))


# ---------------------------------------------------------------- the switching cycle

@dataclass(frozen=True)
class Steady:
    """One steady region of a switching cycle against the bank .op: the tunnelling current of the pin
    (time-weighted mean over the region's last tenth) and the bank's gate current of the state."""
    region: str             # OFF or ON
    when: str               # the state the cell is in
    t0: float
    t1: float
    tunnel_A: float
    bank_A: float
    share: float            # |tunnel - bank| over the two-part bound; above 1 is a miss

    @property
    def passed(self) -> bool:
        return self.share <= 1.0


def cycle_check(t, tunnel, regions: list[tuple[str, str, float, float]], bank: dict[str, float], rel: float,
                abs_: float) -> list[Steady]:
    """Each steady region (name, state's when, start, end) of a cycle: the tunnelling current's mean
    over the region's last tenth against the bank .op's gate current of that state (`bank`: when -> A),
    as a share of the bound max(rel * |bank|, abs)."""
    if not regions:
        raise MeasureError("a cycle with no steady region")
    if not (rel > 0 and abs_ > 0):
        raise MeasureError(f"the bound {rel!r}, {abs_!r} A is not above 0")
    out = []
    for name, when, t0, t1 in regions:
        if when not in bank:
            raise MeasureError(f"no bank .op current for state {when}")
        b = _finite(bank[when], f"bank current of {when}")
        m = time_mean(t, tunnel, t1 - (t1 - t0) / 10, t1)
        if not math.isfinite(m):
            raise MeasureError(f"the tunnelling current of region {name} is not finite")
        out.append(Steady(name, when, t0, t1, m, b, abs(m - b) / max(rel * abs(b), abs_)))
    return out


# ---------------------------------------------------------------- power of a transistor

TERMINALS = ("d", "g", "s", "b")


def transistor_power(volts: dict[str, float], currents: dict[str, float]) -> float:
    """p_i = sum over d, g, s, b of V * I, currents into the transistor, in W.

    The source current, if not given, is -(I_d + I_g + I_b) (Kirchhoff).
    """
    for name, d in (("voltage", volts), ("current", currents)):
        extra = sorted(set(d) - set(TERMINALS))
        if extra:
            raise MeasureError(f"{name} of an unknown terminal: {', '.join(map(str, extra))} (terminals are d, g, s, b)")
    v = {}
    for t in TERMINALS:
        if t not in volts:
            raise MeasureError(f"no voltage for terminal {t}")
        v[t] = _finite(volts[t], f"voltage of terminal {t}")
    i = {}
    for t in ("d", "g", "b"):
        if t not in currents:
            raise MeasureError(f"no current for terminal {t}")
        i[t] = _finite(currents[t], f"current into terminal {t}")
    if "s" in currents:
        i["s"] = _finite(currents["s"], "current into terminal s")
    else:
        i["s"] = -(i["d"] + i["g"] + i["b"])
    return sum(v[t] * i[t] for t in TERMINALS)


def dominant(p: dict[str, float], total: float) -> tuple[str, float]:
    """The transistor with the largest p_i and its share p_i / total; a tie takes the first."""
    if not p:
        raise MeasureError("no transistor power to pick the dominant one from")
    total = _positive(total, "total power")
    best, best_p = None, None
    for name, pi in p.items():
        pi = _finite(pi, f"power of transistor {name}")
        if best_p is None or pi > best_p:
            best, best_p = name, pi
    return best, best_p / total


# ---------------------------------------------------------------- delay and transition

@dataclass(frozen=True)
class Thresholds:
    """The library's trip points as fractions of VDD, and slew_derate_from_library (header_from_shipped
    reads them; liberty.thresholds builds this)."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    def ramp(self, slew: float, edge: str) -> float:
        """The rail-to-rail time of a straight ramp whose time between the slew thresholds is
        slew * derate (slew: a table's index value in seconds)."""
        lo, hi = ((self.slew_lower_rise, self.slew_upper_rise) if edge == "rise"
                  else (self.slew_lower_fall, self.slew_upper_fall))
        return slew * self.derate / (hi - lo)


def crossing(t, v, level: float, edge: str, after: float = -math.inf) -> float:
    """The time of the last crossing of `level` in the direction of `edge` ("rise" or "fall") after
    `after`, linearly interpolated between points; none is an error."""
    t = np.asarray(t, dtype=float)
    s = np.asarray(v, dtype=float) - level
    if edge == "rise":
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    elif edge == "fall":
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    else:
        raise MeasureError(f"edge {edge!r} is not rise or fall")
    idx = idx[t[idx + 1] > after]
    if not len(idx):
        raise MeasureError(f"no {edge} crossing of {level:.4g} V after {after:.4g} s")
    i = int(idx[-1])
    return float(t[i] + (t[i + 1] - t[i]) * (0.0 - s[i]) / (s[i + 1] - s[i]))


@dataclass(frozen=True)
class Edge:
    delay: float          # s, input threshold to output threshold
    transition: float     # s, between the slew thresholds, divided by the derate


ARC_SETTLE_FRAC = 0.02     # an arc's output must end within this share of VDD of the rail it reaches


def output_arrived(v_out, vdd: float, out_edge: str, settle_frac: float = ARC_SETTLE_FRAC) -> bool:
    """Whether an output's last point lies within settle_frac of VDD of the rail its edge reaches."""
    end = vdd if out_edge == "rise" else 0.0
    return abs(float(np.asarray(v_out, dtype=float)[-1]) - end) <= settle_frac * vdd


def arc_timing(t, v_in, v_out, vdd: float, th: Thresholds, in_edge: str, out_edge: str, t_start: float,
               settle_frac: float = ARC_SETTLE_FRAC) -> Edge:
    """Delay and transition of one output edge: the input's crossing of its threshold to the output's
    last crossing of its own; the output's last crossings of the slew thresholds; crossings after
    t_start, where the input's ramp starts (with a slow input the output can cross before the input's
    own threshold). The output must start within 10% of the rail it leaves and end within settle_frac
    of the rail it reaches."""
    v_out = np.asarray(v_out, dtype=float)
    start, end = (0.0, vdd) if out_edge == "rise" else (vdd, 0.0)
    if abs(v_out[0] - start) > 0.1 * vdd:
        raise MeasureError(f"the output starts at {v_out[0]:.4f} V, not within 10% of {start:g} V")
    if not output_arrived(v_out, vdd, out_edge, settle_frac):
        raise MeasureError(f"the output ends at {v_out[-1]:.4f} V, not within {settle_frac:.0%} of {end:g} V: "
                           f"the window is too short")
    t_in = crossing(t, v_in, (th.input_rise if in_edge == "rise" else th.input_fall) * vdd, in_edge, t_start)
    t_out = crossing(t, v_out, (th.output_rise if out_edge == "rise" else th.output_fall) * vdd, out_edge, t_start)
    if out_edge == "rise":
        t_a = crossing(t, v_out, th.slew_lower_rise * vdd, "rise", t_start)
        t_b = crossing(t, v_out, th.slew_upper_rise * vdd, "rise", t_start)
    else:
        t_a = crossing(t, v_out, th.slew_upper_fall * vdd, "fall", t_start)
        t_b = crossing(t, v_out, th.slew_lower_fall * vdd, "fall", t_start)
    return Edge(t_out - t_in, (t_b - t_a) / th.derate)


# ---------------------------------------------------------------- pulse widths

def taken_and_kept(t, v, level: int, vdd: float, rail_rel: float, after: float = 0.0) -> tuple[bool, str]:
    """Whether an output has taken `level` (within rail_rel of VDD of its rail) after `after` and kept
    it to the last point: (passed, why). A value it took and left again counts as lost."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError(f"a waveform of {len(t)} times and {len(v)} values is not one trace")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
        raise MeasureError("a waveform holds a value that is not finite")
    rail = level * vdd
    inside = np.abs(v - rail) <= rail_rel * vdd
    later = t >= after
    if not inside[later].any():
        return False, f"never within {rail_rel:.0%} of {rail:g} V (ends at {v[-1]:.4f} V)"
    first = int(np.argmax(inside & later))
    if not inside[first:].all():
        left = first + int(np.argmin(inside[first:]))
        return False, f"reached {rail:g} V at {t[first] * 1e9:.4g} ns and left it at {t[left] * 1e9:.4g} ns " \
                      f"(ends at {v[-1]:.4f} V)"
    return True, f"at {rail:g} V from {t[first] * 1e9:.4g} ns"


def pulse_points(level: int, width: float, ramp_first: float, ramp_second: float, t_first: float,
                 vdd: float) -> list[tuple[float, float]]:
    """A pulse to `level` and back, `width` between its two 50% crossings, each edge a straight ramp from
    rail to rail (ramp_first, then ramp_second), the first starting at t_first. A pulse narrower than its
    ramps turns back before it reaches the rail: its two edges keep their slopes and meet at its peak."""
    if not (width > 0 and ramp_first > 0 and ramp_second > 0 and t_first > 0):
        raise MeasureError(f"a pulse of width {width!r} s, ramps {ramp_first!r} and {ramp_second!r} s from "
                           f"{t_first!r} s cannot be drawn")
    rest, swing = ((0.0, vdd) if level else (vdd, -vdd))
    t_second = t_first + ramp_first / 2 + width - ramp_second / 2       # where a full second edge starts
    t_end = t_second + ramp_second
    if t_second > t_first + ramp_first:
        return [(0.0, rest), (t_first, rest), (t_first + ramp_first, rest + swing), (t_second, rest + swing),
                (t_end, rest)]
    peak = (t_first / ramp_first + t_end / ramp_second) / (1 / ramp_first + 1 / ramp_second)
    return [(0.0, rest), (t_first, rest), (peak, rest + swing * (peak - t_first) / ramp_first), (t_end, rest)]
