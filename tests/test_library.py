# ------------------------------------------------------------------------
# test_library.py   KLayout loads the Ogbal PCell library
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_klayout(script, **extra):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PYTHONPATH=str(ROOT), **extra)
    return subprocess.run([klayout, "-zz", "-r", str(script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_every_parameter_set():
    result = run_klayout(ROOT / "tests" / "cases" / "load_library.py")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "10 passed, 0 failed" in result.stdout


def test_macro_registers(tmp_path):
    script = tmp_path / "probe.py"
    script.write_text("import klayout.db as db\n"
                      "print('found' if db.Library.library_by_name('Ogbal') else 'missing')\n")
    result = run_klayout(script, KLAYOUT_PATH=str(ROOT / "ogbal" / "klayout"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "found" in result.stdout


@pytest.mark.parametrize("kind, drive, signed_off", [
    ("celem2", 3, "1, 2, 4"),
    ("celem2", 0, "1, 2, 4"),
    ("drread", 3, "1, 2, 4"),
    ("drbit",  8, "1, 2, 4"),
    ("tap",    2, "1"),
], ids=["celem2-3", "celem2-0", "drread-3", "drbit-8", "tap-2"])
def test_drive_refused(kind, drive, signed_off):
    result = run_klayout(ROOT / "tests" / "cases" / "bad_drive.py",
                         OGBAL_KIND=kind, OGBAL_DRIVE=str(drive))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "shapes drawn: 0" in result.stdout.splitlines()
    message = f"ogbal_{kind}: drive {drive} is not signed off; signed-off drives are {signed_off}"
    assert f"error: ValueError: {message}" in result.stdout, result.stdout + result.stderr


def test_kit_technology_beside_library(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit's KLayout folder is unknown"

    script = tmp_path / "probe.py"
    script.write_text("import klayout.db as db\n"
                      "print('technology', db.Technology.has_technology('sg13g2'))\n"
                      "print('library', db.Library.library_by_name('Ogbal') is not None)\n")
    folders = [Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout", ROOT / "ogbal" / "klayout"]
    result = run_klayout(script, KLAYOUT_PATH=":".join(str(folder) for folder in folders))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "technology True" in result.stdout
    assert "library True" in result.stdout
