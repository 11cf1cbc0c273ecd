"""ngspice binary raw files (numpy).

A raw file holds one or more plots, each a header (Title, Date, Plotname, Flags, No. Variables,
No. Points, Variables, Binary:) and nvars x npoints doubles (real) or complex pairs. A short, long or
garbled file is an error, never a partial result. So is a value that is not finite, and, for a
transient deck, a time vector that does not start at 0, rise strictly and end at the deck's stop time.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, short, garbled or lacks a vector."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list[str]             # lower case, as ngspice writes them
    data: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            raise RawError(f"plot {self.name!r} has no vector {name!r}; it has {', '.join(self.names)}")
        return self.data[key]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.data

    @property
    def npoints(self) -> int:
        return len(next(iter(self.data.values())))


def _read_header(buf: bytes, pos: int) -> tuple[dict, list[tuple[str, str]], int]:
    head: dict[str, str] = {}
    variables: list[tuple[str, str]] = []
    while True:
        end = buf.find(b"\n", pos)
        if end < 0:
            raise RawError("header ends before 'Binary:'")
        line = buf[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Binary:"):
            return head, variables, pos
        if line.startswith("Values:"):
            raise RawError("ASCII raw file; the runner writes binary ones")
        if line.startswith("Variables:"):
            try:
                n = int(head["No. Variables"])
            except (KeyError, ValueError) as e:
                raise RawError("'Variables:' before a readable 'No. Variables'") from e
            for _ in range(n):
                end = buf.find(b"\n", pos)
                if end < 0:
                    raise RawError("variable list cut short")
                parts = buf[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise RawError(f"garbled variable line {parts!r}")
                variables.append((parts[1].lower(), parts[2]))
            continue
        if ":" not in line:
            raise RawError(f"garbled header line {line!r}")
        k, v = line.split(":", 1)
        head[k.strip()] = v.strip()


def read_raw(path: str | Path) -> list[Plot]:
    path = Path(path)
    try:
        buf = path.read_bytes()
    except OSError as e:
        raise RawError(f"cannot read {path}: {e}") from e
    if not buf:
        raise RawError(f"{path}: empty raw file")
    plots = []
    pos = 0
    while pos < len(buf):
        if buf[pos:].strip() == b"":
            break
        if not buf.startswith(b"Title:", pos):
            raise RawError(f"{path}: garbled at byte {pos}: no 'Title:'")
        head, variables, pos = _read_header(buf, pos)
        try:
            nvars = int(head["No. Variables"])
            npoints = int(head["No. Points"])
            flags = head["Flags"].split()
        except (KeyError, ValueError) as e:
            raise RawError(f"{path}: header lacks {e}") from e
        if len(variables) != nvars or nvars < 1:
            raise RawError(f"{path}: {len(variables)} variables listed, header says {nvars}")
        cplx = "complex" in flags
        width = 16 if cplx else 8
        nbytes = nvars * npoints * width
        if pos + nbytes > len(buf):
            raise RawError(f"{path}: short: {len(buf) - pos} data bytes, {nbytes} expected "
                           f"({nvars} vectors x {npoints} points)")
        if npoints < 1:
            raise RawError(f"{path}: no points")
        arr = np.frombuffer(buf, dtype="<f8", count=nbytes // 8, offset=pos)
        pos += nbytes
        if cplx:
            arr = arr.reshape(npoints, nvars, 2)
            arr = arr[:, :, 0] + 1j * arr[:, :, 1]
        else:
            arr = arr.reshape(npoints, nvars)
        if not np.all(np.isfinite(arr)):
            raise RawError(f"{path}: holds NaN or infinite values")
        data = {name: arr[:, k].copy() for k, (name, _) in enumerate(variables)}
        if len(data) != nvars:
            raise RawError(f"{path}: repeated vector names")
        plots.append(Plot(head.get("Title", ""), head.get("Plotname", ""), cplx, [n for n, _ in variables], data))
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


# The end of a transient's time vector must meet the deck's stop time within this fraction of it.
TSTOP_REL = 1e-9


def check_time(path: str | Path, plot: Plot, tstop: float) -> None:
    """A transient plot's time vector: starts at 0 s, rises strictly, ends at tstop (within TSTOP_REL).

    A data block of zeros under an intact header fails here: its time neither rises nor ends at tstop.
    """
    if "time" not in plot or plot.complex:
        raise RawError(f"{path}: plot {plot.name!r} has no real time vector")
    t = plot["time"]
    if t[0] != 0.0:
        raise RawError(f"{path}: plot {plot.name!r}: time starts at {t[0]:.9g} s, not 0 s")
    steps = np.diff(t)
    if len(steps) and not np.all(steps > 0):
        k = int(np.argmin(steps > 0))
        raise RawError(f"{path}: plot {plot.name!r}: time does not rise strictly: point {k + 1} at "
                       f"{t[k + 1]:.9g} s follows {t[k]:.9g} s")
    if abs(t[-1] - tstop) > TSTOP_REL * tstop:
        raise RawError(f"{path}: plot {plot.name!r}: time ends at {t[-1]:.12g} s, not at the stop time "
                       f"{tstop:.12g} s (within {TSTOP_REL:g} of it)")


def check_raw(path: str | Path, needs: list[str], plots: int | None = None,
              tstop: float | list[float] | None = None) -> list[Plot]:
    """Read a raw file and require every vector in `needs` in every plot (and the plot count).

    With tstop (a transient deck's stop time, s, or a list of one a plot), every plot's time vector is
    checked by check_time.
    """
    ps = read_raw(path)
    if plots is not None and len(ps) != plots:
        raise RawError(f"{path}: {len(ps)} plots, {plots} expected")
    stops = tstop if isinstance(tstop, (list, tuple)) else [tstop] * len(ps)
    if len(stops) != len(ps):
        raise RawError(f"{path}: {len(ps)} plots, {len(stops)} stop times")
    for p, stop in zip(ps, stops):
        missing = [n for n in needs if n not in p]
        if missing:
            raise RawError(f"{path}: plot {p.name!r} lacks {', '.join(missing)}")
        if stop is not None:
            check_time(path, p, stop)
    return ps
