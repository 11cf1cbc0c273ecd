"""A non-editable install: the wheel, installed into a venv of its own and run from another folder,
finds its deck templates and cell functions (package data), and reads a build made here.

The wheel is built from a copy of the tracked tree by pip, with the build backend that pyproject.toml
names (setuptools, fetched by pip as for any install of the project); its dependencies come
from the test venv's site-packages, added to the new venv's path behind its own site-packages, so the
project itself is imported from the wheel and never from src/.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import sysconfig
from pathlib import Path

import pytest

from conftest import REPO

CORNER = "tt_1p20V_25C"


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """(python of a venv holding only the wheel, its bin folder)."""
    tmp = tmp_path_factory.mktemp("install")
    src = tmp / "src"
    # a clean copy of the tracked tree, so that no build/ or .venv of the work tree goes into the wheel
    files = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, check=True).stdout
    for rel in files.decode().split("\0"):
        if rel and (REPO / rel).is_file():
            (src / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(REPO / rel, src / rel)
    wheels = tmp / "wheels"
    out = subprocess.run([sys.executable, "-m", "pip", "wheel", "-q", "--no-deps",
                          "-w", str(wheels), str(src)], capture_output=True, text=True, timeout=600)
    assert out.returncode == 0, out.stdout + out.stderr
    [wheel] = wheels.glob("inputleaksheet-*.whl")
    venv = tmp / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(venv)], check=True, timeout=300)
    py = venv / "bin" / "python"
    site = Path(subprocess.run([str(py), "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                               capture_output=True, text=True, check=True).stdout.strip())
    (site / "deps.pth").write_text(sysconfig.get_paths()["purelib"] + "\n")
    out = subprocess.run([sys.executable, "-m", "pip", "--python", str(py), "install", "-q", "--no-deps",
                          str(wheel)], capture_output=True, text=True, timeout=600)
    assert out.returncode == 0, out.stdout + out.stderr
    return py, venv / "bin"


def _env():
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH", "VIRTUAL_ENV")}
    env["PDK"] = "ihp-sg13g2"
    return env


def test_the_wheel_is_imported_not_the_source_tree(installed, tmp_path):
    py, _ = installed
    out = subprocess.run([str(py), "-c", "import inputleaksheet, sys; print(inputleaksheet.__file__)"],
                         cwd=tmp_path, capture_output=True, text=True, env=_env(), timeout=120)
    assert out.returncode == 0, out.stderr
    assert str(REPO / "src") not in out.stdout
    assert "site-packages" in out.stdout


def test_package_data_is_found_from_another_folder(installed, tmp_path):
    py, _ = installed
    code = ("from inputleaksheet import decks, cells, kit\n"
            "for n in ('settle.sp', 'bank_op.sp', 'pincap.sp'):\n"
            "    assert '.lib cornerMOSlv.lib' in decks.template(n), n\n"
            "print(sorted(cells.load_cells(None, kit.open_kit('ihp-sg13g2'))))\n")
    out = subprocess.run([str(py), "-c", code], cwd=tmp_path, capture_output=True, text=True, env=_env(),
                         timeout=120)
    assert out.returncode == 0, out.stderr
    assert out.stdout.strip() == ("['sg13g2_dfrbp_1', 'sg13g2_dfrbp_2', 'sg13g2_dfrbpq_1', 'sg13g2_dlhq_1', "
                                  "'sg13g2_dllrq_1', 'sg13g2_sdfbbp_1']")


def test_states_reads_a_build_made_here(installed, tt_build, tmp_path):
    _, bin_ = installed
    build, rec = tt_build["build"], tt_build["records"]["sg13g2_dlhq_1"]
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    out = subprocess.run([str(bin_ / "inputleaksheet"), "--build", str(build), "states", "sg13g2_dlhq_1"],
                         cwd=elsewhere, capture_output=True, text=True, env=_env(), timeout=120)
    assert out.returncode == 0, out.stdout + out.stderr
    lines = out.stdout.splitlines()
    assert lines[0].startswith(f"sg13g2_dlhq_1 at {CORNER}: {len(rec['states'])} states")
    assert [ln.split()[0] for ln in lines[2:]] == [s["when"] for s in rec["states"]]


def test_check_without_the_bounds_file_is_one_line(installed, tmp_path):
    _, bin_ = installed
    out = subprocess.run([str(bin_ / "inputleaksheet"), "--build", str(tmp_path / "build"), "check"],
                         cwd=tmp_path, capture_output=True, text=True, env=_env(), timeout=120)
    assert out.returncode == 1, out.stdout + out.stderr
    err = out.stderr.strip().splitlines()
    assert len(err) == 1, out.stderr
    assert err[0].startswith("check: FAIL:") and "spec/bounds.toml" in err[0], err[0]
    assert "Traceback" not in out.stdout + out.stderr
