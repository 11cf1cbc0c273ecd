"""The variation study (vary.py): the draws, the sample deck, the fits, the lognormality figures, the
arguments `inputleaksheet vary` refuses, and samples and sweeps through ngspice on sg13g2_dlhq_1 of the
tt build of the test run."""
from __future__ import annotations

import copy
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from inputleaksheet import decks, measure, sim
from inputleaksheet import run as runmod
from inputleaksheet import vary as varymod
from inputleaksheet.raw import Plot
from inputleaksheet.vary import VaryError

CELL = "sg13g2_dlhq_1"
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = "tt_1p20V_25C"
# the stand-in ngspice that fails every deck it is given
REFUSE = CASES / "fake_ngspice_refuse_bin"
# the bound of the second simulation: each state's leakage and pin currents, alone against the sample
ALONE_REL = 1e-3


# ---------------------------------------------------------------- draws

def test_draws_take_vdd_then_oxide_for_each_sample():
    got = varymod.draws(3, 7, 1.2, 0.10, 0.10)
    rng = np.random.default_rng(7)
    want = []
    for k in range(1, 4):
        v = rng.normal(1.2, 0.12)
        m = rng.normal(1.0, 0.10)
        want.append((k, v, m))
    print([(d.sample, round(d.vdd, 6), round(d.oxide, 6)) for d in got])
    assert [(d.sample, d.vdd, d.oxide) for d in got] == want
    # the other order (all VDD first) gives other draws
    rng = np.random.default_rng(7)
    vdds = rng.normal(1.2, 0.12, 3)
    assert [d.vdd for d in got][1:] != list(vdds)[1:]
    assert varymod.draws(3, 7, 1.2, 0.10, 0.10) == got                       # a fixed seed repeats


def test_a_draw_at_or_below_0_fails_with_its_sample():
    rng = np.random.default_rng(7)
    k = next(k for k in range(1, 100) if rng.normal(1.2, 12.0) <= 0 or rng.normal(1.0, 0.1) <= 0)
    with pytest.raises(VaryError, match=rf"^sample {k}: VDD .* is at or below 0 V$"):
        varymod.draws(100, 7, 1.2, 10.0, 0.10)
    rng = np.random.default_rng(7)
    k = next(k for k in range(1, 100) if (rng.normal(1.2, 0.12), rng.normal(1.0, 3.0))[1] <= 0)
    with pytest.raises(VaryError, match=rf"^sample {k}: oxide multiplier .* is at or below 0$"):
        varymod.draws(100, 7, 1.2, 0.10, 3.0)
    with pytest.raises(VaryError, match="1 or more"):
        varymod.draws(0, 7, 1.2, 0.1, 0.1)


def test_sweeps_are_the_papers_ranges():
    pts = varymod.sweeps(1.2)
    assert [(d.vdd, d.oxide) for d in pts[:7]] == [(1.2, m) for m in (0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)]
    assert [(d.vdd, d.oxide) for d in pts[7:]] == [(v, 1.0) for v in (0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5)]


# ---------------------------------------------------------------- fits

def test_form_at_one_point_by_hand():
    # alpha 1e-25, T 2 nm, beta 1.4e10 / m: 1e-25 / 4e-18 = 2.5e-8; exp(-28) = 6.9144e-13; 1.7286e-20
    assert varymod.form_oxide(2e-9, 1e-25, 1.4e10) == pytest.approx(1.7286e-20, rel=1e-4)
    # alpha 1e-20, V 1.2, beta 3: 1.2e-20 * exp(-2.5) = 1.2e-20 * 0.082085 = 9.8502e-22
    assert varymod.form_vdd(1.2, 1e-20, 3.0) == pytest.approx(9.8502e-22, rel=1e-4)


@pytest.mark.parametrize("form,alpha,beta,x", [
    ("oxide", 3.5e-25, 1.42e10, np.array([0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3]) * 2.2404e-9),
    ("vdd", 1.2e-20, 3.1, np.array([0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5]))])
