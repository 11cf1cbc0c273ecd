"""raw.py: ngspice binary raw files, written in the test and read back."""
from __future__ import annotations

import numpy as np
import pytest

from inputleaksheet import raw as rawmod
from inputleaksheet.raw import RawError


def plot_bytes(names, data, title="inputleaksheet deck", plotname="Transient Analysis",
               complex_=False, types=None, npoints=None, binary_line=True) -> bytes:
    """One plot as ngspice writes it: header lines, the variable list, 'Binary:', then the points,
    point-major, little-endian float64 (complex: real and imaginary part of each value)."""
    data = np.asarray(data, dtype=complex if complex_ else float)
    n = data.shape[0] if npoints is None else npoints
    types = types or ["time" if k == 0 else "voltage" for k in range(len(names))]
    head = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  2026", f"Plotname: {plotname}",
            f"Flags: {'complex' if complex_ else 'real'}", f"No. Variables: {len(names)}",
            f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\t{t}" for k, (name, t) in enumerate(zip(names, types))]
    if binary_line:
        head.append("Binary:")
    text = ("\n".join(head) + "\n").encode("latin-1")
    if complex_:
        body = np.stack([data.real, data.imag], axis=-1).astype("<f8").tobytes()
    else:
        body = data.astype("<f8").tobytes()
    return text + body


def transient():
    t = np.array([0.0, 1e-12, 3e-12, 7e-12, 15e-12])
    v = np.array([0.0, 0.3, 0.9, 1.2, 1.2])
    i = np.array([-2.5e-10, -2.6e-10, 1.3e-6, -4e-9, -2.7e-10])
    return ["time", "v(q)", "i(vdd)"], np.column_stack([t, v, i])


def test_real_plot_reads_back_exactly(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data))
    (plot,) = rawmod.read_raw(p)
    assert plot.name == "Transient Analysis" and plot.title == "inputleaksheet deck"
    assert not plot.complex
    assert plot.names == names
    assert plot.npoints == 5
    for k, n in enumerate(names):
        assert np.array_equal(plot[n], data[:, k])


def test_vector_names_are_case_insensitive(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(["time", "V(Q)", "I(VDD)"], data))
    (plot,) = rawmod.read_raw(p)
    assert np.array_equal(plot["i(vdd)"], data[:, 2])
    assert np.array_equal(plot["I(Vdd)"], data[:, 2])
    assert "v(q)" in plot and "v(qn)" not in plot


def test_missing_vector_of_a_plot_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data))
    (plot,) = rawmod.read_raw(p)
    with pytest.raises(RawError, match="v\\(qn\\)"):
        plot["v(qn)"]


def test_two_plots_in_one_file(tmp_path):
    names, data = transient()
    op_names = ["v(q_0)", "i(vdd_0)", "i(vdd_1)"]
    op = np.array([[1.19999, -2.77e-10, -3.1e-10]])
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(op_names, op, plotname="Operating Point", types=["voltage", "current", "current"])
                  + plot_bytes(names, data))
    a, b = rawmod.read_raw(p)
    assert a.name == "Operating Point" and b.name == "Transient Analysis"
    assert a.npoints == 1
    assert np.array_equal(a["i(vdd_1)"], op[:, 2])
    assert np.array_equal(b["v(q)"], data[:, 1])


def ac_file(tmp_path):
    """An AC plot of three frequencies: frequency and v(q), complex."""
    f = np.array([1e3, 1e6, 1e9])
    vals = np.column_stack([f + 0j, np.array([1 + 2j, -0.5 + 0.25j, 3e-3 - 4e-3j])])
    p = tmp_path / "ac.raw"
    p.write_bytes(plot_bytes(["frequency", "v(q)"], vals, plotname="AC Analysis", complex_=True,
                             types=["frequency", "voltage"]))
    return p, vals


def test_complex_plot(tmp_path):
    p, vals = ac_file(tmp_path)
    (plot,) = rawmod.read_raw(p)
    assert plot.complex
    assert np.array_equal(plot["frequency"], vals[:, 0])
    assert np.array_equal(plot["v(q)"], vals[:, 1])


def test_trailing_newline_after_the_last_plot_is_allowed(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data) + b"\n")
    assert len(rawmod.read_raw(p)) == 1


