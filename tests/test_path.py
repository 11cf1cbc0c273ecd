"""The timed path (src/inputleaksheet/path.py): OpenSTA on the merged library against ngspice on the same
mapped netlist, the sum of the two table delays against OpenSTA's arrival, and the failures. Reads the build
of `make run` (build/lib); a missing build fails."""
import re
import tomllib
from pathlib import Path

import pytest

from inputleaksheet import decks, liberty, nldm
from inputleaksheet import kit as kitmod
from inputleaksheet import path as pathmod
from inputleaksheet.path import CLK_SLEW_S, LOADS_F, PathError
from inputleaksheet.run import Runner

ROOT = Path(__file__).resolve().parent.parent
MERGED = ROOT / "build" / "lib" / "inputleaksheet_tt_1p20V_25C.lib"
BOUNDS = ROOT / "spec" / "bounds.toml"
NO_FF_LATCH = ROOT / "tests" / "cases" / "lib_without_ff_latch.lib"
TOL_S = 0.5e-12              # the sum of the table delays against OpenSTA's arrival


@pytest.fixture(scope="module")
def merged() -> Path:
    assert MERGED.exists(), f"{MERGED} is missing: run `make run` (sim, lib, merge) before the tests"
    return MERGED


@pytest.fixture(scope="module")
def mapped(merged, tmp_path_factory) -> Path:
    return pathmod.map_design(merged, tmp_path_factory.mktemp("map"))


@pytest.fixture(scope="module")
def sta(merged, mapped) -> dict:
    return pathmod.sta_arrival(merged, mapped, mapped.parent, CLK_SLEW_S, LOADS_F)


@pytest.fixture(scope="module")
def tables(merged):
    """(tables of sg13g2_dfrbpq_1, tables of sg13g2_dlhq_1, the D pin group of sg13g2_dlhq_1, scales)."""
    lib = liberty.read(merged)
    sc = liberty.scales(list(lib.attributes))
    cells = {str(c.args[0]): c for c in lib.get_groups("cell")}
    ff = liberty.timing_tables(cells["sg13g2_dfrbpq_1"], sc, merged)
    lat = liberty.timing_tables(cells["sg13g2_dlhq_1"], sc, merged)
    d_pin = next(p for p in cells["sg13g2_dlhq_1"].get_groups("pin") if str(p.args[0]) == "D")
    return ff, lat, d_pin, sc


def test_timed_path_passes_the_bound(merged, tmp_path):
    rel = tomllib.loads(BOUNDS.read_text())["timed_path"]["rel"]
    assert rel == 0.10
    kit = kitmod.open_kit("ihp-sg13g2")
    runner = Runner(kit, tmp_path / "build", "mos_tt", jobs=1, quiet=True)
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    res = pathmod.timed_path(merged, tmp_path / "work", runner, corner, CLK_SLEW_S, LOADS_F, rel)
    print(f"\nOpenSTA {res.sta_s * 1e12:.3f} ps, ngspice {res.spice_s * 1e12:.3f} ps, error {res.error:+.2%}")
    print("\n".join(res.lines))
    assert res.passed and abs(res.error) <= rel, "\n".join(res.lines)
    assert [(s["cell"], s["from"], s["to"]) for s in res.sta["stages"]] == [
        ("sg13g2_dfrbpq_1", "CLK", "Q"), ("sg13g2_dlhq_1", "D", "Q")]
    assert res.sta["startpoint"] == "q_ff[0]_reg" and res.sta["endpoint"] == "q_lat"
    assert abs(res.spice["clk_slew_s"] - CLK_SLEW_S) < 1e-15      # the ramp gives the clock slew asked for
    assert abs(sum(s["delay_s"] for s in res.spice["stages"]) - res.spice_s) < 1e-15
    assert any(ln.startswith("Arrival at q_lat: OpenSTA ") for ln in res.lines)