def test_fit_recovers_a_known_alpha_and_beta(form, alpha, beta, x):
    fn = varymod.form_oxide if form == "oxide" else varymod.form_vdd
    f = varymod.fit(form, x, fn(x, alpha, beta), "synthetic")
    print(f)
    assert f.alpha == pytest.approx(alpha, rel=1e-6) and f.beta == pytest.approx(beta, rel=1e-6)
    assert f.r2 == pytest.approx(1.0, abs=1e-9) and f.worst < 1e-6 and not f.misses


@pytest.mark.parametrize("worst,misses", [(varymod.FIT_MISS_REL * 0.99, False), (varymod.FIT_MISS_REL * 1.01, True)])
def test_a_form_misses_just_past_its_limit(worst, misses):
    f = varymod.Fit("x", "vdd", 1.0, 1.0, 0.99, worst, [worst, -worst])
    assert f.misses is misses


def test_noise_moves_a_fit_past_its_limit():
    x = np.array([0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5])
    y = varymod.form_vdd(x, 1.2e-20, 3.1)
    sign = np.array([1, -1, 1, -1, 1, -1, 1, -1])
    small = varymod.fit("vdd", x, y * (1 + 0.02 * sign), "2% noise")
    large = varymod.fit("vdd", x, y * (1 + 0.2 * sign), "20% noise")
    print(small.worst, large.worst)
    assert not small.misses and large.misses


def test_fit_of_a_garbled_input_fails():
    with pytest.raises(VaryError, match="three or more points"):
        varymod.fit("vdd", [1.0, 1.1], [1e-12, 2e-12], "x")
    with pytest.raises(VaryError, match="finite and above 0"):
        varymod.fit("vdd", [1.0, 1.1, 1.2], [1e-12, float("nan"), 2e-12], "x")
    with pytest.raises(VaryError, match="finite and above 0"):
        varymod.fit("oxide", [1e-9, 2e-9, 3e-9], [1e-12, -1e-12, 2e-12], "x")
    with pytest.raises(VaryError, match="not oxide or vdd"):
        varymod.fit("tox", [1.0, 1.1, 1.2], [1.0, 2.0, 3.0], "x")


# ---------------------------------------------------------------- lognormality

def test_shapiro_wilk_tells_a_lognormal_draw_from_a_normal_one_in_either_order():
    rng = np.random.default_rng(7)
    logn = rng.lognormal(0.0, 0.8, 200)
    norm = rng.normal(1.0, 0.3, 200)
    norm = norm[norm > 0]
    for order in (1, -1):
        a = varymod.spread(logn[::order], "lognormal draw")
        b = varymod.spread(norm[::order], "normal draw")
        print(a, b, sep="\n")
        assert a.lognormal and not b.lognormal
        assert a.skew > 1 and abs(a.skew_log) < 0.5 and b.skew_log < -0.5
    assert varymod.spread(logn, "x").w == pytest.approx(varymod.spread(logn[::-1], "x").w, rel=1e-12)


def test_spread_of_a_garbled_input_fails():
    with pytest.raises(VaryError, match="three or more"):
        varymod.spread([1.0, 2.0], "x")
    with pytest.raises(VaryError, match="finite and above 0"):
        varymod.spread([1.0, 0.0, 2.0], "x")


# ---------------------------------------------------------------- samples through ngspice

@pytest.fixture(scope="module")
def study(tt_build):
    from inputleaksheet.check import load_bounds, settle_bounds
    from conftest import BOUNDS_FILE
    from inputleaksheet import cells as cellsmod
    corner, runner = tt_build["corner"], tt_build["runner"]
    cf = cellsmod.load_cells(None, corner.kit)[CELL]
    cells = varymod.study_cells(runner, corner, [cf], {CELL: tt_build["records"][CELL]},
                                settle_bounds(load_bounds(BOUNDS_FILE)))
    t_r = tt_build["records"][CELL]["pins"]["D"]["gate"]["t_r_s"]
    return corner, runner, cells, t_r


