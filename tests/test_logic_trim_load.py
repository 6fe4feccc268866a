# =============================================================================
# test_logic_trim_load.py  The trim_load fixture in ngspice
# =============================================================================
"""The trim_load fixture (benches/trim_load.spice) in ngspice: the codes given as parameters reach the pins."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "trim_load_case.sp"


def run_case(folder: Path, code0: int, code1: int) -> dict:
    """The case deck with $ROOT pointing at a copy of the fixture and the compiled register, in a lower-case
    folder (ngspice lowers the case of the path in sim_args)."""
    root = folder / "root"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "logic").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(root / "build" / "logic" / "quarail_trim_reg.vvp"),
                    str(ROOT / "rtl" / "quarail_trim_reg.sv")], check=True)
    fixture = (ROOT / "benches" / "trim_load.spice").read_text().replace("$ROOT", str(root))
    (root / "benches" / "trim_load.spice").write_text(fixture)
    deck = CASE.read_text().replace("$ROOT", str(root))
    deck, n = re.subn(r"code0=5 code1=11", f"code0={code0} code1={code1}", deck)
    assert n == 1
    (folder / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?mi)^\s*error|failed", done.stdout + done.stderr), done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^([vr]\d\d)\s*=\s*(\S+)", done.stdout)}
    assert len(values) == 10, done.stdout
    return values


@pytest.mark.parametrize("code0, code1", [(5, 11), (10, 3), (0, 15)])
def test_trim_load_writes_both_codes(tmp_path, code0, code1):
    folder = Path(str(tmp_path).lower())
    folder.mkdir(parents=True, exist_ok=True)
    values = run_case(folder, code0, code1)
    for channel, code in ((0, code0), (1, code1)):
        got = sum((values[f"v{channel}{bit}"] > 0.6) << bit for bit in range(4))
        assert got == code
        for bit in range(4):
            level = values[f"v{channel}{bit}"]
            assert min(abs(level), abs(level - 1.2)) < 0.01
    assert values["r03"] > 1.19 and values["r13"] > 1.19  # reset code 8 before the writes