def test_sum_of_the_table_delays_is_openstas_arrival(sta, tables):
    """Stage 1: sg13g2_dfrbpq_1 CLK to Q at (clk slew, 0.02 pF + the greatest of the latch D pin's
    rise_capacitance_range); stage 2: sg13g2_dlhq_1 D to Q at (stage 1's rise_transition, q_lat's load).
    In its max (setup) analysis OpenSTA loads the net q_ff[0] with the top of the range for the rising
    edge, not rise_capacitance or capacitance (design review, third round, finding 18)."""
    ff, lat, d_pin, sc = tables
    c_rise = liberty.number(d_pin, "rise_capacitance", "sg13g2_dlhq_1 D") * sc["cap"]
    c_mean = liberty.number(d_pin, "capacitance", "sg13g2_dlhq_1 D") * sc["cap"]
    c_top = float(liberty.attribute(d_pin, "rise_capacitance_range")[1]) * sc["cap"]
    load1 = LOADS_F["q_ff[0]"] + c_top
    s1_load = sta["stages"][0]["load_F"]
    print(f"\nq_ff[0] load: OpenSTA {s1_load * 1e15:.4f} fF; 20 fF + range top {load1 * 1e15:.4f} fF, + rise "
          f"{(LOADS_F['q_ff[0]'] + c_rise) * 1e15:.4f} fF, + capacitance {(LOADS_F['q_ff[0]'] + c_mean) * 1e15:.4f} fF")
    assert abs(s1_load - load1) < 1e-18                               # 0.001 fF
    assert abs(s1_load - (LOADS_F["q_ff[0]"] + c_rise)) > 5e-18
    assert abs(s1_load - (LOADS_F["q_ff[0]"] + c_mean)) > 5e-18
    clk_q = {k: ff[("Q", "CLK", "rising_edge", k)] for k in liberty.TABLE_KINDS}
    d_q = {k: lat[("Q", "D", "combinational", k)] for k in liberty.TABLE_KINDS}
    d1 = nldm.interpolate(clk_q["cell_rise"], CLK_SLEW_S, load1)
    s1 = nldm.interpolate(clk_q["rise_transition"], CLK_SLEW_S, load1)
    d2 = nldm.interpolate(d_q["cell_rise"], s1, LOADS_F["q_lat"])
    print(f"\ntable sum {d1 * 1e12:.3f} + {d2 * 1e12:.3f} = {(d1 + d2) * 1e12:.3f} ps, "
          f"OpenSTA {sta['arrival_s'] * 1e12:.3f} ps")
    assert abs(d1 + d2 - sta["arrival_s"]) <= TOL_S
    assert abs(d1 - sta["stages"][0]["delay_s"]) <= TOL_S
    assert abs(s1 - sta["stages"][0]["slew_s"]) <= TOL_S
    assert abs(d2 - sta["stages"][1]["delay_s"]) <= TOL_S
    swapped = (nldm.interpolate(clk_q["cell_fall"], CLK_SLEW_S, load1)
               + nldm.interpolate(d_q["cell_fall"], s1, LOADS_F["q_lat"]))
    assert abs(swapped - sta["arrival_s"]) > TOL_S


def test_latch_q_slew_is_the_greater_of_d_and_gate_arcs(sta, tables):
    """OpenSTA's slew at q_lat_reg/Q: the greater of D to Q at D's slew and GATE to Q at GATE's slew,
    0 s (en is a constant with no input transition); here GATE to Q's."""
    _, lat, _, _ = tables
    s1 = sta["stages"][0]["slew_s"]
    c = LOADS_F["q_lat"]
    from_d = nldm.interpolate(lat[("Q", "D", "combinational", "rise_transition")], s1, c)
    from_gate = nldm.interpolate(lat[("Q", "GATE", "rising_edge", "rise_transition")], 0.0, c)
    got = sta["stages"][1]["slew_s"]
    assert abs(got - max(from_d, from_gate)) < 0.01e-12
    assert abs(got - from_gate) < 0.01e-12 and abs(got - from_d) > 0.05e-12


@pytest.mark.parametrize("sta_s, spice_s, passed", [
    (1.0999e-9, 1e-9, True), (1.1001e-9, 1e-9, False),      # OpenSTA above ngspice: just inside, just past
    (0.9001e-9, 1e-9, True), (0.8999e-9, 1e-9, False)])     # OpenSTA below ngspice
def test_judge_just_inside_and_just_past_the_bound(sta_s, spice_s, passed):
    err, ok = pathmod.judge(sta_s, spice_s, 0.10)
    assert ok is passed
    assert err == pytest.approx((sta_s - spice_s) / spice_s)


