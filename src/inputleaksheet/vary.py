"""Variation study: VDD and oxide thickness, Monte Carlo, sweeps, fits and lognormality."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import cells as cellsmod
from . import decks
from . import kit as kitmod
from . import measure
from . import sim
from .raw import RawError
from .run import Runner

# the sweeps of the paper's section IV: oxide multiplier at nominal VDD, VDD at the nominal oxide
OXIDE_SWEEP = (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
VDD_SWEEP_V = (0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5)

# a fitted form misses when its worst residual exceeds this share of the value
FIT_MISS_REL = 0.05

# Shapiro-Wilk takes no fewer values than this
MIN_SAMPLES = 3

# the paper's Table I and Monte Carlo (45 nm BSIM4, Tox 1.4 nm, VDD 0.7 V), for comparison only
PAPER_FITS = {"C_tun vs oxide": (6.86e-30, 7.2e9), "I_ON vs oxide": (3.89e-21, 7.2e9),
              "I_OFF vs oxide": (2.55e-21, 7.2e9), "C_tun vs VDD": (1.78e-15, 1.29),
              "I_ON vs VDD": (1.19e-6, 1.29), "I_OFF vs VDD": (6.43e-7, 1.29)}
PAPER_SIGMA_OVER_MEAN = 1.8


class VaryError(Exception):
    """A draw, sample or fit that cannot give a figure; the message names the sample."""


@dataclass(frozen=True)
class Draw:
    sample: int          # 1, 2, ... (0 for a sweep point)
    vdd: float
    oxide: float         # multiplier of the section's oxide thickness
    label: str

    @property
    def kind(self) -> str:
        """The deck kind of the CPU tally: sample, or sweep for a sweep point."""
        return "sample" if self.sample else "sweep"


def draws(n: int, seed: int, vdd: float, sigma_vdd: float, sigma_oxide: float) -> list[Draw]:
    """n samples from numpy's default_rng(seed): for each sample VDD ~ N(vdd, sigma_vdd * vdd) first,
    then the oxide multiplier ~ N(1, sigma_oxide). A draw at or below 0 fails with its sample number."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise VaryError(f"samples {n!r}: the count must be 1 or more")
    rng = np.random.default_rng(seed)
    out = []
    for k in range(1, n + 1):
        v = float(rng.normal(vdd, sigma_vdd * vdd))
        m = float(rng.normal(1.0, sigma_oxide))
        if not v > 0:
            raise VaryError(f"sample {k}: VDD {v:.4g} V is at or below 0 V")
        if not m > 0:
            raise VaryError(f"sample {k}: oxide multiplier {m:.4g} is at or below 0")
        out.append(Draw(k, v, m, f"sample {k}"))
    return out


def sweeps(vdd: float) -> list[Draw]:
    """The sweep points: the oxide multiplier at nominal VDD, then VDD at the nominal oxide."""
    out = [Draw(0, vdd, m, f"sweep oxide x{m:g}") for m in OXIDE_SWEEP]
    return out + [Draw(0, v, 1.0, f"sweep VDD {v:g} V") for v in VDD_SWEEP_V]


# ---------------------------------------------------------------- samples

@dataclass
class Cell:
    """A cell of the study: its function, subckt, states with their settle results, and each input's
    capacitance at the corner (the results store's, for C + C_tun)."""
    cf: cellsmod.CellFunction
    sub: kitmod.Subckt
    settles: dict[str, dict]        # when -> settle result at the corner (its nodes set the nodesets)
    caps: dict[str, float]          # input -> capacitance (F)


def chunks_of(cells: list[Cell]) -> list[tuple[Cell, decks.Chunk]]:
    """Each cell's states in chunks of at most decks.BANK_STATES, in the cell's state order."""
    out = []
    for c in cells:
        states = c.cf.states()
        for i in range(0, len(states), decks.BANK_STATES):
            part = states[i:i + decks.BANK_STATES]
            out.append((c, decks.Chunk(c.cf, c.sub, part, [c.settles[s.when]["nodes_V"] for s in part])))
    return out