def test_sample_deck_sets_the_oxide_and_scales_the_nodesets(study):
    corner, runner, cells, t_r = study
    [(c, ch)] = varymod.chunks_of(cells)
    deck = decks.sample(corner, [ch], 0.96, 1.13, "sample 1")
    [part] = deck.parts.values()
    lib = part.index(".lib cornerMOSlv.lib mos_tt")
    params = re.findall(r"^\.param (\w+) = (\S+)$", part, flags=re.M)
    assert params == [(n, "1.13") for n in decks.OXIDE_PARAMS]
    assert part.index(".param") > lib
    assert "VDD_0 vdd_0 0 0.96" in part
    # a node settled at 1.2 V is set to 0.96 V
    sets = dict(re.findall(r"v\(([^)]+)\)=(\S+)", part))
    high = [n for n, v in ch.nodesets[0].items() if v > 1.1]
    assert high and all(abs(float(sets[f"x0.{n[3:]}" if n.startswith("x1.") else f"{n}_0"]) - 0.8 * v) < 1e-6
                        for n, v in ch.nodesets[0].items() if n in high)
    assert deck.plots == 1 and "source part0.cir" in deck.text
    with pytest.raises(ValueError, match="must be above 0"):
        decks.sample(corner, [ch], 1.2, 0.0, "sample 2")


@pytest.fixture(scope="module")
def alone(study):
    """The second simulation: sample 1 of seed 7 on sg13g2_dlhq_1 in one deck, and each of its states in a
    deck of its own at the same VDD and oxide. Gives the draw, the sample's figures of the cell and each
    state's row of its own deck."""
    corner, runner, cells, t_r = study
    [draw] = varymod.draws(1, 7, corner.vdd, 0.10, 0.10)
    batch = varymod.run_sample(runner, corner, cells, draw, t_r)["cells"][CELL]
    [c] = cells
    rows = {}
    for s in c.cf.states():
        ch = decks.Chunk(c.cf, c.sub, [s], [c.settles[s.when]["nodes_V"]])
        [plot] = runner.run(decks.sample(corner, [ch], draw.vdd, draw.oxide, f"sample 1 alone, {s.when}"))
        [rows[s.when]] = sim.bank_rows(plot, corner, c.cf, c.sub, [s], [c.settles[s.when]], draw.vdd, "alone")
    return draw, batch, rows


def alone_misses(batch: dict, rows: dict[str, dict], rel: float) -> list[str]:
    """Each figure of a state's own deck that the sample misses by more than rel of it: the leakage and
    every pin current. A state or pin that one side lacks is a miss too."""
    misses = []
    if set(rows) != set(batch["leakage_W"]) or set(rows) != set(batch["pins_A"]):
        return [f"states of the sample {sorted(batch['leakage_W'])} against alone {sorted(rows)}"]
    for when, row in rows.items():
        figures = [("leakage", batch["leakage_W"][when], row["power_W"], 1e12, "pW")]
        if set(row["pins_A"]) != set(batch["pins_A"][when]):
            misses.append(f"{when}: pins of the sample {sorted(batch['pins_A'][when])} against alone "
                          f"{sorted(row['pins_A'])}")
            continue
        figures += [(f"pin {p}", batch["pins_A"][when][p], i, 1e12, "pA") for p, i in row["pins_A"].items()]
        for what, got, want, scale, unit in figures:
            print(f"{when} {what}: sample {got * scale:.6g} {unit}, alone {want * scale:.6g} {unit}")
            if not abs(got - want) <= rel * abs(want):
                misses.append(f"{when} {what}: sample {got * scale:.6g} {unit}, alone {want * scale:.6g} {unit}")
    return misses


def test_one_sample_against_each_state_alone(study, alone):
    """Every state's leakage and pin currents in the sample within 0.1% of its own deck's."""
    corner, runner, cells, t_r = study
    draw, batch, rows = alone
    assert sum(len(r["pins_A"]) for r in rows.values()) == 6 * 2          # six states, pins D and GATE
    misses = alone_misses(batch, rows, ALONE_REL)
    assert misses == [], "\n".join(misses)
    leak = max(abs(batch["leakage_W"][w] - r["power_W"]) / abs(r["power_W"]) for w, r in rows.items())
    pin = max(abs(batch["pins_A"][w][p] - i) / abs(i) for w, r in rows.items() for p, i in r["pins_A"].items())
    print(f"worst difference: leakage {leak:.3g}, pin current {pin:.3g}")
    print(f"VDD {draw.vdd:.4f} V, oxide x{draw.oxide:.4f}; C_tun of D {batch['pins']['D']['c_tun_F'] * 1e21:.3f} zF")
    assert batch["pins"]["D"]["c_tun_F"] == pytest.approx(
        measure.c_tun(batch["pins"]["D"]["i_max_A"], batch["pins"]["D"]["i_min_A"], draw.vdd, t_r), rel=1e-12)


