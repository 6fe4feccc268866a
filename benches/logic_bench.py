#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# logic_bench.py  Trim register bench: Icarus, then ngspice with the model
# ----------------------------------------------------------------------------------------------------------------
"""Logic bench: the trim register in Icarus, then loading trim codes into the channel model in ngspice."""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quarail import trim  # noqa: E402

RTL = ROOT / "rtl" / "quarail_trim_reg.sv"
TESTBENCH = ROOT / "benches" / "logic" / "quarail_trim_reg_tb.sv"
RESET_TEST = ROOT / "benches" / "logic" / "quarail_trim_reg_reset_tb.sv"
MODEL = ROOT / "model" / "quarail.va"
TOOLS = ("iverilog", "vvp", "ngspice", "openvaf")

VDD = trim.TRIM_VDD
TEMP_C = trim.TRIM_TEMP_C

# ---------------------------------------------------------------------------------------------------------------
# Serial timing, seconds
# ---------------------------------------------------------------------------------------------------------------

PERIOD = 100e-9  # 10 MHz serial clock
EDGE = 5e-9  # tester edges
RESET_FALL = 0.2e-6
RESET_RISE = 1.2e-6
FRAME_STARTS = (2e-6, 3e-6, 4e-6, 5e-6)  # write the CM code, write the step code, read both back
HEADER_BITS = 3
DATA_BITS = 6

# step codes: the reset code, and the one whose move of VOUTP - VOUTN is checked against the model's lstep
STEP_RESET = 32
STEP_CHECK = 48
NOMINAL_GAIN = 10.0  # V/V
GAIN_BAND = (0.7, 1.4)  # the step's move over the one that lstep and the nominal gain give

# VICM staircase, outputs read at the end of each hold
STEP_START = 10e-6
STEP_EDGE = 2e-6
STEP_HOLD = 48e-6


class BenchError(Exception):
    """A tool is missing, a run failed, or its output cannot be read."""


