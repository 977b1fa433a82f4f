# ------------------------------------------------------------------------
# test_library.py   KLayout loads the Ogbal PCell library
# ------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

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
    assert "4 passed, 0 failed" in result.stdout


def test_macro_registers(tmp_path):
    script = tmp_path / "probe.py"
    script.write_text("import klayout.db as db\n"
                      "print('found' if db.Library.library_by_name('Ogbal') else 'missing')\n")
    result = run_klayout(script, KLAYOUT_PATH=str(ROOT / "ogbal" / "klayout"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "found" in result.stdout