@pytest.mark.parametrize("side", ["sample", "alone"])
@pytest.mark.parametrize("factor,missed", [(1 + 1.01 * ALONE_REL, True), (1 - 1.01 * ALONE_REL, True),
                                           (1 + 0.99 * ALONE_REL, False), (1 - 0.99 * ALONE_REL, False)],
                         ids=["past-above", "past-below", "inside-above", "inside-below"])
def test_second_simulation_catches_one_pin_current_off(alone, side, factor, missed):
    """The real run with one pin current of one state moved to just past, or just inside, 0.1% of the
    other side's: only a move past the bound is a miss, and it names the state and the pin."""
    draw, batch, rows = alone
    batch, rows = copy.deepcopy(batch), copy.deepcopy(rows)
    when = sorted(rows)[2]
    want = rows[when]["pins_A"]["GATE"] if side == "sample" else batch["pins_A"][when]["GATE"]
    if side == "sample":
        batch["pins_A"][when]["GATE"] = want * factor
    else:
        # the alone figure is the reference of the bound: place it so the sample sits at the factor
        rows[when]["pins_A"]["GATE"] = want / factor
    misses = alone_misses(batch, rows, ALONE_REL)
    print(misses)
    if missed:
        assert len(misses) == 1 and misses[0].startswith(f"{when} pin GATE: "), misses
    else:
        assert misses == []


def test_second_simulation_of_a_sample_without_a_pin_fails(alone):
    draw, batch, rows = alone
    batch = copy.deepcopy(batch)
    when = sorted(rows)[0]
    del batch["pins_A"][when]["D"]
    misses = alone_misses(batch, rows, ALONE_REL)
    assert misses == [f"{when}: pins of the sample ['GATE'] against alone ['D', 'GATE']"]


def test_a_sample_with_an_instance_off_its_rails_fails_naming_sample_and_state(study, monkeypatch):
    """ngspice without its first direct Newton solve (.options noopiter) flips a stored 1 behind a shut
    latch: the sample fails, named with its draw and the state."""
    corner, runner, cells, t_r = study
    real = decks.sample

    def flipping(*args, **kw):
        deck = real(*args, **kw)
        deck.parts = {k: v.replace(".options ", ".options noopiter\n.options ", 1) for k, v in deck.parts.items()}
        return deck
    monkeypatch.setattr(decks, "sample", flipping)
    draw = varymod.Draw(3, 1.2, 1.0, "sample 3")
    with pytest.raises(VaryError) as e:
        varymod.run_sample(runner, corner, cells, draw, t_r)
    print(e.value)
    assert str(e.value).startswith("sample 3 (VDD 1.2000 V, oxide x1.0000): sg13g2_dlhq_1 ")
    assert "left its rails" in str(e.value)


class GarbledRunner:
    """A runner whose sample decks return plots without the vectors of their states."""

    def key(self, deck):
        return "0" * 64

    def run(self, deck):
        t = {"i(vdd_0)": np.array([-1e-10]), "i(vss_0)": np.array([1e-10])}
        return [Plot("garbled", "Operating Point", False, list(t), t) for _ in range(deck.plots)]


def test_a_sample_whose_raw_file_lacks_a_vector_fails(study):
    corner, _, cells, t_r = study
    with pytest.raises(VaryError, match=r"^sample 1 \(VDD .*\): .*no vector"):
        varymod.run_sample(GarbledRunner(), corner, cells, varymod.Draw(1, 1.2, 1.0, "sample 1"), t_r)


# ---------------------------------------------------------------- the command's arguments

