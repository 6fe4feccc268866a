# ------------------------------------------------------------------------------------------------------------
# test_channel_bench_cases.py  Channel bench measurement on known answers
# ------------------------------------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_channel_bench_reads_known_gains_leaks_and_trim_codes():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the channel bench cases cannot run")
    run = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "chan_fit_case.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("ok ") >= 4, run.stdout