# ---------------------------------------------------------------- files that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        rawmod.read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    p = tmp_path / "out.raw"
    p.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        rawmod.read_raw(p)


@pytest.mark.parametrize("cut", [1, 8, 39])
def test_short_file_fails(tmp_path, cut):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data)[:-cut])
    with pytest.raises(RawError, match="short"):
        rawmod.read_raw(p)


def test_header_says_more_points_than_written_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data, npoints=6))
    with pytest.raises(RawError, match="short"):
        rawmod.read_raw(p)


def test_long_file_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data) + np.array([1.0]).astype("<f8").tobytes())
    with pytest.raises(RawError, match="garbled"):
        rawmod.read_raw(p)


def test_missing_binary_line_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data, binary_line=False))
    with pytest.raises(RawError):
        rawmod.read_raw(p)


def test_header_cut_before_binary_fails(tmp_path):
    names, data = transient()
    text = plot_bytes(names, data)
    p = tmp_path / "out.raw"
    p.write_bytes(text[:text.index(b"Variables:")])
    with pytest.raises(RawError, match="before 'Binary:'"):
        rawmod.read_raw(p)


def test_garbled_start_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(b"\x00\x01garbage\n" + plot_bytes(names, data))
    with pytest.raises(RawError, match="Title"):
        rawmod.read_raw(p)


def test_variable_count_disagreeing_with_the_list_fails(tmp_path):
    names, data = transient()
    text = plot_bytes(names, data).replace(b"No. Variables: 3", b"No. Variables: 4")
    p = tmp_path / "out.raw"
    p.write_bytes(text)
    with pytest.raises(RawError):
        rawmod.read_raw(p)


def test_unreadable_point_count_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data).replace(b"No. Points: 5", b"No. Points: five"))
    with pytest.raises(RawError):
        rawmod.read_raw(p)


def test_ascii_raw_file_fails(tmp_path):
    p = tmp_path / "out.raw"
    p.write_bytes(b"Title: t\nDate: d\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
                  b"Variables:\n\t0\ttime\ttime\nValues:\n0\t0.0\n")
    with pytest.raises(RawError, match="ASCII"):
        rawmod.read_raw(p)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_nan_or_infinite_value_fails(tmp_path, bad):
    names, data = transient()
    data[3, 2] = bad
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data))
    with pytest.raises(RawError, match="NaN"):
        rawmod.read_raw(p)


def test_repeated_vector_name_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(["time", "v(q)", "V(Q)"], data))
    with pytest.raises(RawError, match="repeated"):
        rawmod.read_raw(p)


# ---------------------------------------------------------------- check_raw

def test_check_raw_passes_with_every_vector(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data))
    assert len(rawmod.check_raw(p, ["time", "i(vdd)", "v(q)"], plots=1)) == 1


def test_check_raw_missing_vector_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data))
    with pytest.raises(RawError, match="lacks i\\(vp_d\\)"):
        rawmod.check_raw(p, ["time", "i(vp_d)"])


def test_check_raw_missing_vector_in_the_second_plot_fails(tmp_path):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data) + plot_bytes(names[:2], data[:, :2]))
    with pytest.raises(RawError, match="i\\(vdd\\)"):
        rawmod.check_raw(p, ["i(vdd)"])


@pytest.mark.parametrize("want", [2, 0])
def test_check_raw_wrong_plot_count_fails(tmp_path, want):
    names, data = transient()
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data))
    with pytest.raises(RawError, match="plots"):
        rawmod.check_raw(p, ["time"], plots=want)


# ---------------------------------------------------------------- the time vector of a transient

TSTOP = 15e-12          # the last time point of transient()


def time_file(tmp_path, t=None, data=None):
    names, base = transient()
    if data is None:
        data = base
        if t is not None:
            data[:, 0] = t
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data))
    return p


def test_check_raw_time_passes(tmp_path):
    p = time_file(tmp_path)
    (plot,) = rawmod.check_raw(p, ["time", "v(q)"], plots=1, tstop=TSTOP)
    assert plot["time"][-1] == TSTOP