def ils(build: Path, *args: str, cwd: Path = ROOT, env: dict | None = None, timeout: float = 600):
    return subprocess.run([sys.executable, "-m", "inputleaksheet", "--build", str(build), *args], cwd=cwd,
                          capture_output=True, text=True, timeout=timeout,
                          env={**os.environ, "PDK": "ihp-sg13g2", **(env or {})})


def handmade_build(build: Path) -> Path:
    """A build folder holding the hand-made tt records of sg13g2_dlhq_1 and sg13g2_dfrbp_1."""
    d = build / "results" / CORNER
    d.mkdir(parents=True)
    for cell in ("sg13g2_dlhq_1", "sg13g2_dfrbp_1"):
        shutil.copy(CASES / f"cli_results_{cell}.json", d / f"{cell}.json")
    return build


def refused(out, line: str, build: Path) -> None:
    """Exit 1, stderr the one line given, and no deck started (no cache or run folder)."""
    text = out.stdout + out.stderr
    print(text)
    assert out.returncode == 1 and "Traceback" not in text, text
    assert out.stderr.splitlines() == [line], text
    assert not (build / "cache").exists() and not (build / "runs").exists()


def reached_the_stand_in(out, build: Path) -> None:
    """Exit 1 on the first settle deck, which the stand-in ngspice fails: the arguments were taken."""
    print(out.stderr)
    assert out.returncode == 1 and "Traceback" not in out.stderr, out.stderr
    (line,) = out.stderr.splitlines()
    assert re.fullmatch(r"vary: FAIL: sg13g2_\w+ state 0x\w+ settle: ngspice exited 1: .*; "
                        r"Error: the stand-in runs no deck", line), line
    assert (build / "runs").is_dir()


@pytest.mark.parametrize("args,line", [
    (["--samples", "2"], "vary: FAIL: --samples 2: Shapiro-Wilk needs 3 or more samples"),
    (["--samples", "1"], "vary: FAIL: --samples 1: Shapiro-Wilk needs 3 or more samples"),
    (["--samples", "0"], "vary: FAIL: --samples 0: Shapiro-Wilk needs 3 or more samples"),
    (["--samples", "2", "--sweep"], "vary: FAIL: --samples 2: Shapiro-Wilk needs 3 or more samples"),
    (["--seed", "-1"], "vary: FAIL: --seed -1: the seed of numpy's default_rng must be 0 or more"),
    (["--samples", "3", "--seed", "-1"], "vary: FAIL: --seed -1: the seed of numpy's default_rng must be 0 or more"),
], ids=["samples-2", "samples-1", "samples-0", "samples-2-sweep", "seed-m1", "samples-3-seed-m1"])
def test_vary_refuses_a_count_or_seed_before_any_deck(tmp_path, args, line):
    """The stand-in ngspice first on PATH fails every deck: a deck that ran would change the line and
    leave a cache folder."""
    build = handmade_build(tmp_path / "build")
    refused(ils(build, "vary", *args, "-j", "1", env={"PATH": f"{REFUSE}:{os.environ['PATH']}"}), line, build)


@pytest.mark.parametrize("args", [["--samples", "3"], ["--seed", "0"], ["--samples", "3", "--seed", "0"]],
                         ids=["samples-3", "seed-0", "samples-3-seed-0"])
def test_vary_takes_three_samples_and_seed_0(tmp_path, args):
    """The other side of the limits: the study starts its decks, and the stand-in fails the first."""
    build = handmade_build(tmp_path / "build")
    reached_the_stand_in(ils(build, "vary", *args, "-j", "1", env={"PATH": f"{REFUSE}:{os.environ['PATH']}"}), build)


