"""The variation study (vary.py): the draws, the sample deck, the fits, the lognormality figures, and
samples through ngspice on sg13g2_dlhq_1 of the tt build of the test run."""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from inputleaksheet import decks, measure, sim
from inputleaksheet import vary as varymod
from inputleaksheet.raw import Plot
from inputleaksheet.vary import VaryError

CELL = "sg13g2_dlhq_1"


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


def test_one_sample_against_each_state_alone(study):
    """The second simulation: sample 1 of seed 7 on sg13g2_dlhq_1 in one deck, and each of its states in a
    deck of its own at the same VDD and oxide: every leakage and pin current within 0.1%."""
    corner, runner, cells, t_r = study
    [draw] = varymod.draws(1, 7, corner.vdd, 0.10, 0.10)
    batch = varymod.run_sample(runner, corner, cells, draw, t_r)["cells"][CELL]
    [c] = cells
    for s in c.cf.states():
        ch = decks.Chunk(c.cf, c.sub, [s], [c.settles[s.when]["nodes_V"]])
        [plot] = runner.run(decks.sample(corner, [ch], draw.vdd, draw.oxide, f"sample 1 alone, {s.when}"))
        [row] = sim.bank_rows(plot, corner, c.cf, c.sub, [s], [c.settles[s.when]], draw.vdd, "alone")
        print(f"{s.when}: batch {batch['leakage_W'][s.when] * 1e12:.4f} pW, alone {row['power_W'] * 1e12:.4f} pW")
        assert row["power_W"] == pytest.approx(batch["leakage_W"][s.when], rel=1e-3)
    print(f"VDD {draw.vdd:.4f} V, oxide x{draw.oxide:.4f}; C_tun of D {batch['pins']['D']['c_tun_F'] * 1e21:.3f} zF")
    assert batch["pins"]["D"]["c_tun_F"] == pytest.approx(
        measure.c_tun(batch["pins"]["D"]["i_max_A"], batch["pins"]["D"]["i_min_A"], draw.vdd, t_r), rel=1e-12)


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
