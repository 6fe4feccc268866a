# =============================================================================
# test_logic_trim_load.py  The trim_load fixture in ngspice
# =============================================================================
"""The trim_load fixture (benches/trim_load.spice) in ngspice: the CM trim and step codes given as parameters reach
the pins."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "trim_load_case.sp"


def run_case(folder: Path, codes: tuple) -> dict:
    """The case deck with $ROOT pointing at a copy of the fixture and the compiled register, in a lower-case
    folder (ngspice lowers the case of the path in sim_args). codes: (code0, code1, step0, step1)."""
    root = folder / "root"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "logic").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(root / "build" / "logic" / "quarail_trim_reg.vvp"),
                    str(ROOT / "rtl" / "quarail_trim_reg.sv")], check=True)
    fixture = (ROOT / "benches" / "trim_load.spice").read_text().replace("$ROOT", str(root))
    (root / "benches" / "trim_load.spice").write_text(fixture)
    deck = CASE.read_text().replace("$ROOT", str(root))
    code0, code1, step0, step1 = codes
    deck, n = re.subn(r"code0=5 code1=11 step0=45 step1=19",
                      f"code0={code0} code1={code1} step0={step0} step1={step1}", deck)
    assert n == 1
    (folder / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?mi)^\s*error|failed", done.stdout + done.stderr), done.stdout + done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^([vwr]\d\d)\s*=\s*(\S+)", done.stdout)}
    assert len(values) == 26, done.stdout
    return values


def pin_code(values: dict, prefix: str, channel: int, width: int) -> int:
    code = 0
    for bit in range(width):
        level = values[f"{prefix}{channel}{bit}"]
        assert min(abs(level), abs(level - 1.2)) < 0.01
        code += (level > 0.6) << bit
    return code


@pytest.mark.parametrize("codes", [(5, 11, 45, 19), (10, 3, 0, 63), (0, 15, 33, 31)])
def test_trim_load_writes_every_code(tmp_path, codes):
    folder = Path(str(tmp_path).lower())
    folder.mkdir(parents=True, exist_ok=True)
    values = run_case(folder, codes)
    code0, code1, step0, step1 = codes
    assert pin_code(values, "v", 0, 4) == code0
    assert pin_code(values, "v", 1, 4) == code1
    assert pin_code(values, "w", 0, 6) == step0
    assert pin_code(values, "w", 1, 6) == step1
    # reset codes 8 and 32 before the writes
    assert values["r03"] > 1.19 and values["r13"] > 1.19
    assert values["r05"] > 1.19 and values["r15"] > 1.19
    assert values["r04"] < 0.01 and values["r14"] < 0.01
