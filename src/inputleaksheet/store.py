"""The results store: build/results/<corner>/<cell>.json, every measured number with the deck key
that made it."""
from __future__ import annotations

import json
import os
from pathlib import Path

SCHEMA = 1


class StoreError(Exception):
    """A results file that is missing or garbled."""


def path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "results" / corner / f"{cell}.json"


def save(build: Path, record: dict) -> Path:
    p = path(build, record["corner"], record["cell"])
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(".json.tmp")
    tmp.write_text(json.dumps({"schema": SCHEMA, **record}, indent=1, sort_keys=True))
    os.replace(tmp, p)
    return p


REQUIRED = ("cell", "corner", "process", "vdd_V", "temp_C", "area_um2", "inputs", "outputs", "states", "pins")


def load(build: Path, corner: str, cell: str) -> dict:
    p = path(build, corner, cell)
    try:
        rec = json.loads(p.read_text())
    except FileNotFoundError as e:
        raise StoreError(f"no results for {cell} at {corner}: {p} is missing (run `inputleaksheet sim`)") from e
    except json.JSONDecodeError as e:
        raise StoreError(f"{p} is garbled: {e}") from e
    if not isinstance(rec, dict):
        raise StoreError(f"{p} is garbled: not a record")
    missing = [k for k in REQUIRED if k not in rec]
    if missing or rec.get("schema") != SCHEMA:
        raise StoreError(f"{p} lacks {', '.join(missing) or 'the schema ' + str(SCHEMA)}")
    return rec


def corners(build: Path) -> list[str]:
    d = Path(build) / "results"
    return sorted(p.name for p in d.iterdir() if p.is_dir()) if d.exists() else []


def cells(build: Path, corner: str) -> list[str]:
    d = Path(build) / "results" / corner
    return sorted(p.stem for p in d.glob("*.json")) if d.exists() else []