def run_sample(runner: Runner, corner: decks.Corner, cells: list[Cell], draw: Draw, t_r: float) -> dict:
    """One deck of a draw (decks.sample): every state of every cell on its rails; per cell each state's
    leakage and pin currents, the mean leakage, and per pin I_tun, I_max and I_min with their states and
    C_tun = |I_max - I_min| / VDD * t_r at the draw's VDD."""
    where = f"{draw.label} (VDD {draw.vdd:.4f} V, oxide x{draw.oxide:.4f})"
    parts = chunks_of(cells)
    deck = decks.sample(corner, [ch for _, ch in parts], draw.vdd, draw.oxide, draw.label)
    deck.kind = draw.kind
    key = runner.key(deck)
    plots = runner.run(deck)
    rows: dict[str, list] = {c.cf.name: [] for c in cells}
    for (c, ch), plot in zip(parts, plots):
        settles = [c.settles[s.when] for s in ch.states]
        try:
            got = sim.bank_rows(plot, corner, c.cf, c.sub, ch.states, settles, draw.vdd, key)
        except (sim.StateError, RawError, measure.MeasureError) as e:
            raise VaryError(f"{where}: {e}") from None
        rows[c.cf.name] += [(s.when, r) for s, r in zip(ch.states, got)]
    out = {"sample": draw.sample, "label": draw.label, "vdd_V": draw.vdd, "oxide": draw.oxide, "key": key,
           "cells": {}}
    for c in cells:
        states = rows[c.cf.name]
        leak = {w: r["power_W"] for w, r in states}
        pins = {}
        for p in c.cf.inputs:
            g = measure.pin_gate(p, [(w, r["pins_A"][p]) for w, r in states], draw.vdd, t_r, c.caps[p])
            pins[p] = {"i_tun_A": g.i_tun_A, "i_max_A": g.i_max_A, "i_max_when": g.i_max_when,
                       "i_min_A": g.i_min_A, "i_min_when": g.i_min_when, "c_tun_F": g.c_tun_F}
        bad = [w for w, v in leak.items() if not v > 0]
        if bad:
            raise VaryError(f"{where}: {c.cf.name} state {bad[0]}: leakage {leak[bad[0]]:.4g} W is not above 0")
        out["cells"][c.cf.name] = {"leakage_W": leak, "pins_A": {w: dict(r["pins_A"]) for w, r in states},
                                   "mean_leakage_W": float(np.mean(list(leak.values()))), "pins": pins}
    return out


def study_cells(runner: Runner, corner: decks.Corner, funcs: list[cellsmod.CellFunction], records: dict[str, dict],
                b: sim.Bounds) -> list[Cell]:
    """The cells of a study with every state's settle result at the corner (from the cache of `sim`) and
    their inputs' capacitance from the results-store `records`."""
    subs = {cf.name: kitmod.read_subckt(corner.kit.stdcell_spice, cf.name) for cf in funcs}
    jobs = [sim.Job("settle", (cf, subs[cf.name], s, b)) for cf in funcs for s in cf.states()]
    runner.plan(len(jobs))
    got = sim.run_jobs(runner, corner, jobs)
    out = []
    for cf in funcs:
        settles = {j.args[2].when: r for j, r in zip(jobs, got) if j.args[0] is cf}
        out.append(Cell(cf, subs[cf.name], settles, {p: records[cf.name]["pins"][p]["capacitance_F"]
                                                      for p in cf.inputs}))
    return out


def run_draws(runner: Runner, corner: decks.Corner, cells: list[Cell], points: list[Draw], t_r: float) -> list[dict]:
    """Every draw's sample deck on the runner's pool; results in order."""
    runner.plan(len(points))
    return runner.map(lambda d: run_sample(runner, corner, cells, d, t_r), points)


# ---------------------------------------------------------------- fits

def form_oxide(t, alpha, beta):
    """The paper's form over oxide thickness T (m): alpha / T^2 * exp(-beta * T)."""
    return alpha / t ** 2 * np.exp(-beta * t)


def form_vdd(v, alpha, beta):
    """The paper's form over VDD (V): alpha * V * exp(-beta / V)."""
    return alpha * v * np.exp(-beta / v)


@dataclass(frozen=True)
class Fit:
    what: str
    form: str               # oxide or vdd
    alpha: float
    beta: float
    r2: float
    worst: float            # the worst |fit - value| / value
    residuals: list[float]  # (fit - value) / value at each point

    @property
    def misses(self) -> bool:
        return self.worst > FIT_MISS_REL


