#!/usr/bin/env python3
# =============================================================================
# chan_fit_case.py  Known-answer cases for the channel bench's measurement
# =============================================================================
"""Runs the .control section of benches/channel.sp on a stand-in macro whose gains, gain slopes along VICM and
leaks between channels are set here, so each printed figure has a known answer. The stand-in uses behavioural
sources: it tests the bench's measurement and read-back, never the circuit.

Run from the project root: python3 tests/cases/chan_fit_case.py (exit 1 on any miss; needs ngspice).
"""

import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "channel.sp"

STAND_IN = """
.param vdd=1.2 ibias=1u
.subckt inner VDD VSS
rnb VDD nb 1k
rpb nb pb 1k
rpf pb pfold 1k
rnf pfold nfold 1k
rno nfold noa 1k
rpc noa pcas 1k
rnc pcas ncas 1k
rvs ncas VSS 1k
.ends
.subckt stand_in VDD VSS INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 CMR
xo VDD VSS inner
bp0 VOUTP0 VSS V=0.6+{GAIN0}/2*(1+{SLOPE0}*(v(CMR)-0.6))*(v(INP0)-v(INN0))+{LEAK10}*(v(INP1)-v(INN1))
bn0 VOUTN0 VSS V=0.6-{GAIN0}/2*(1+{SLOPE0}*(v(CMR)-0.6))*(v(INP0)-v(INN0))
bp1 VOUTP1 VSS V=0.6+{GAIN1}/2*(1+{SLOPE1}*(v(CMR)-0.6))*(v(INP1)-v(INN1))+{LEAK01}*(v(INP0)-v(INN0))
bn1 VOUTN1 VSS V=0.6-{GAIN1}/2*(1+{SLOPE1}*(v(CMR)-0.6))*(v(INP1)-v(INN1))
.ends
xq VDD VSS INP0 INN0 VOUTP0 VOUTN0 INP1 INN1 VOUTP1 VOUTN1 CMR stand_in
{PINS}
"""

# The ramp windows' VICM spans 0.1237 to 1.0762 V around 0.6 V. The stand-in's gain follows the ramp (CMR), not
# the 50 Hz pickup, so that no product of the pickup and a tone lands near the fitted tones.
HALF_SPAN = 0.4762


def deck(gain0, gain1, slope0, slope1, leak01, leak10, codes=(9, 8), steps=(32, 32)):
    """channel.sp with the macro, the trim register and the loads replaced by the stand-in and fixed pins."""
    kept, dropping = [], False
    for line in DECK.read_text().splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = bool(re.match(r"(?i)^(\.include|xq |xtrim |xcl)", line))
        if not dropping:
            kept.append(line)
    pins = []
    for channel, (code, step) in enumerate(zip(codes, steps)):
        for bit in range(4):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            pins.append(f"vt{channel}{bit} T{channel}{bit} VSS {level}")
        for bit in range(6):
            level = "{vdd}" if (step >> bit) & 1 else "0"
            pins.append(f"vs{channel}{bit} S{channel}{bit} VSS {level}")
    circuit = (STAND_IN.replace("{GAIN0}", str(gain0)).replace("{GAIN1}", str(gain1))
               .replace("{SLOPE0}", str(slope0)).replace("{SLOPE1}", str(slope1))
               .replace("{LEAK01}", str(leak01)).replace("{LEAK10}", str(leak10))
               .replace("{PINS}", "\n".join(pins)))
    text = "\n".join(kept)
    return text.replace("\n.control", circuit + "\n.control", 1)


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "case.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=300)
    return done.returncode, done.stdout + done.stderr


def figures(log):
    values = {}
    for name, value in re.findall(r"(?m)^(gain_vv|gain_dev_pct) = (\S+)$", log):
        values.setdefault(name, []).append(float(value))
    cross = re.search(r"crosstalk at VICM \S+ V \(first offset window\): 37 Hz from channel 0 into channel 1 (\S+) "
                      r"dB, 27.75 Hz from channel 1 into channel 0 (\S+) dB", log)
    match = re.search(r"gain match \(channel 1 - channel 0, % of their mean\): (\S+) % at mid-rail", log)
    if cross:
        values["crosstalk"] = [float(cross.group(1)), float(cross.group(2))]
    if match:
        values["match"] = [float(match.group(1))]
    return values


def close(got, want, tolerance):
    return abs(got - want) <= tolerance


def known_answer(gain0, gain1, slope0, slope1, leak01, leak10):
    code, log = run(deck(gain0, gain1, slope0, slope1, leak01, leak10))
    values = figures(log)
    want = {
        "gain_vv": [gain0, gain1],
        "gain_dev_pct": [100 * abs(slope0) * HALF_SPAN, 100 * abs(slope1) * HALF_SPAN],
        "crosstalk": [20 * math.log10(leak01 / gain0), 20 * math.log10(leak10 / gain1)],
        "match": [200 * (gain1 - gain0) / (gain1 + gain0)],
    }
    # 0.008 V/V holds the resampling correction: without it these gains read 0.009 to 0.011 V/V low
    tolerance = {"gain_vv": 0.008, "gain_dev_pct": 0.1, "crosstalk": 0.5, "match": 0.2}
    misses = []
    if code != 0:
        misses.append(f"ngspice exit {code}")
    for name, expected in want.items():
        got = values.get(name, [])
        if len(got) != len(expected) or not all(close(g, e, tolerance[name]) for g, e in zip(got, expected)):
            misses.append(f"{name} {got}, expected {expected}")
    return misses


def wrong_pins(what, **pins):
    """A stand-in whose channel 1 carries other pins than the deck wrote: the run must fail and print nothing."""
    code, log = run(deck(10, 10, 0, 0, 1e-4, 1e-4, **pins))
    misses = []
    if code == 0:
        misses.append(f"a wrong {what} on channel 1 passed")
    if "gain_vv =" in log:
        misses.append(f"figures printed although channel 1 carries the wrong {what}")
    return misses


def main():
    cases = {
        "gains 10 and 11, channel 1 flatter, more leak into channel 1": lambda: known_answer(10, 11, 0.10, -0.05, 5e-3, 2e-3),
        "gains 11 and 10, channel 0 flatter, more leak into channel 0": lambda: known_answer(11, 10, -0.05, 0.10, 2e-3, 5e-3),
        "channel 1 trim pins carry 9, not 8": lambda: wrong_pins("code", codes=(9, 9)),
        "channel 1 step pins carry 33, not 32": lambda: wrong_pins("step code", steps=(32, 33)),
    }
    failed = 0
    for name, case in cases.items():
        misses = case()
        print(f"{'ok  ' if not misses else 'MISS'} {name}" + "".join(f"\n     {m}" for m in misses))
        failed += bool(misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
