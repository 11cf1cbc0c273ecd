"""kit.py: the kit's corners, model files, model cards, subckts, LEF sizes and shipped Liberty files."""
from __future__ import annotations

import hashlib
import json

import pytest

from inputleaksheet import kit as kitmod
from inputleaksheet.kit import Kit, KitError

from conftest import CASES


def fake_kit(tmp_path, lib_names=(), corner_text=None) -> Kit:
    """A kit folder that holds only what a test gives it."""
    k = Kit("ihp-sg13g2", tmp_path / "ihp-sg13g2")
    k.liberty_dir.mkdir(parents=True)
    for n in lib_names:
        (k.liberty_dir / n).write_text("")
    if corner_text is not None:
        k.models_dir.mkdir(parents=True)
        k.corner_lib.write_text(corner_text)
    return k


# ---------------------------------------------------------------- opening a kit

def test_open_kit_finds_every_file(kit):
    for p in (kit.corner_lib, kit.spiceinit, kit.stdcell_spice, kit.lef, kit.liberty_dir):
        assert p.exists()
    assert kit.name == "ihp-sg13g2"


def test_unknown_kit_name_fails_and_lists_the_kits():
    with pytest.raises(KitError, match="ihp-sg13g2"):
        kitmod.open_kit("nokit")


def test_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kitmod.open_kit("ihp-sg13g2")


def test_kit_folder_without_its_files_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="missing"):
        kitmod.open_kit("ihp-sg13g2", tmp_path)