def fit(form: str, x, y, what: str) -> Fit:
    """lmfit of one of the paper's forms to positive values y over x, on relative residuals (weights 1/y).
    The start is the straight line through the logs (ln y + 2 ln T against T, or ln y - ln V against 1/V),
    exact for values without noise."""
    import lmfit
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 3:
        raise VaryError(f"{what}: a fit needs three or more points, with one value each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(x > 0) and np.all(y > 0)):
        raise VaryError(f"{what}: every point and value must be finite and above 0")
    if form == "oxide":
        fn, slope_x, line_y = form_oxide, x, np.log(y) + 2 * np.log(x)
    elif form == "vdd":
        fn, slope_x, line_y = form_vdd, 1.0 / x, np.log(y) - np.log(x)
    else:
        raise VaryError(f"{what}: form {form!r} is not oxide or vdd")
    slope, intercept = np.polyfit(slope_x, line_y, 1)
    model = lmfit.Model(fn)
    params = model.make_params(alpha=math.exp(intercept), beta=-slope)
    out = model.fit(y, params, **{model.independent_vars[0]: x}, weights=1.0 / y)
    if not out.success:
        raise VaryError(f"{what}: the fit did not converge: {out.message}")
    a, b = float(out.params["alpha"].value), float(out.params["beta"].value)
    yf = fn(x, a, b)
    rel = (yf - y) / y
    r2 = 1.0 - float(np.sum((yf - y) ** 2) / np.sum((y - np.mean(y)) ** 2))
    return Fit(what, form, a, b, r2, float(np.max(np.abs(rel))), [float(r) for r in rel])


# ---------------------------------------------------------------- lognormality

@dataclass(frozen=True)
class Spread:
    what: str
    n: int
    mean: float
    sigma_over_mean: float
    skew: float
    skew_log: float
    w: float                 # Shapiro-Wilk statistic on the logs
    p: float

    @property
    def lognormal(self) -> bool:
        """Whether Shapiro-Wilk keeps lognormality at the 5% level."""
        return self.p >= 0.05


def spread(values, what: str) -> Spread:
    """Shapiro-Wilk on the logs of positive values, the skewness of the values and of their logs, and
    sigma / mean (sigma with n - 1)."""
    from scipy import stats
    x = np.asarray(values, dtype=float)
    if len(x) < MIN_SAMPLES:
        raise VaryError(f"{what}: Shapiro-Wilk needs three or more values, not {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(x > 0)):
        raise VaryError(f"{what}: every value must be finite and above 0")
    lx = np.log(x)
    w, p = stats.shapiro(lx)
    return Spread(what, len(x), float(np.mean(x)), float(np.std(x, ddof=1) / np.mean(x)), float(stats.skew(x)),
                  float(stats.skew(lx)), float(w), float(p))


# ---------------------------------------------------------------- the report

def nominal_oxide(corner: decks.Corner) -> dict[str, str]:
    """toxo and toxovo of the NMOS and PMOS cards as they write them (the PSP statement)."""
    rows = {r[0]: r[1:] for r in corner.psp}
    head = corner.psp[0][1:]
    out = {}
    for name in ("toxo", "toxovo"):
        if name not in rows:
            raise VaryError(f"the PSP cards of {corner.section} write no {name}")
        for card, value in zip(head, rows[name]):
            out[f"{card} {name}"] = value
    return out


def oxide_thickness(corner: decks.Corner) -> float:
    """The NMOS card's toxo in metres at a multiplier of 1: the T of the oxide fits."""
    value = nominal_oxide(corner)
    nmos = [v for k, v in value.items() if "nmos" in k and k.endswith(" toxo")]
    if len(nmos) != 1:
        raise VaryError(f"{corner.section}: {len(nmos)} NMOS toxo figures")
    try:
        t = float(nmos[0].split("*")[0])
    except ValueError:
        raise VaryError(f"{corner.section}: NMOS toxo {nmos[0]!r} does not start with a number") from None
    return t * decks.oxide_nominal(corner)["sg13g2_lv_nmos_toxo"]


def figures_of(results: list[dict], cells: list[Cell]) -> dict[str, list[float]]:
    """Per figure name (C_tun and I_tun of each pin, mean leakage of each cell) its value in each result."""
    out: dict[str, list[float]] = {}
    for c in cells:
        n = c.cf.name
        for p in c.cf.inputs:
            out[f"{n} {p} C_tun"] = [r["cells"][n]["pins"][p]["c_tun_F"] for r in results]
            out[f"{n} {p} I_tun"] = [r["cells"][n]["pins"][p]["i_tun_A"] for r in results]
        out[f"{n} mean leakage"] = [r["cells"][n]["mean_leakage_W"] for r in results]
    return out


UNITS = {"C_tun": (1e-21, "zF"), "I_tun": (1e-12, "pA"), "leakage": (1e-12, "pW")}


def _unit(what: str) -> tuple[float, str]:
    return UNITS[what.split()[-1]]


def fit_sweeps(sweep: list[dict], cells: list[Cell], corner: decks.Corner) -> list[Fit]:
    """Both forms on each figure: the oxide form over the oxide sweep (T from the NMOS card's toxo), the
    VDD form over the VDD sweep."""
    n_ox = len(OXIDE_SWEEP)
    ox, vd = sweep[:n_ox], sweep[n_ox:]
    t = [oxide_thickness(corner) * r["oxide"] for r in ox]
    v = [r["vdd_V"] for r in vd]
    out = []
    for what, ys in figures_of(ox, cells).items():
        out.append(fit("oxide", t, ys, what))
    for what, ys in figures_of(vd, cells).items():
        out.append(fit("vdd", v, ys, what))
    return out


def cpu_text(runners) -> str:
    """The report's CPU figure: per deck kind, over the runners, the decks run and their CPU seconds."""
    cpu: dict[str, list] = {}
    for r in runners:
        for kind, (k, sec) in r.cpu.items():
            tally = cpu.setdefault(kind, [0, 0.0])
            tally[0] += k
            tally[1] += sec
    return ", ".join(f"{k} {kind} decks {sec:.1f} s" for kind, (k, sec) in cpu.items()) or "every deck from the cache"


def _sig(x: float) -> str:
    return f"{x:.3g}"


def report(corner: decks.Corner, cells: list[Cell], samples: list[dict], fits: list[Fit], spreads: list[Spread],
           meta: dict, png: dict[str, str]) -> str:
    """The study's short report in Markdown."""
    lines = [f"# inputleaksheet vary, corner {corner.name}", "",
             f"Written by `{meta['command']}` at commit {meta['commit']}; generated, do not edit. Cells: "
             f"{', '.join(c.cf.name for c in cells)}. Samples: {meta['samples']} (seed {meta['seed']}, VDD ~ "
             f"N({corner.vdd:g} V, {meta['sigma_vdd'] * 100:g}%), then the oxide multiplier ~ N(1, "
             f"{meta['sigma_oxide'] * 100:g}%) for each sample). Sweeps: oxide multiplier "
             f"{', '.join(f'{m:g}' for m in OXIDE_SWEEP)} at {corner.vdd:g} V, VDD "
             f"{', '.join(f'{v:g}' for v in VDD_SWEEP_V)} V at the nominal oxide. CPU in ngspice: "
             f"{meta['cpu']}.", "",
             "## The oxide parameters", "",
             "The kit's multipliers " + ", ".join(f"`{n}`" for n in decks.OXIDE_PARAMS) + " are set by `.param` "
             "after the `.lib` line, all four to the draw's multiple of the section's value "
             + ", ".join(f"{v:g}" for v in decks.oxide_nominal(corner).values()) + ". The cards write:", "",
             "| card and parameter | as written |", "|---|---|"]
    lines += [f"| {k} | `{v}` |" for k, v in nominal_oxide(corner).items()]
    lines += ["", f"T of the oxide fits is the NMOS card's toxo, {oxide_thickness(corner) * 1e9:.4g} nm, times the "
              "multiplier. C_tun = |I_max - I_min| / VDD x t_r at the point's VDD, t_r "
              f"{meta['t_r_s'] * 1e12:.3g} ps (the first slew's ramp)."]
    if fits:
        lines += ["", "## Fits over the sweeps", "",
                  f"lmfit on relative residuals. A form misses where its worst residual exceeds "
                  f"{FIT_MISS_REL * 100:g}% of the value.", "",
                  "| figure | form | alpha | beta | R^2 | worst residual | |", "|---|---|---|---|---|---|---|"]
        for f in fits:
            form = "alpha / T^2 exp(-beta T)" if f.form == "oxide" else "alpha V exp(-beta / V)"
            lines.append(f"| {f.what} | {form} | {f.alpha:.4g} | {f.beta:.4g} | {f.r2:.5f} | {f.worst * 100:.3g}% | "
                         f"{'misses' if f.misses else ''} |")
        missed = [f for f in fits if f.misses]
        lines += ["", f"{len(missed)} of {len(fits)} fits miss."]
        for f in missed:
            lines.append(f"- {f.what}, {f.form} form: residuals " + ", ".join(f"{r * 100:+.2g}%" for r in f.residuals))
        lines += ["", "The paper's Table I (45 nm, its own units), for comparison only:", "",
                  "| the paper's figure | alpha | beta |", "|---|---|---|"]
        lines += [f"| {k} | {a:.3g} | {b:.3g} |" for k, (a, b) in PAPER_FITS.items()]
        lines += ["", f"Plot of the residuals, written beside this report in the build's reports folder: {png['fits']}"]
    if spreads:
        lines += ["", "## Lognormality over the samples", "",
                  "Shapiro-Wilk on the logs; lognormal kept at the 5% level.", "",
                  "| figure | mean | sigma / mean | skew | skew of logs | W | p | lognormal |",
                  "|---|---|---|---|---|---|---|---|"]
        for sp in spreads:
            scale, unit = _unit(sp.what)
            lines.append(f"| {sp.what} | {sp.mean / scale:.3g} {unit} | {sp.sigma_over_mean:.3g} | {sp.skew:.3g} | "
                         f"{sp.skew_log:.3g} | {sp.w:.4f} | {sp.p:.3g} | {'yes' if sp.lognormal else 'no'} |")
        lines += ["", f"The paper found C_eff^t lognormal with sigma about {PAPER_SIGMA_OVER_MEAN:g} times the mean "
                  "(its Monte Carlo), for comparison only.", "",
                  f"Histograms with the fitted lognormal, written beside this report in the build's reports folder: "
                  f"{png['spread']}"]
        lo = min(samples, key=lambda r: r["vdd_V"])
        hi = max(samples, key=lambda r: r["vdd_V"])
        lines += ["", f"Draws: VDD {lo['vdd_V']:.4f} V (sample {lo['sample']}) to {hi['vdd_V']:.4f} V (sample "
                  f"{hi['sample']}); oxide x{min(r['oxide'] for r in samples):.4f} to "
                  f"x{max(r['oxide'] for r in samples):.4f}."]
    return "\n".join(lines) + "\n"


def plot_fits(path, fits: list[Fit], sweep_x: dict[str, list[float]]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(10, 4))
    for ax, form in zip(axes, ("oxide", "vdd")):
        for f in [f for f in fits if f.form == form]:
            ax.plot(sweep_x[form], np.array(f.residuals) * 100, marker=".", lw=0.6, label=f.what)
        ax.axhline(FIT_MISS_REL * 100, color="k", ls="--", lw=0.8)
        ax.axhline(-FIT_MISS_REL * 100, color="k", ls="--", lw=0.8)
        ax.set_xlabel("T (nm)" if form == "oxide" else "VDD (V)")
        ax.set_ylabel("(fit - value) / value (%)")
        ax.set_title("alpha / T^2 exp(-beta T)" if form == "oxide" else "alpha V exp(-beta / V)", fontsize=9)
    axes[1].legend(fontsize=5, ncol=2)
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def plot_spreads(path, values: dict[str, list[float]], spreads: list[Spread]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from scipy import stats
    n = len(spreads)
    cols = 4
    rows = (n + cols - 1) // cols
    fig, axes = plt.subplots(rows, cols, figsize=(12, 2.4 * rows), squeeze=False)
    for ax, sp in zip(axes.flat, spreads):
        scale, unit = _unit(sp.what)
        x = np.array(values[sp.what])
        ax.hist(x / scale, bins=15, density=True, color="0.6")
        s, loc, sc = stats.lognorm.fit(x / scale, floc=0)
        g = np.linspace(x.min() / scale, x.max() / scale, 200)
        ax.plot(g, stats.lognorm.pdf(g, s, loc, sc), "k", lw=1)
        ax.set_title(f"{sp.what} (W {sp.w:.3f})", fontsize=7)
        ax.set_xlabel(unit, fontsize=7)
        ax.tick_params(labelsize=6)
    for ax in list(axes.flat)[n:]:
        ax.axis("off")
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)