@pytest.mark.parametrize("args", [(0.0, 1e-9, 0.1), (1e-9, float("nan"), 0.1), (1e-9, 1e-9, -0.1)])
def test_judge_refuses_a_zero_or_garbled_figure(args):
    with pytest.raises(PathError, match="is not a number above 0"):
        pathmod.judge(*args)


def test_missing_library_fails(tmp_path):
    missing = tmp_path / "missing.lib"
    with pytest.raises(PathError, match=r"library .*missing\.lib is missing"):
        pathmod.map_design(missing, tmp_path)
    with pytest.raises(PathError, match=r"library .*missing\.lib is missing"):
        pathmod.sta_arrival(missing, tmp_path / "regs_mapped.v", tmp_path, CLK_SLEW_S, LOADS_F)
    with pytest.raises(PathError, match=r"library .*missing\.lib is missing"):
        pathmod.timed_path(missing, tmp_path, None, None, CLK_SLEW_S, LOADS_F, 0.1)


def test_yosys_failure_gives_its_message(tmp_path):
    """A library without ff and latch groups: dfflibmap cannot map the flip-flops."""
    with pytest.raises(PathError, match=r"exited 1: ERROR: FF regs\.q_ff\[[012]\]_reg .*cannot be legalized"):
        pathmod.map_design(NO_FF_LATCH, tmp_path)


def test_netlist_without_the_path_fails(merged, mapped, tmp_path):
    """The latch's D on d[0] instead of q_ff[0]: no path from clk reaches q_lat."""
    text = mapped.read_text()
    assert text.count(".D(q_ff[0]),") == 1
    cut = tmp_path / "regs_cut.v"
    cut.write_text(text.replace(".D(q_ff[0]),", ".D(d[0]),"))
    with pytest.raises(PathError, match="OpenSTA found no path to q_lat"):
        pathmod.sta_arrival(merged, cut, tmp_path, CLK_SLEW_S, LOADS_F)


def _edit_line(text: str, pin: str, column: int, value: str) -> str:
    """The report with one number of the pin line of PIN replaced: column 0 is the last (time)."""
    def repl(m):
        nums = m.group(1).split()
        nums[len(nums) - 1 - column] = value
        return "  " + "  ".join(nums) + " " + m.group(2)
    out, n = re.subn(rf"^\s*((?:\d+\.\d+\s+)+)([\^v] {re.escape(pin)} \(.*\))$", repl, text, flags=re.M)
    assert n == 1, pin
    return out


def test_garbled_report_fails(sta):
    text = sta["report"].read_text()
    assert pathmod.parse_report(text)["arrival_s"] == sta["arrival_s"]
    no_caps = re.sub(r"^\s*\d+\.\d+(\s+\d+\.\d+\s+\d+\.\d+\s+\d+\.\d+ [\^v] \S+/)", r"\1", text, flags=re.M)
    cases = {
        "no Startpoint and Endpoint lines": "Error: something else\n",
        "no data arrival time": text.replace("data arrival time", "data time"),
        "no cell stage on the path": no_caps,
        "the delays add up to": _edit_line(text, "q_lat_reg/Q", 1, "1.000000"),
        "is not q_lat's time": _edit_line(text, "q_lat", 0, "1.000000"),
        "q_lat falls on this path": re.sub(r"\^ q_lat \(out\)", "v q_lat (out)", text),
        "not launched by a rising clock edge": text.replace("(rise edge)", "(fall edge)"),
        "found no path": "No paths found.\n",
    }
    for msg, bad in cases.items():
        with pytest.raises(PathError, match=msg):
            pathmod.parse_report(bad, source="bad.rpt")
    with pytest.raises(PathError, match="not the output port q_latn"):
        pathmod.parse_report(text, end="q_latn")