def test_env_names_this_kit_and_one_thread(kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    env = kit.env()
    assert env["PDK"] == "ihp-sg13g2"
    assert env["PDK_ROOT"] == str(kit.root.parent)
    assert env["OMP_NUM_THREADS"] == "1"


# ---------------------------------------------------------------- corners and model files

def test_corner_sections_read_from_cornerMOSlv(kit):
    names = kitmod.corner_sections(kit.corner_lib)
    for s in ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"):
        assert s in names
    assert len(names) == len(set(names))


def test_section_not_in_the_file_fails(kit):
    assert kitmod.check_section(kit, "mos_tt") == "mos_tt"
    with pytest.raises(KitError, match="mos_xx"):
        kitmod.check_section(kit, "mos_xx")


def test_corner_file_without_sections_fails(tmp_path):
    k = fake_kit(tmp_path, corner_text="* no sections here\n.param a = 1\n")
    with pytest.raises(KitError, match="no .LIB sections"):
        kitmod.corner_sections(k.corner_lib)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(KitError):
        kitmod.corner_sections(tmp_path / "cornerMOSlv.lib")


def test_model_files_of_mos_tt(kit):
    files = kitmod.model_files(kit, "mos_tt")
    names = [p.name for p in files]
    assert names[0] == "cornerMOSlv.lib"
    assert "sg13g2_moslv_mod.lib" in names
    assert "sg13g2_moslv_parm.lib" in names
    assert len(names) == len(set(names))          # once each, though mod.lib includes parm four times
    assert all(p.exists() for p in files)


def test_model_files_with_a_missing_include_fail(tmp_path):
    k = fake_kit(tmp_path, corner_text=".LIB mos_tt\n.include absent_mod.lib\n.ENDL mos_tt\n")
    with pytest.raises(KitError, match="absent_mod.lib"):
        kitmod.model_files(k, "mos_tt")


def test_model_files_of_a_section_not_in_the_file_fail(kit):
    with pytest.raises(KitError, match="mos_xx"):
        kitmod.model_files(kit, "mos_xx")


def test_osdi_files_exist(kit):
    files = kitmod.osdi_files(kit)
    assert files
    assert all(p.suffix == ".osdi" and p.exists() for p in files)


@pytest.mark.parametrize("section,process", [("mos_tt", "tt"), ("mos_ss", "ss"), ("mos_ff", "ff"),
                                             ("mos_sf", "sf"), ("mos_fs", "fs")])
def test_process_of_section(section, process):
    assert kitmod.process_of_section(section) == process


@pytest.mark.parametrize("section", ["mos_xx", "mos_tt_mismatch", "tt"])
def test_process_of_other_sections_fails(section):
    with pytest.raises(KitError):
        kitmod.process_of_section(section)


# ---------------------------------------------------------------- shipped Liberty: one file a corner

def test_tt_maps_to_the_typ_1p20V_file(kit):
    assert kitmod.shipped_liberty(kit, "tt", 1.20, 25).name == "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_ff_1p32V_maps_to_fast_1p32V_not_1p65V(kit):
    assert kitmod.shipped_liberty(kit, "ff", 1.32, -40).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"
    assert kitmod.shipped_liberty(kit, "ff", 1.65, -40).name == "sg13g2_stdcell_fast_1p65V_m40C.lib"


def test_ss_maps_to_slow_1p08V_125C(kit):
    assert kitmod.shipped_liberty(kit, "ss", 1.08, 125).name == "sg13g2_stdcell_slow_1p08V_125C.lib"


# the corners of the kit's shipped Liberty files, as an error names them
SHIPPED = ("mos_tt 1.20 V 25 C, mos_tt 1.50 V 25 C, mos_ss 1.08 V 125 C, mos_ss 1.35 V 125 C, mos_ff 1.32 V -40 C, mos_ff 1.65 V -40 C")


def test_shipped_corners_are_those_of_the_liberty_files(kit):
    assert kitmod.shipped_corners(kit) == [("tt", 1.20, 25.0), ("tt", 1.50, 25.0), ("ss", 1.08, 125.0),
                                           ("ss", 1.35, 125.0), ("ff", 1.32, -40.0), ("ff", 1.65, -40.0)]


def test_shipped_corners_follow_the_files_not_a_list(tmp_path):
    k = fake_kit(tmp_path, ["sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib",
                            "sg13g2_stdcell_typ_1p20V_25C.lib.orig", "sg13g2_stdcell_odd_1p20V_25C.lib"])
    assert kitmod.shipped_corners(k) == [("tt", 1.20, 25.0), ("ff", 1.32, -40.0)]
    with pytest.raises(KitError) as e:
        kitmod.shipped_liberty(k, "ss", 1.08, 125)
    assert str(e.value) == ("the kit ships no Liberty for mos_ss at 1.08 V 125 C; the corners are "
                            "mos_tt 1.20 V 25 C, mos_ff 1.32 V -40 C")
    with pytest.raises(KitError, match="the corners are none"):
        kitmod.shipped_liberty(fake_kit(tmp_path / "empty"), "tt", 1.20, 25)


@pytest.mark.parametrize("process,vdd,temp", [("tt", 1.00, 25), ("ff", 1.32, 25), ("ss", 1.08, -40),
                                              ("tt", 1.20, 30), ("tt", 1.20, 24.999)])
def test_no_shipped_liberty_for_the_corner_fails(kit, process, vdd, temp):
    with pytest.raises(KitError) as e:
        kitmod.shipped_liberty(kit, process, vdd, temp)
    assert str(e.value) == (f"the kit ships no Liberty for mos_{process} at {vdd:.2f} V {temp:g} C; "
                            f"the corners are {SHIPPED}")


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_process_without_a_liberty_word_fails(kit, process):
    with pytest.raises(KitError) as e:
        kitmod.shipped_liberty(kit, process, 1.20, 25)
    assert str(e.value) == f"the kit ships no Liberty for mos_{process}; the corners are {SHIPPED}"


def test_two_matching_liberty_files_fail(tmp_path):
    k = fake_kit(tmp_path, ["sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_01p20V_25C.lib"])
    parsed = kitmod.shipped_liberties(k)
    assert [(w, v, t) for w, v, t, _ in parsed] == [("typ", 1.2, 25.0), ("typ", 1.2, 25.0)]
    with pytest.raises(KitError, match="2 shipped Liberty files match"):
        kitmod.shipped_liberty(k, "tt", 1.20, 25)


def test_two_matches_by_monkeypatch_fail(kit, monkeypatch):
    one = kitmod.shipped_liberty(kit, "tt", 1.20, 25)
    monkeypatch.setattr(kitmod, "shipped_liberties",
                        lambda k: [("typ", 1.2, 25.0, one), ("typ", 1.2, 25.0, one.with_name("other.lib"))])
    with pytest.raises(KitError):
        kitmod.shipped_liberty(kit, "tt", 1.20, 25)


def test_shipped_file_names_parse(kit):
    got = {p.name: (w, v, t) for w, v, t, p in kitmod.shipped_liberties(kit)}
    assert got["sg13g2_stdcell_fast_1p32V_m40C.lib"] == ("fast", 1.32, -40.0)
    assert got["sg13g2_stdcell_slow_1p08V_125C.lib"] == ("slow", 1.08, 125.0)
    assert got["sg13g2_stdcell_typ_1p50V_25C.lib"] == ("typ", 1.50, 25.0)


def test_file_names_that_do_not_parse_are_not_liberty_of_a_corner(tmp_path):
    k = fake_kit(tmp_path, ["sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1.20V_25C.lib",
                            "sg13g2_io_typ_1p20V_25C.lib"])
    assert [p.name for *_, p in kitmod.shipped_liberties(k)] == ["sg13g2_stdcell_typ_1p20V_25C.lib"]


@pytest.mark.parametrize("process,volts", [("tt", 1.20), ("ss", 1.08), ("ff", 1.32)])
def test_core_voltage(kit, process, volts):
    assert kitmod.core_voltage(kit, process) == pytest.approx(volts, abs=1e-12)


def test_core_voltage_is_the_lower_whatever_the_file_order(tmp_path):
    # 01p65V sorts before 1p32V by name; the lower voltage must still win
    k = fake_kit(tmp_path, ["sg13g2_stdcell_fast_01p65V_m40C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"])
    assert [v for _, v, _, _ in kitmod.shipped_liberties(k)] == [1.65, 1.32]
    assert kitmod.core_voltage(k, "ff") == 1.32
    k2 = fake_kit(tmp_path / "b", ["sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_fast_1p65V_m40C.lib"])
    assert [v for _, v, _, _ in kitmod.shipped_liberties(k2)] == [1.32, 1.65]
    assert kitmod.core_voltage(k2, "ff") == 1.32


@pytest.mark.parametrize("process", ["sf", "fs"])
def test_core_voltage_of_a_process_without_liberty_fails(kit, process):
    with pytest.raises(KitError) as e:
        kitmod.core_voltage(kit, process)
    assert str(e.value) == f"the kit ships no Liberty for mos_{process}; the corners are {SHIPPED}"


@pytest.mark.parametrize("args,name", [(("ff", 1.32, -40), "ff_1p32V_m40C"), (("tt", 1.2, 25), "tt_1p20V_25C"),
                                       (("ss", 1.08, 125), "ss_1p08V_125C"), (("tt", 1.2, 0), "tt_1p20V_0C")])
def test_corner_name(args, name):
    assert kitmod.corner_name(*args) == name


# ---------------------------------------------------------------- subckts and LEF

def test_subckt_ports_of_dfrbp_1(kit):
    sub = kitmod.read_subckt(kit.stdcell_spice, "sg13g2_dfrbp_1")
    assert sub.ports == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert sub.devices
    assert all(d.model in ("sg13_lv_nmos", "sg13_lv_pmos") for d in sub.devices)
    assert not set(sub.internal_nets) & set(sub.ports)


def test_subckt_ports_of_dlhq_1(kit):
    sub = kitmod.read_subckt(kit.stdcell_spice, "sg13g2_dlhq_1")
    assert sub.ports == ["Q", "D", "GATE", "VDD", "VSS"]
    assert "qint" in sub.internal_nets


def test_subckt_not_in_the_netlist_fails(kit):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kitmod.read_subckt(kit.stdcell_spice, "sg13g2_nocell_1")


def test_subckt_with_a_garbled_device_line_fails(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt c A Y VDD VSS\nXN0 Y A VSS sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(KitError, match="device line"):
        kitmod.read_subckt(p, "c")


def test_subckt_continuation_lines_join(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text(".subckt c A\n+ Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n+ w=1u l=130n\n.ends\n")
    sub = kitmod.read_subckt(p, "c")
    assert sub.ports == ["A", "Y", "VDD", "VSS"]
    assert sub.devices[0].params == {"w": "1u", "l": "130n"}


def test_lef_area_of_dlhq_1(kit):
    m = kitmod.read_lef_macro(kit.lef, "sg13g2_dlhq_1")
    assert (m.width, m.height) == (8.16, 3.78)
    assert m.area == pytest.approx(30.8448, abs=1e-9)      # 8.16 um x 3.78 um
    assert m.pins["D"] == "INPUT" and m.pins["GATE"] == "INPUT" and m.pins["Q"] == "OUTPUT"


def test_lef_pins_of_dfrbp_1_are_its_subckt_ports(kit):
    m = kitmod.read_lef_macro(kit.lef, "sg13g2_dfrbp_1")
    sub = kitmod.read_subckt(kit.stdcell_spice, "sg13g2_dfrbp_1")
    assert set(m.pins) == set(sub.ports)
    assert m.pins["Q_N"] == "OUTPUT" and m.pins["RESET_B"] == "INPUT"


def test_lef_macro_not_in_the_file_fails(kit):
    with pytest.raises(KitError, match="no MACRO"):
        kitmod.read_lef_macro(kit.lef, "sg13g2_nocell_1")


def test_lef_macro_without_size_fails(tmp_path):
    p = tmp_path / "c.lef"
    p.write_text("MACRO c\n  CLASS CORE ;\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND c\n")
    with pytest.raises(KitError, match="no SIZE"):
        kitmod.read_lef_macro(p, "c")


# ---------------------------------------------------------------- shipped Liberty, read for comparison

def test_liberty_header_has_units_and_no_cells(typ_lib):
    head = kitmod.liberty_header(typ_lib)
    names = [a.name for a in head.attributes]
    assert "leakage_power_unit" in names and "capacitive_load_unit" in names
    assert head.get_groups("cell") == []


def test_liberty_header_that_does_not_parse_fails(tmp_path):
    p = tmp_path / "garbled.lib"
    p.write_text('library (x) {\n  time_unit : "1ns" ;;; {{\n  cell (a) {\n  }\n}\n')
    with pytest.raises(KitError, match="does not parse"):
        kitmod.liberty_header(p)


def test_liberty_without_cells_fails(tmp_path):
    p = tmp_path / "nocell.lib"
    p.write_text('library (x) {\n  time_unit : "1ns";\n}\n')
    with pytest.raises(KitError):
        kitmod.liberty_header(p)


def test_liberty_cells_reads_two_cells(typ_lib):
    got = kitmod.liberty_cells(typ_lib, ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
    assert len(got["sg13g2_dlhq_1"].get_groups("leakage_power")) == 6
    assert len(got["sg13g2_dfrbp_1"].get_groups("leakage_power")) == 12


def test_liberty_cells_missing_cell_fails(typ_lib):
    with pytest.raises(KitError, match="sg13g2_nocell_1"):
        kitmod.liberty_cells(typ_lib, ["sg13g2_dlhq_1", "sg13g2_nocell_1"])


# ---------------------------------------------------------------- timing grids kept in the build

DLHQ_GRID = ("sg13g2_dlhq_1", "Q", "GATE", "rising_edge", "cell_rise")
SHIPPED_LOADS = '("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3")'


@pytest.fixture
def parses(monkeypatch) -> list[str]:
    """The cells kit.liberty_cells parses from here on, with the in-process memo of timings emptied."""
    seen: list[str] = []
    real = kitmod.liberty_cells

    def spy(path, cells):
        seen.extend(cells)
        return real(path, cells)

    monkeypatch.setattr(kitmod, "liberty_cells", spy)
    monkeypatch.setattr(kitmod, "_timings", {})
    return seen


def forget(monkeypatch) -> None:
    """As a new process: nothing read in this one."""
    monkeypatch.setattr(kitmod, "_timings", {})


def test_timing_is_kept_under_the_sha256_of_the_liberty(typ_lib, tmp_path, parses, monkeypatch):
    keep = tmp_path / "build" / "kit"
    plain = kitmod.shipped_grid(typ_lib, *DLHQ_GRID)
    forget(monkeypatch)
    kept = kitmod.shipped_grid(typ_lib, *DLHQ_GRID, keep=keep)
    digest = hashlib.sha256(typ_lib.read_bytes()).hexdigest()
    [entry] = sorted(keep.rglob("*.json"))
    print(f"kept {entry.relative_to(keep)}")
    assert entry == keep / digest / "sg13g2_dlhq_1.json"
    assert kept == plain and parses == ["sg13g2_dlhq_1", "sg13g2_dlhq_1"]

    # a later process reads the entry and parses nothing
    forget(monkeypatch)
    assert kitmod.shipped_grid(typ_lib, *DLHQ_GRID, keep=keep) == plain
    assert kitmod.shipped_grid(typ_lib, "sg13g2_dlhq_1", "Q", "D", "combinational", "fall_transition",
                               keep=keep).index_1 == plain.index_1
    assert parses == ["sg13g2_dlhq_1", "sg13g2_dlhq_1"]


def test_kept_timing_judges_the_grid_as_a_parsed_one(typ_lib, tmp_path, parses, monkeypatch):
    keep = tmp_path / "kit"
    kitmod.shipped_grid(typ_lib, *DLHQ_GRID, keep=keep)
    forget(monkeypatch)
    with pytest.raises(KitError, match="has no cell_rise for pin Q related_pin CLK"):
        kitmod.shipped_grid(typ_lib, "sg13g2_dlhq_1", "Q", "CLK", "rising_edge", "cell_rise", keep=keep)
    assert parses == ["sg13g2_dlhq_1"]


def test_changed_liberty_is_read_again(typ_lib, tmp_path, parses):
    lib = tmp_path / typ_lib.name
    text = typ_lib.read_text()
    assert text.count(SHIPPED_LOADS) > 100
    lib.write_text(text)
    keep = tmp_path / "build" / "kit"
    first = kitmod.shipped_grid(lib, *DLHQ_GRID, keep=keep)
    assert first.index_2[-1] == 0.3
    lib.write_text(text.replace(SHIPPED_LOADS, SHIPPED_LOADS.replace("0.3", "0.35")))
    second = kitmod.shipped_grid(lib, *DLHQ_GRID, keep=keep)
    print(f"last load {first.index_2[-1]} pF, then {second.index_2[-1]} pF")
    assert second.index_2 == first.index_2[:-1] + (0.35,)
    assert parses == ["sg13g2_dlhq_1", "sg13g2_dlhq_1"]
    assert len(list(keep.iterdir())) == 2        # one folder a version of the file


def _garble(entry, how: str) -> None:
    data = json.loads(entry.read_text())
    if how == "cut short":
        entry.write_bytes(entry.read_bytes()[:200])
    elif how == "not UTF-8":
        entry.write_bytes(b"\xff\xfe" + entry.read_bytes())
    elif how == "a digit changed":
        entry.write_text(entry.read_text().replace("0.0966", "0.0967", 1))
    elif how == "another file's":
        data["sha256"] = "0" * 64
        entry.write_text(json.dumps(data))
    elif how == "another cell's":
        data["cell"] = "sg13g2_dfrbp_1"
        entry.write_text(json.dumps(data))
    elif how == "a table without its pin":
        del data["timing"]["tables"][0]["pin"]
        data["timing_sha256"] = hashlib.sha256(json.dumps(data["timing"], sort_keys=True).encode()).hexdigest()
        entry.write_text(json.dumps(data))
    elif how == "a number for an index":
        data["timing"]["tables"][0]["index_1"] = 0.0186
        data["timing_sha256"] = hashlib.sha256(json.dumps(data["timing"], sort_keys=True).encode()).hexdigest()
        entry.write_text(json.dumps(data))
    elif how == "empty":
        entry.write_text("")


@pytest.mark.parametrize("how", ["cut short", "not UTF-8", "a digit changed", "another file's", "another cell's",
                                 "a table without its pin", "a number for an index", "empty"])
def test_garbled_kept_timing_is_read_again_from_the_kit(typ_lib, tmp_path, parses, monkeypatch, how):
    keep = tmp_path / "kit"
    good = kitmod.shipped_grid(typ_lib, *DLHQ_GRID, keep=keep)
    [entry] = keep.rglob("*.json")
    written = entry.read_text()
    assert "0.0966" in written
    _garble(entry, how)
    forget(monkeypatch)
    assert kitmod.shipped_grid(typ_lib, *DLHQ_GRID, keep=keep) == good
    assert parses == ["sg13g2_dlhq_1", "sg13g2_dlhq_1"]       # the entry was not trusted
    assert entry.read_text() == written                        # and is written anew


def test_corner_keeps_its_grids_in_its_build(kit, tmp_path, parses):
    from inputleaksheet import decks
    build = tmp_path / "build"
    c = decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0, build)
    assert c == decks.Corner(kit, "mos_tt", "tt", 1.2, 25.0)          # the build is no part of the corner
    g = c.grid(*DLHQ_GRID)
    assert g.template == "TIMING_DELAY_7x7ds1" and len(g.index_1) == 7
    digest = hashlib.sha256(c.shipped.read_bytes()).hexdigest()
    assert (build / "kit" / digest / "sg13g2_dlhq_1.json").is_file()


# ---------------------------------------------------------------- model cards and the PSP statement

def psp_kit(tmp_path, mod: str) -> Kit:
    """A kit whose section mos_tt includes the case subckt file `mod`, which includes psp_good.lib."""
    k = fake_kit(tmp_path, corner_text=f".LIB mos_tt\n.include {mod}\n.ENDL mos_tt\n")
    for name in (mod, "psp_good.lib"):
        (k.models_dir / name).write_text((CASES / name).read_text())
    return k


def test_kit_mos_tt_nmos_and_pmos_cards(kit):
    models = kitmod.device_models(kit, "mos_tt")
    n, p = models["sg13_lv_nmos"], models["sg13_lv_pmos"]
    assert (n.element, n.card.name, n.card.type) == ("Nsg13_lv_nmos", "sg13g2_lv_nmos_psp", +1)
    assert (p.element, p.card.name, p.card.type) == ("Nsg13_lv_pmos", "sg13g2_lv_pmos_psp", -1)
    assert n.card.level == p.card.level == "psp103va"
    assert n.card.params["swigate"] == p.card.params["swigate"] == "1.0"
    assert n.card.path.name == p.card.path.name == "sg13g2_moslv_parm.lib"


def test_kit_cards_hold_every_gate_current_param(kit):
    cards = kitmod.device_models(kit, "mos_tt")
    for sub in ("sg13_lv_nmos", "sg13_lv_pmos"):
        params = cards[sub].card.params
        assert [k for k in kitmod.GATE_CURRENT_PARAMS if k not in params] == []
    assert cards["sg13_lv_pmos"].card.params["lov"] == "2.5254e-08 -((1-pre_layout)*8.85e-09 )"


def test_kit_psp_statement_names_both_devices_and_swigate(kit):
    lines = kitmod.psp_statement(kit, "mos_tt")
    assert len(lines) == 2
    assert lines[0].startswith("sg13_lv_nmos: sg13g2_lv_nmos_psp type +1 swigate=1.0 ")
    assert lines[1].startswith("sg13_lv_pmos: sg13g2_lv_pmos_psp type -1 swigate=1.0 ")
    assert all("absent" not in l and "(sg13g2_moslv_parm.lib line " in l for l in lines)
    assert all(len(l) < 400 for l in lines)


def test_good_cards_read_as_written():
    cards = kitmod.read_model_cards(CASES / "psp_good.lib")
    assert list(cards) == ["case_nmos_psp", "case_pmos_psp"]
    n, p = cards["case_nmos_psp"], cards["case_pmos_psp"]
    assert (n.level, n.type, n.line, n.path.name) == ("psp103va", +1, 3, "psp_good.lib")
    assert n.params == {"type": "+1", "level": "103.60", "swigate": "1.0", "toxo": "2.2e-09*case_toxo",
                        "lov": "2.5e-08 -((1-pre_layout)*8.8e-09 )", "gcoo": "10.0"}
    assert (p.type, p.line, p.params["swigate"], p.params["igovw"]) == (-1, 9, "0.0", "1327.0")


def test_card_without_swigate_fails_naming_card_and_file():
    with pytest.raises(KitError, match=r"psp_no_swigate\.lib line 2: PSP card case_no_swigate has no swigate"):
        kitmod.read_model_cards(CASES / "psp_no_swigate.lib")


def test_card_with_an_unclosed_quote_fails_naming_the_line():
    with pytest.raises(KitError, match=r"psp_unclosed_quote\.lib line 5: the quote ' .* does not close"):
        kitmod.read_model_cards(CASES / "psp_unclosed_quote.lib")


def test_card_of_type_2_fails():
    with pytest.raises(KitError, match=r"line 2: card case_bad_type: type = 2 is not \+1 or -1"):
        kitmod.read_model_cards(CASES / "psp_bad_type.lib")


def test_card_item_not_key_value_fails():
    with pytest.raises(KitError, match=r"psp_not_key_value\.lib line 4: .*'toxo' is not key = value"):
        kitmod.read_model_cards(CASES / "psp_not_key_value.lib")


@pytest.mark.parametrize("value,sign", [("+1", 1), ("1", 1), ("-1", -1), ("-1.0", -1)])
def test_card_type_plus_or_minus_one_reads(tmp_path, value, sign):
    p = tmp_path / "c.lib"
    p.write_text(f".model c psp103va type = {value}\n+ swigate = 1.0\n")
    assert kitmod.read_model_cards(p)["c"].type == sign


@pytest.mark.parametrize("value", ["0", "2", "-2", "1.01", "'sg13_type'"])
def test_card_type_past_plus_or_minus_one_fails(tmp_path, value):
    p = tmp_path / "c.lib"
    p.write_text(f".model c psp103va type = {value}\n+ swigate = 1.0\n")
    with pytest.raises(KitError, match="is not \\+1 or -1"):
        kitmod.read_model_cards(p)


@pytest.mark.parametrize("text,what", [
    (".model c\n+ type = +1 swigate = 1.0\n", "c has no level"),
    (".model c type = +1 swigate = 1.0\n", "c has no level"),
    (".model c psp103va\n+ swigate = 1.0\n", "card c has no type"),
    (".model c psp103va type = +1 swigate = 1.0\n.model C psp103va type = +1 swigate = 1.0\n",
     "line 2: card C twice"),
    (".model c psp103va type = +1 swigate = 1.0\n+ toxo = 1e-9 toxo = 2e-9\n", "line 2: card c: toxo given twice"),
    (".model c psp103va type = +1 swigate = 1.0\n+ toxo =\n", "'toxo' is not key = value"),
    (".model c psp103va type = +1 swigate = 1.0\n+ toxo = = 2e-9\n", "'toxo' is not key = value"),
    ("* comments only\n.param a = 1\n", "no .model card"),
])
def test_garbled_card_file_fails(tmp_path, text, what):
    p = tmp_path / "c.lib"
    p.write_text(text)
    with pytest.raises(KitError, match=what):
        kitmod.read_model_cards(p)


def test_card_that_is_not_psp_needs_no_swigate(tmp_path):
    p = tmp_path / "c.lib"
    p.write_text(".model d1 diode type = +1 is = 1e-14\n")
    assert kitmod.read_model_cards(p)["d1"].params == {"type": "+1", "is": "1e-14"}


def test_missing_card_file_fails(tmp_path):
    with pytest.raises(KitError, match="cannot read .*absent.lib"):
        kitmod.read_model_cards(tmp_path / "absent.lib")


def test_device_models_take_the_rfmode_0_branch(tmp_path):
    models = kitmod.device_models(psp_kit(tmp_path, "psp_mod.lib"), "mos_tt")
    assert {s: (m.element, m.card.name, m.card.type) for s, m in models.items()} == {
        "case_nmos": ("Ncase_nmos", "case_nmos_psp", 1), "case_pmos": ("Ncase_pmos", "case_pmos_psp", -1)}


def test_psp_statement_reports_params_not_on_the_card_as_absent(tmp_path):
    lines = kitmod.psp_statement(psp_kit(tmp_path, "psp_mod.lib"), "mos_tt", ("case_nmos", "case_pmos"))
    assert lines[0] == ("case_nmos: case_nmos_psp type +1 swigate=1.0 toxo=2.2e-09*case_toxo toxovo=absent "
                        "toxovdo=absent gcoo=10.0 iginvlw=absent igovw=absent igovdw=absent stigo=absent "
                        "gc2o=absent gc3o=absent chibo=absent (psp_good.lib line 3)")
    assert lines[1].startswith("case_pmos: case_pmos_psp type -1 swigate=0.0 ")
    assert "igovw=1327.0 " in lines[1] and lines[1].endswith("(psp_good.lib line 9)")


def test_psp_statement_of_a_subckt_not_in_the_section_fails(tmp_path):
    with pytest.raises(KitError, match="no subckt sg13_lv_nmos"):
        kitmod.psp_statement(psp_kit(tmp_path, "psp_mod.lib"), "mos_tt")


@pytest.mark.parametrize("mod,what", [
    ("psp_mod_two_cards.lib", "rfmode == 0 branch names 2 cards"),
    ("psp_mod_no_card.lib", "names card case_absent_psp, which is in none of the model files"),
    ("psp_mod_no_rfmode0.lib", "none in a branch whose condition is rfmode == 0"),
])
def test_device_models_without_one_rfmode_0_card_fail(tmp_path, mod, what):
    with pytest.raises(KitError, match=what):
        kitmod.device_models(psp_kit(tmp_path, mod), "mos_tt")


def test_device_models_with_a_card_that_does_not_parse_fail(tmp_path):
    k = psp_kit(tmp_path, "psp_mod.lib")
    (k.models_dir / "psp_good.lib").write_text((CASES / "psp_no_swigate.lib").read_text())
    with pytest.raises(KitError, match="has no swigate"):
        kitmod.device_models(k, "mos_tt")


@pytest.mark.parametrize("text,what", [
    (".subckt c d g s b\n.if (rfmode == 0)\nNc d g s b case_nmos_psp\n.ends\n", "line 2: .if without .endif"),
    (".subckt c d g s b\nNc d g s b case_nmos_psp\n.endif\n.ends\n", "line 3: .endif without .if"),
    (".subckt c d g s b\n.if\nNc d g s b case_nmos_psp\n.endif\n.ends\n", "line 2: .if without a condition"),
    (".subckt c d g s b\nNc d g s case_nmos_psp w=1u\n.ends\n", "line 2: subckt c: cannot read PSP element"),
    (".subckt c d g s b\nNc d g s b case_nmos_psp\n", "subckt c has no .ends"),
])
def test_device_models_of_a_garbled_subckt_file_fail(tmp_path, text, what):
    k = psp_kit(tmp_path, "psp_mod.lib")
    (k.models_dir / "psp_mod.lib").write_text(text)
    with pytest.raises(KitError, match=what):
        kitmod.device_models(k, "mos_tt")


def test_device_models_read_only_the_section_of_cornerMOSlv(tmp_path):
    k = psp_kit(tmp_path, "psp_mod.lib")
    other = (".LIB mos_ss\n.include psp_mod.lib\n"
             ".model case_nmos_psp psp103va type = +1 swigate = 1.0\n.ENDL mos_ss\n")   # lines 4 to 7
    k.corner_lib.write_text(k.corner_lib.read_text() + other)
    assert kitmod.device_models(k, "mos_tt")["case_nmos"].card.path.name == "psp_good.lib"
    twice = "mos_ss: card case_nmos_psp twice: cornerMOSlv.lib line 6 and psp_good.lib line 3"
    with pytest.raises(KitError, match=twice):
        kitmod.device_models(k, "mos_ss")


def test_one_axis_grid_of_a_pulse_width_table(typ_lib, tmp_path):
    """The kit's min_pulse_width tables are one-axis: four slews of the pin's own transition."""
    g = kitmod.shipped_grid1(typ_lib, "sg13g2_dfrbp_1", "CLK", "CLK", "min_pulse_width", "rise_constraint",
                             keep=tmp_path / "kit")
    assert (g.template, g.variable_1, g.variable_2) == ("mpw_CONSTRAINT_4x4", "constrained_pin_transition", None)
    assert g.index_1 == (0.0186, 0.51636, 1.263, 2.5074) and g.index_2 == ()


def test_one_axis_grid_of_a_two_axis_table_fails(typ_lib):
    with pytest.raises(kitmod.KitError, match="has a second axis"):
        kitmod.shipped_grid1(typ_lib, "sg13g2_dfrbp_1", "Q", "CLK", "rising_edge", "cell_rise")


def test_one_axis_grid_the_kit_does_not_have_fails(typ_lib):
    with pytest.raises(kitmod.KitError, match="has no fall_constraint for pin GATE"):
        kitmod.shipped_grid1(typ_lib, "sg13g2_dlhq_1", "GATE", "GATE", "min_pulse_width", "fall_constraint")