@pytest.mark.parametrize("case,line", [
    ("vary_bounds_samples_2.toml", "vary: FAIL: spec/bounds.toml: [vary] samples 2: Shapiro-Wilk needs 3 or more "
                                   "samples"),
    ("vary_bounds_seed_m1.toml", "vary: FAIL: spec/bounds.toml: [vary] seed -1: the seed of numpy's default_rng "
                                 "must be 0 or more"),
], ids=["samples-2", "seed-m1"])
def test_vary_refuses_a_count_or_seed_of_the_bounds_file_before_any_deck(tmp_path, case, line):
    """A project root whose spec/bounds.toml [vary] holds a count or seed past its limit, taken when
    --samples and --seed are not given."""
    build = handmade_build(tmp_path / "build")
    root = tmp_path / "root"
    (root / "spec").mkdir(parents=True)
    shutil.copy(CASES / case, root / "spec" / "bounds.toml")
    out = ils(build, "vary", "-j", "1", cwd=root, env={"PATH": f"{REFUSE}:{os.environ['PATH']}"})
    refused(out, line, build)


# ---------------------------------------------------------------- the CPU tally of samples and sweeps

def test_sweep_decks_are_counted_as_their_own_kind(study, tmp_path):
    """A sample and a sweep point on a runner with an empty cache: each kind is counted apart in the CPU
    lines and in the report's CPU figure."""
    corner, _, cells, t_r = study
    runner = runmod.Runner(corner.kit, tmp_path / "build", corner.section, jobs=1, quiet=True)
    points = [varymod.Draw(1, 1.1, 1.05, "sample 1 of the tally"), varymod.sweeps(corner.vdd)[0]]
    got = varymod.run_draws(runner, corner, cells, points, t_r)
    lines = runner.cpu_lines()
    text = varymod.cpu_text([runner])
    print(lines, text, sep="\n")
    assert [r["label"] for r in got] == ["sample 1 of the tally", "sweep oxide x0.7"]
    assert sorted(runner.cpu) == ["sample", "sweep"]
    assert [ln.split(",")[0] for ln in lines] == ["sample: 1 decks run", "sweep: 1 decks run"]
    assert re.fullmatch(r"1 sample decks \d+\.\d s, 1 sweep decks \d+\.\d s", text), text


def test_cpu_text_of_runs_from_the_cache():
    class Cached:
        cpu: dict = {}
    assert varymod.cpu_text([Cached(), Cached()]) == "every deck from the cache"


def test_vary_prints_and_reports_the_sweep_decks_apart(tt_build, study, tmp_path):
    """`inputleaksheet vary --cells sg13g2_dlhq_1 --samples 3` on a copy of the tt build whose cache
    holds the settle runs but none of the study's 3 sample and 15 sweep decks: every one of them runs,
    and the CPU lines and the report's CPU figure count 3 sample decks and 15 sweep decks."""
    corner, runner, cells, t_r = study
    parts = [ch for _, ch in varymod.chunks_of(cells)]
    from inputleaksheet.check import load_bounds
    from conftest import BOUNDS_FILE
    vb = load_bounds(BOUNDS_FILE)["vary"]
    points = varymod.draws(3, 7, corner.vdd, vb["sigma_rel_vdd"], vb["sigma_rel_tox"]) + varymod.sweeps(corner.vdd)
    study_keys = {runner.key(decks.sample(corner, parts, d.vdd, d.oxide, d.label)) for d in points}
    build = tmp_path / "build"
    shutil.copytree(tt_build["build"] / "results", build / "results")
    (build / "cache").mkdir()
    for f in (tt_build["build"] / "cache").glob("*.raw"):
        if f.stem not in study_keys:
            os.link(f, build / "cache" / f.name)
    out = ils(build, "vary", "--cells", CELL, "--samples", "3", "--seed", "7", "-j", "1")
    print(out.stdout, out.stderr, sep="\n")
    assert out.returncode == 0 and "Traceback" not in out.stderr, out.stderr
    assert all(re.fullmatch(r"\[\d+/\d+\] .*", ln) for ln in out.stderr.splitlines()), out.stderr
    cpu = [ln.split(",")[0] for ln in out.stdout.splitlines() if ln.startswith("vary ")]
    assert cpu == ["vary sample: 3 decks run", "vary sweep: 15 decks run"]
    report = (build / "reports" / f"vary_{CORNER}.md").read_text()
    m = re.search(r"CPU in ngspice: ([^.]*\.\d s, [^.]*\.\d s)\.", report)
    assert m and re.fullmatch(r"3 sample decks \d+\.\d s, 15 sweep decks \d+\.\d s", m.group(1)), report[:800]