def test_deck_refuses_bad_loads(mapped):
    kit = kitmod.open_kit("ihp-sg13g2")
    corner = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)
    deck, info = pathmod.path_deck(corner, mapped, CLK_SLEW_S, LOADS_F)
    assert "CL_q_lat q_lat 0 5e-14" in deck.text.splitlines()
    assert info["ramp"] == pytest.approx(CLK_SLEW_S / 0.6)
    with pytest.raises(PathError, match="loads on d_in, which are no output ports"):
        pathmod.path_deck(corner, mapped, CLK_SLEW_S, {**LOADS_F, "d_in": 1e-15})
    with pytest.raises(PathError, match="the load on q_lat is 0.0"):
        pathmod.path_deck(corner, mapped, CLK_SLEW_S, {**LOADS_F, "q_lat": 0.0})
    with pytest.raises(PathError, match="no load on the path's end q_lat"):
        pathmod.path_deck(corner, mapped, CLK_SLEW_S, {"q_latn": 1e-15})


def test_garbled_netlist_fails(tmp_path):
    bad = tmp_path / "assign.v"
    bad.write_text("module regs(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(PathError, match=r"assign\.v: cannot read the statement 'assign y = a'"):
        pathmod.read_netlist(bad)
    with pytest.raises(PathError, match=r"cannot read the netlist .*none\.v"):
        pathmod.read_netlist(tmp_path / "none.v")


@pytest.mark.parametrize("cell", pathmod.MAPPED_CELLS)
def test_missing_cells_names_the_one_left_out(cell):
    others = [c for c in pathmod.MAPPED_CELLS if c != cell] + ["sg13g2_dfrbp_1"]
    assert pathmod.missing_cells(others) == [cell]
    assert pathmod.missing_cells(list(pathmod.MAPPED_CELLS) + ["sg13g2_dfrbp_1"]) == []
    assert pathmod.missing_cells([]) == list(pathmod.MAPPED_CELLS)


def test_library_without_a_mapped_cell_fails_before_yosys_runs(merged, tmp_path):
    """The corner's per-cell files but sg13g2_dfrbpq_1, merged: timed_path names the cell, and Yosys
    leaves no log."""
    folder = merged.parent / "tt_1p20V_25C"
    files = [f for f in sorted(folder.glob("*.lib")) if f.stem != "sg13g2_dfrbpq_1"]
    assert len(files) == 5
    lib = liberty.merge(files, tmp_path / "five.lib")
    with pytest.raises(PathError, match=r"five\.lib lacks sg13g2_dfrbpq_1; the timed path needs sg13g2_dfrbpq_1, "
                                        r"sg13g2_dlhq_1, sg13g2_dllrq_1$"):
        pathmod.timed_path(lib, tmp_path / "work", None, None, CLK_SLEW_S, LOADS_F, 0.1)
    assert not (tmp_path / "work" / "yosys.log").exists()


def test_script_quotes_paths_that_hold_a_space(merged, sta, tmp_path):
    """The script written into a folder whose path holds a space quotes every path it names; Yosys maps
    the design there and OpenSTA times it to the same arrival."""
    folder = tmp_path / "with space"
    work = folder / "work dir"
    work.mkdir(parents=True)
    lib = folder / "merged lib.lib"
    lib.write_bytes(merged.read_bytes())
    out = work / pathmod.MAPPED_NAME
    text = pathmod._script_copy(lib, work, out).read_text()
    lines = text.splitlines()
    assert f'read_verilog "{ROOT / "tests" / "cases" / "regs.v"}"' in lines
    assert f'debug dfflibmap -liberty "{lib}"' in lines
    assert lines[-1] == f'write_verilog -noattr "{out}"'
    netlist = pathmod.map_design(lib, work)
    assert netlist == out.resolve()
    assert sorted(i.cell for i in pathmod.read_netlist(netlist).instances) == [
        "sg13g2_dfrbpq_1"] * 3 + ["sg13g2_dlhq_1", "sg13g2_dllrq_1"]
    again = pathmod.sta_arrival(lib, netlist, work, CLK_SLEW_S, LOADS_F)
    print(f"\nin {folder}: OpenSTA {again['arrival_s'] * 1e12:.3f} ps")
    assert again["arrival_s"] == sta["arrival_s"]


@pytest.mark.parametrize("name", ['a"b', "a\nb"], ids=["quote", "line-break"])
def test_script_refuses_a_path_it_cannot_quote(merged, tmp_path, name):
    work = tmp_path / name
    work.mkdir()
    with pytest.raises(PathError, match="holds a double quote or a line break"):
        pathmod._script_copy(merged, work, work / pathmod.MAPPED_NAME)