def test_all_zero_data_with_an_intact_header_fails(tmp_path):
    names, data = transient()
    p = time_file(tmp_path, data=np.zeros_like(data))
    (plot,) = rawmod.read_raw(p)                  # the header and the size are intact
    assert plot.npoints == 5
    with pytest.raises(RawError, match="does not rise strictly"):
        rawmod.check_raw(p, ["time"], tstop=TSTOP)


def test_time_not_starting_at_0_fails(tmp_path):
    p = time_file(tmp_path, t=[1e-15, 1e-12, 3e-12, 7e-12, TSTOP])
    with pytest.raises(RawError, match="starts at 1e-15 s"):
        rawmod.check_raw(p, ["time"], tstop=TSTOP)


def test_two_equal_time_points_fail(tmp_path):
    p = time_file(tmp_path, t=[0.0, 1e-12, 3e-12, 3e-12, TSTOP])
    with pytest.raises(RawError, match="does not rise strictly: point 3"):
        rawmod.check_raw(p, ["time"], tstop=TSTOP)


def test_falling_time_fails(tmp_path):
    p = time_file(tmp_path, t=[0.0, 1e-12, 3e-12, 2e-12, TSTOP])
    with pytest.raises(RawError, match="does not rise strictly"):
        rawmod.check_raw(p, ["time"], tstop=TSTOP)


def test_time_ending_short_of_tstop_fails(tmp_path):
    p = time_file(tmp_path)                       # ends at 15 ps
    with pytest.raises(RawError, match="time ends at 1.5e-11 s, not at the stop time 2e-11 s"):
        rawmod.check_raw(p, ["time"], tstop=20e-12)


@pytest.mark.parametrize("rel, ok", [(-1.1e-9, False), (-0.9e-9, True), (0.9e-9, True), (1.1e-9, False)],
                         ids=["short past", "short inside", "long inside", "long past"])
def test_end_of_time_against_the_tolerance(tmp_path, rel, ok):
    """The end must meet tstop within 1e-9 of tstop: 0.9e-9 off passes, 1.1e-9 off fails."""
    assert rawmod.TSTOP_REL == 1e-9
    p = time_file(tmp_path, t=[0.0, 1e-12, 3e-12, 7e-12, TSTOP * (1 + rel)])
    if ok:
        rawmod.check_raw(p, ["time"], tstop=TSTOP)
    else:
        with pytest.raises(RawError, match="time ends at"):
            rawmod.check_raw(p, ["time"], tstop=TSTOP)


def test_nan_in_a_transient_fails(tmp_path):
    names, data = transient()
    data[2, 0] = np.nan
    p = time_file(tmp_path, data=data)
    with pytest.raises(RawError, match="NaN"):
        rawmod.check_raw(p, ["time"], tstop=TSTOP)


def test_plot_without_a_real_time_vector_fails_the_time_check(tmp_path):
    p, _ = ac_file(tmp_path)
    with pytest.raises(RawError, match="no real time vector"):
        rawmod.check_raw(p, ["v(q)"], tstop=TSTOP)


def test_op_plot_has_no_time_check(tmp_path):
    p = tmp_path / "op.raw"
    p.write_bytes(plot_bytes(["v(q_0)", "i(vdd_0)"], np.array([[1.19999, -2.77e-10]]),
                             plotname="Operating Point", types=["voltage", "current"]))
    assert len(rawmod.check_raw(p, ["v(q_0)"], plots=1)) == 1


def test_a_stop_time_a_plot(tmp_path):
    """Two transients of other lengths in one file: each plot meets its own stop time; the stop times in
    the other order, or one too few, fail."""
    names, data = transient()
    longer = data.copy()
    longer[:, 0] *= 2
    p = tmp_path / "out.raw"
    p.write_bytes(plot_bytes(names, data) + plot_bytes(names, longer))
    a, b = rawmod.check_raw(p, ["time"], plots=2, tstop=[TSTOP, 2 * TSTOP])
    assert (a["time"][-1], b["time"][-1]) == (TSTOP, 2 * TSTOP)
    with pytest.raises(RawError, match="time ends at"):
        rawmod.check_raw(p, ["time"], plots=2, tstop=[2 * TSTOP, TSTOP])
    with pytest.raises(RawError, match="2 plots, 1 stop times"):
        rawmod.check_raw(p, ["time"], plots=2, tstop=[TSTOP])