def run(command, cwd, what):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}") from None
    (Path(cwd) / (what.replace(" ", "_") + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[-600:]}")
    return done.stdout


def count(text, name, what):
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{what} printed {len(found)} lines '{name} = N', expected one")
    return int(found[0])


# ---------------------------------------------------------------------------------------------------------------
# Icarus benches
# ---------------------------------------------------------------------------------------------------------------

def icarus(work: Path) -> tuple[int, int]:
    run(["iverilog", "-g2012", "-o", "tb.vvp", str(RTL), str(TESTBENCH)], work, "iverilog testbench")
    text = run(["vvp", "-n", "tb.vvp"], work, "vvp testbench")
    checks = count(text, "checks", "the testbench")
    failures = count(text, "failures", "the testbench")
    if checks == 0:
        raise BenchError("the testbench made no check")
    for line in re.findall(r"(?m)^FAIL .*$", text):
        print(f"testbench: {line}")
    print(f"testbench: {checks} checks, {failures} failed")

    run(["iverilog", "-g2012", "-o", "reset_tb.vvp", str(RTL), str(RESET_TEST)], work, "iverilog reset test")
    text = run(["vvp", "-n", "reset_tb.vvp"], work, "vvp reset test")
    samples = count(text, "samples", "the reset test")
    unknowns = count(text, "reset_unknowns", "the reset test")
    if samples == 0:
        raise BenchError("the reset test sampled no output")
    for line in re.findall(r"(?m)^UNKNOWN .*$", text):
        print(f"reset test: {line}")
    print(f"reset test: {samples} samples of sdo and the four codes, {unknowns} with an unknown bit")
    return failures, unknowns


# ---------------------------------------------------------------------------------------------------------------
# Serial stimulus
# ---------------------------------------------------------------------------------------------------------------

class Wave:
    """A PWL waveform of logic levels with EDGE-long edges."""

    def __init__(self, level: int):
        self.points = [(0.0, level)]

    def set(self, t: float, level: int):
        last_t, last = self.points[-1]
        if level == last:
            return
        if t < last_t + EDGE:
            raise BenchError(f"serial stimulus: edge at {t:.3e} s overlaps the one at {last_t:.3e} s")
        self.points += [(t, last), (t + EDGE, level)]

    def pwl(self) -> str:
        return " ".join(f"{t:.6e} {level * VDD:g}" for t, level in self.points)


def frame(waves: dict, start: float, bits: list[int]) -> list[float]:
    """One frame from start: csb falls, then each bit on sdi before its rising clk edge. Returns the rising edges."""
    rises = []
    waves["csb"].set(start, 0)
    t = start + PERIOD / 2
    for bit in bits:
        waves["sdi"].set(t - PERIOD / 4, bit)
        waves["clk"].set(t, 1)
        rises.append(t)
        waves["clk"].set(t + PERIOD / 2, 0)
        t += PERIOD
    waves["csb"].set(t, 1)
    waves["sdi"].set(t + PERIOD / 4, 0)
    return rises


def data_bits(value: int) -> list[int]:
    return [(value >> k) & 1 for k in reversed(range(DATA_BITS))]


def stimulus(channel: int, code: int, step: int) -> tuple[dict, dict]:
    """Reset, then the CM code and the step code written to the channel and both read back. Returns the waves
    and the rising edges of each field's read-back bits."""
    waves = {"clk": Wave(0), "csb": Wave(1), "sdi": Wave(0), "rst_n": Wave(1)}
    # d_cosim passes Icarus no level that an input holds from t = 0, so reset is asserted by an edge.
    waves["rst_n"].set(RESET_FALL, 0)
    waves["rst_n"].set(RESET_RISE, 1)
    write_cm, write_step, read_cm, read_step = FRAME_STARTS
    frame(waves, write_cm, [0, channel, 0] + data_bits(code))
    frame(waves, write_step, [0, channel, 1] + data_bits(step))
    rises = {"cm": frame(waves, read_cm, [1, channel, 0] + [0] * DATA_BITS)[HEADER_BITS:],
             "step": frame(waves, read_step, [1, channel, 1] + [0] * DATA_BITS)[HEADER_BITS:]}
    return waves, rises


def staircase(plan: list[float]) -> tuple[str, list[float]]:
    points, reads = [(0.0, plan[0])], []
    t = STEP_START
    for i, v in enumerate(plan):
        if i:
            points += [(t, plan[i - 1]), (t + STEP_EDGE, v)]
            t += STEP_EDGE
        t += STEP_HOLD
        reads.append(t)
    return " ".join(f"{a:.6e} {b:.6f}" for a, b in points), reads


# ---------------------------------------------------------------------------------------------------------------
# ngspice reading
# ---------------------------------------------------------------------------------------------------------------

TRIM_PINS = [f"T{ch}{bit}" for ch in (0, 1) for bit in range(4)]
STEP_PINS = [f"S{ch}{bit}" for ch in (0, 1) for bit in range(DATA_BITS)]
SAVED = ["v(inp0)", "v(inn0)", "v(voutp0)", "v(voutn0)", "v(inp1)", "v(inn1)", "v(voutp1)", "v(voutn1)", "v(sdo)",
         *(f"v({pin.lower()})" for pin in TRIM_PINS + STEP_PINS)]


def deck(header: str, osdi: str, channel: int, code: int, step: int,
         plan: list[float]) -> tuple[str, list[float], dict]:
    waves, rises = stimulus(channel, code, step)
    vicm, reads = staircase(plan)
    tstop = reads[-1] + 1e-6
    # d_cosim's outputs follow the module's ports, each vector MSB first
    cosim = ["dsdo", *(f"d{ch}{bit}" for ch in (0, 1) for bit in (3, 2, 1, 0)),
             *(f"e{ch}{bit}" for ch in (0, 1) for bit in reversed(range(DATA_BITS)))]
    digital = ["dsdo", *(f"d{pin[1:]}" for pin in TRIM_PINS), *(f"e{pin[1:]}" for pin in STEP_PINS)]
    lines = [
        f"* logic bench: CM code {code} and step code {step} into channel {channel} through the serial port, then"
        " VICM in steps",
        f".include {header}",
        f".param vdd={VDD}",
        ".temp 27",
        "",
        "* supply and reference",
        "vsup VDDS 0 {vdd}",
        "rsup VDDS VDD 10",
        "vss VSS 0 0",
        "vrs VREFS VSS {vdd/2}",
        "rvr VREFS VREF 10k",
        "cvr VREF VSS 100n",
        "",
        "* VICM, the same on both inputs of both channels",
        f"vcm CMS VSS PWL({vicm})",
    ]
    for pin in ("INP0", "INN0", "INP1", "INN1"):
        lines += [f"r{pin.lower()} CMS {pin} 1k", f"c{pin.lower()} {pin} VSS 100p"]
    lines += ["", "* serial port and reset"]
    for name, wave in waves.items():
        node = name.upper()
        lines += [f"v{name} {node}S VSS PWL({wave.pwl()})", f"r{name} {node}S {node} 50", f"c{name} {node} VSS 2p"]
    lines += [
        "aport [CLK RST_N CSB SDI] [dclk drst_n dcsb dsdi] port_in",
        ".model port_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n",
        f"areg [dclk drst_n dcsb dsdi] [{' '.join(cosim)}] trim_reg",
        '.model trim_reg d_cosim simulation="ivlng" sim_args=["./trim_reg.vvp"]',
        f"aout [{' '.join(digital)}] [SDO {' '.join(TRIM_PINS + STEP_PINS)}] port_out",
        ".model port_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n",
        "csdo SDO VSS 2p",
    ]
    lines += [f"c{pin.lower()} {pin} VSS 0.2p" for pin in TRIM_PINS + STEP_PINS]
    lines += ["", "* two channel models and their 5 pF loads"]
    for ch in (0, 1):
        pins = " ".join(f"T{ch}{bit}" for bit in range(4)) + " " + " ".join(f"S{ch}{bit}" for bit in range(DATA_BITS))
        lines.append(f"n{ch} VDD VSS INP{ch} INN{ch} VOUTP{ch} VOUTN{ch} VREF {pins} channel")
    lines += [".model channel quarail_channel"]
    lines += [f"xl{node} {node} VSS cap_cmim w=57.7u l=57.7u m=1" for node in ("VOUTP0", "VOUTN0", "VOUTP1", "VOUTN1")]
    lines += [
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 10n {tstop:.6e} 0 0.5u",
        f"wrdata reading.txt {' '.join(SAVED)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", reads, rises


def interpolate(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"ngspice output ends at {time[-1]:.3e} s, before {at:.3e} s")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= at:
            lo = mid
        else:
            hi = mid
    if time[hi] == time[lo]:
        return values[lo]
    return values[lo] + (values[hi] - values[lo]) * (at - time[lo]) / (time[hi] - time[lo])


def read_columns(path: Path) -> dict:
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    expected = [word for name in SAVED for word in ("time", name)]
    if [n.lower() for n in names] != expected:
        raise BenchError(f"{path.name}: columns {names[:4]}..., expected {expected[:4]}...")
    columns = {name: [] for name in ["time", *SAVED]}
    for n, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        words = row.split()
        if len(words) != len(expected):
            raise BenchError(f"{path.name}:{n}: {len(words)} columns, expected {len(expected)}")
        try:
            numbers = [float(w) for w in words]
        except ValueError:
            raise BenchError(f"{path.name}:{n}: garbled line") from None
        if not all(math.isfinite(x) for x in numbers):
            raise BenchError(f"{path.name}:{n}: non-finite value")
        columns["time"].append(numbers[0])
        for i, name in enumerate(SAVED):
            columns[name].append(numbers[2 * i + 1])
    if len(columns["time"]) < 10:
        raise BenchError(f"{path.name} holds {len(columns['time'])} time points")
    return columns


class Channel:
    """The reader of one channel: each call is one transient, with its own checks."""

    def __init__(self, work: Path, header: str, osdi: str, channel: int):
        self.work, self.header, self.osdi, self.channel = work, header, osdi, channel
        self.plan = list(trim.SPARSE_VICM)
        self.failures = 0
        self.runs = 0
        self.readings = {}

    def fail(self, message: str):
        self.failures += 1
        print(f"FAIL channel {self.channel}: {message}")

    def pins(self, data: dict, at: float, prefix: str, width: int, values: dict, what: str):
        for ch, value in values.items():
            for bit in range(width):
                level = interpolate(data["time"], data[f"v({prefix}{ch}{bit})"], at)
                if abs(level - VDD * ((value >> bit) & 1)) > 0.05 * VDD:
                    self.fail(f"{what}: pin {prefix.upper()}{ch}{bit} at {level:.3f} V, expected bit {bit} of {value}")

    def read_back(self, data: dict, rises: list[float], value: int, what: str):
        got = 0
        for t in rises:
            level = interpolate(data["time"], data["v(sdo)"], t)
            if 0.3 * VDD < level < 0.7 * VDD:
                self.fail(f"{what}: sdo at {level:.3f} V at a read-back edge")
            got = 2 * got + (level > VDD / 2)
        if got != value:
            self.fail(f"{what}: read back {got} on sdo, expected {value}")

    def __call__(self, code: int, step: int = STEP_RESET):
        if (code, step) in self.readings:
            return self.readings[code, step]
        folder = self.work / f"ch{self.channel}_code{code:02d}_step{step:02d}"
        folder.mkdir(exist_ok=True)
        (folder / "trim_reg.vvp").unlink(missing_ok=True)
        (folder / "trim_reg.vvp").symlink_to(self.work / "trim_reg.vvp")
        text, reads, rises = deck(self.header, self.osdi, self.channel, code, step, self.plan)
        (folder / "reading.sp").write_text(text)
        log = run(["ngspice", "-b", "reading.sp"], folder, "ngspice reading")
        errors = re.findall(r"(?mi)^.*\b(error|timestep too small|aborted)\b.*$", log)
        if errors:
            raise BenchError(f"ngspice, code {code} and step {step} into channel {self.channel}: {errors[0]}")
        self.runs += 1
        data = read_columns(folder / "reading.txt")
        time = data["time"]

        # trim and step pins of both channels; read-back of both fields on sdo
        what = f"code {code}, step {step}"
        other = 1 - self.channel
        self.pins(data, reads[0], "t", 4, {self.channel: code, other: trim.RESET_CODE}, what)
        self.pins(data, reads[0], "s", DATA_BITS, {self.channel: step, other: STEP_RESET}, what)
        self.read_back(data, rises["cm"], code, f"{what}, CM code")
        self.read_back(data, rises["step"], step, f"{what}, step code")

        c = self.channel
        reading = [((interpolate(time, data[f"v(inp{c})"], t) + interpolate(time, data[f"v(inn{c})"], t)) / 2,
                    interpolate(time, data[f"v(voutp{c})"], t), interpolate(time, data[f"v(voutn{c})"], t))
                   for t in reads]
        self.readings[code, step] = reading
        return reading


def model_lstep(model: Path) -> float:
    """The default lstep of the channel model, from its Verilog-A source."""
    found = re.findall(r"(?m)^\s*parameter\s+real\s+lstep\s*=\s*([-+0-9.eE]+)", model.read_text())
    if len(found) != 1:
        raise BenchError(f"{model.name}: {len(found)} defaults of lstep, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{model.name}: lstep = {found[0]!r} is not a number") from None
    if not (math.isfinite(value) and value != 0):
        raise BenchError(f"{model.name}: lstep = {value!r}, the step code would not move the model")
    return value


def step_check(reader: Channel, code: int, lstep: float):
    """VOUTP - VOUTN at step code STEP_CHECK less that at the reset step code, both at the CM code picked: at the
    top VICM step the N pair alone carries lstep a code, at the bottom step neither pair moves."""
    base = reader(code, STEP_RESET)
    moved = reader(code, STEP_CHECK)
    delta = [(p1 - n1) - (p0 - n0) for (_, p0, n0), (_, p1, n1) in zip(base, moved)]
    expected = (STEP_CHECK - STEP_RESET) * lstep * NOMINAL_GAIN
    ratio = delta[-1] / expected
    print(f"channel {reader.channel}: step code {STEP_CHECK} against {STEP_RESET} moves VOUTP - VOUTN by"
          f" {delta[-1] * 1e3:+.3f} mV at VICM {base[-1][0]:.3f} V ({ratio:.2f} of lstep x 10 V/V) and by"
          f" {delta[0] * 1e3:+.3f} mV at VICM {base[0][0]:.3f} V")
    if not GAIN_BAND[0] <= ratio <= GAIN_BAND[1]:
        reader.fail(f"step code {STEP_CHECK}: VOUTP - VOUTN moves by {delta[-1] * 1e3:+.3f} mV at the top VICM step,"
                    f" expected {expected * 1e3:+.3f} mV within {GAIN_BAND[0]} to {GAIN_BAND[1]} times")
    if not abs(delta[0]) < 0.1 * abs(delta[-1]):
        reader.fail(f"step code {STEP_CHECK}: VOUTP - VOUTN moves by {delta[0] * 1e3:+.3f} mV at the bottom VICM"
                    " step, where the N pair is off")


def model_part(work: Path, model: Path) -> int:
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise BenchError("SIGNOFF_HEADER is not set: the logic bench runs under signoff (command bench 'logic')")
    if not model.exists():
        raise BenchError(f"no channel model at {model}")
    lstep = model_lstep(model)
    osdi = work / "quarail_channel.osdi"
    run(["openvaf", str(model), "-o", str(osdi)], work, "openvaf")
    run(["iverilog", "-g2012", "-o", "trim_reg.vvp", str(RTL)], work, "iverilog register")

    failures = 0
    for channel in (0, 1):
        reader = Channel(work, header, str(osdi), channel)
        try:
            result = trim.trim_part(reader)
        except trim.PartFailed as error:
            reader.fail(f"the trim failed the part: {error}")
            failures += reader.failures
            continue
        except trim.ReadingError as error:
            raise BenchError(f"channel {channel}: bad readings from ngspice: {error}") from None
        shift = result.shift_mv
        reset_shift = result.untrimmed_shift_mv
        print(f"channel {channel}: code {result.code} picked after {result.sweeps} sweeps ({reader.runs} transients), "
              f"output CM shift {shift:.2f} mV against {reset_shift:.2f} mV at code {trim.RESET_CODE}")
        if result.code != trim.RESET_CODE and not shift < reset_shift:
            reader.fail(f"code {result.code} leaves {shift:.2f} mV, not below {reset_shift:.2f} mV at code 8")
        step_check(reader, result.code, lstep)
        failures += reader.failures
    return failures


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="trim register bench: Icarus testbenches and the register in ngspice")
    parser.add_argument("--model", type=Path, default=MODEL, help="Verilog-A file of quarail_channel")
    args = parser.parse_args(argv)
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"required tool missing: {' '.join(missing)}")
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
        work.mkdir(parents=True, exist_ok=True)
        tb_failures, unknowns = icarus(work)
        model_failures = model_part(work, args.model.resolve())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {tb_failures + model_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
