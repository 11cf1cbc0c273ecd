"""The six cells at tt as `make run` builds them (build/results, build/lib): 132 states, the levels the
settle runs show for sg13g2_sdfbbp_1 with clear and preset both active, pin capacitance and gate
figures on the 20 input pins, the scan pins in Liberty's own names. A missing build fails."""
from __future__ import annotations

import json
import os
import re
import subprocess
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_1p20V_25C"
RESULTS = ROOT / "build" / "results" / CORNER
LIB = ROOT / "build" / "lib" / CORNER
COUNTS = {"sg13g2_dfrbp_1": 12, "sg13g2_dfrbp_2": 12, "sg13g2_sdfbbp_1": 80, "sg13g2_dlhq_1": 6,
          "sg13g2_dllrq_1": 10, "sg13g2_dfrbpq_1": 12}
VDD = 1.2


@pytest.fixture(scope="module")
def records() -> dict[str, dict]:
    out = {}
    for c in COUNTS:
        p = RESULTS / f"{c}.json"
        assert p.exists(), f"{p} is missing: run `make run` (sim of the six cells) before the tests"
        out[c] = json.loads(p.read_text())
    return out


def test_132_states(records):
    assert {c: len(r["states"]) for c, r in records.items()} == COUNTS
    assert sum(len(r["states"]) for r in records.values()) == 132


def test_sdfbbp_1_with_clear_and_preset_both_active_settles_at_Q_high_Q_N_low(records, funcs):
    """The levels of the 16 states with RESET_B and SET_B low, as the settle runs (the kit's subckt) and
    the bank .op saw them; clear_preset_var1 H and clear_preset_var2 L in the cells file say the same."""
    cf = funcs["sg13g2_sdfbbp_1"]
    assert (cf.cpv1, cf.cpv2) == ("H", "L")
    both = [s for s in records["sg13g2_sdfbbp_1"]["states"]
            if s["vector"]["RESET_B"] == 0 and s["vector"]["SET_B"] == 0]
    assert len(both) == 16
    for s in both:
        tran, op = s["settle"]["outputs_V"], s["outputs_V"]
        print(f"{s['when']}: settle Q {tran['Q']:.4f} V, Q_N {tran['Q_N']:.4f} V; "
              f".op Q {op['Q']:.4f} V, Q_N {op['Q_N']:.4f} V")
        for v in (tran, op):
            assert v["Q"] > 0.9 * VDD and v["Q_N"] < 0.1 * VDD, s["when"]


def test_every_input_pin_has_capacitance_and_gate_figures(records):
    pins = [(c, p, r["pins"][p]) for c, r in records.items() for p in r["inputs"]]
    assert len(pins) == 20
    for c, p, f in pins:
        g = f["gate"]
        assert 0.5e-15 < f["capacitance_F"] < 10e-15, (c, p)
        assert f["side_states"], (c, p)
        assert g["i_max_A"] >= g["i_min_A"] and g["i_tun_A"] > 0, (c, p)
        assert g["c_tun_F"] == pytest.approx(abs(g["i_max_A"] - g["i_min_A"]) / VDD * g["t_r_s"], rel=1e-12)
        assert g["n_states"] == COUNTS[c]


def test_scan_pins_in_liberty_names_and_tools_read_them():
    p = LIB / "sg13g2_sdfbbp_1.lib"
    assert p.exists(), f"{p} is missing: run `make run` before the tests"
    text = p.read_text()
    for pin, t in (("D", "data"), ("SCD", "scan_in"), ("SCE", "scan_enable")):
        assert re.search(rf"    pin \({pin}\) {{\n(?:      .*\n)*?      nextstate_type : {t};\n", text), pin
    assert "    test_cell () {\n" in text and "signal_type : test_scan_in;" in text
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "read_lib.tcl")],
                         env={**os.environ, "LIB": str(p)}, capture_output=True, text=True, timeout=120)
    assert sta.returncode == 0 and (sta.stdout + sta.stderr).split() == ["cell", "sg13g2_sdfbbp_1"], \
        sta.stdout + sta.stderr
    ys = subprocess.run(["yosys", "-p", f"read_liberty -lib {p}"], capture_output=True, text=True, timeout=120)
    assert ys.returncode == 0 and not re.search(r"warning|error", ys.stdout + ys.stderr, flags=re.I), ys.stdout
