#!/usr/bin/env python3
"""Trim bench: the production trim on the transistors, then the corner's figures at the chosen code.

One ngspice session a run (one corner, or one mismatch sample), so the mismatch draw is the same throughout:
  1. at 27 C and 1.2 V, the production procedure (quarail.trim, linear search) runs inside the session: it
     asks for one code at a time (this script run with --next from ngspice's shell command), and the session
     sweeps VICM from 0.1 to 1.1 V in 25 mV steps at that code, reading VOUTP and VOUTN, until the procedure
     has picked its code; on a nominal run it then reads every code, and the exhaustive search must agree;
  2. the session loads the code picked (the readings are kept in trim_readings.txt);
  3. at the corner's own supply and temperature, for the chosen code (and on a nominal run the reset code 8, for
     the untrimmed figures), the same sweep from 0.1 to VDD - 0.1 V in steps of at most 25 mV, and a 50 Hz AC run
     at VICM = 0.3 V and VDD - 0.3 V, once with a differential and once with a common-mode excitation, for CMRR
     on VOUTP - VOUTN;
  4. at the slow corner, also the chosen code's 50 Hz AC runs at 70 C (same supply): the rows hold from 0 to
     70 C and the hand-overs widen when hot.
The bench prints the chosen code's corner figures: cm_shift_mv once, cmrr_db for VICM = 0.3 V and for
VDD - 0.3 V (at the slow corner the worse of its own temperature and 70 C). The other lines say the chosen
code, the untrimmed (code 8) shift at 27 C / 1.2 V (and at the corner, with its CMRR, on a nominal run), the
readings taken, and the temperature and supply each phase ran at, with a kit rhigh resistor on its own source
as a thermometer (its resistance must move with each change of temperature, or the run fails).

Sources, each through a real source impedance: VDD through 10 Ohm; IBIAS = ibias from VDD into the pin, with
100 MOhm || 1 pF across the source; VREF = VDD/2 through 10 kOhm with 100 nF; each input through 51 kOhm || 47 nF
(electrode); trim pins through 10 kOhm from 0 V or VDD. Each output is loaded by 5 pF of cap_cmim.

Run by signoff (command bench "trim") once per corner and per mismatch sample, from the project root, with
SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP and
SIGNOFF_IBIAS set, and SIGNOFF_SEED on a mismatch sample. Exits non-zero when the simulation fails, a reading is bad, the two
searches disagree, or the trim fails the part. `trim_bench.py --next RUN_DIR` is the in-session step of the search.
"""

from __future__ import annotations

import math
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from quarail import measure, trim  # noqa: E402

TRIM_VDD = trim.TRIM_VDD
TRIM_TEMP = trim.TRIM_TEMP_C
HOT_TEMP = 70.0  # the top of the rows' temperature range, added at the slow corner
AC_MARGIN = 0.3  # CMRR at VICM = 0.3 V and VDD - 0.3 V
OUT_LOAD = "xcl{side} VOUT{side} VSS cap_cmim w=57.7u l=57.7u m=1"  # 5.0 pF: 1.5 fF/um2 x 3329 um2 + 40 aF/um of edge
THERMO_V = 0.1  # across the thermometer resistor
# Operating points: each DC sweep and each AC run starts from one. Source stepping alone ("ramp") takes about a
# third of the time of ngspice's default order (direct, then gmin stepping, then source stepping), but fails on
# slow devices, so slow corners start with the default order. A session in which one still fails runs again,
# whole, with the next order. An operating point that only a transient found ("Transient op") fails the run,
# since it need not have settled. Sample 7 at slow_cold (seed 7) needed more Newton iterations ("patient").
OP_METHODS = {"default": [], "patient": ["option itl1=500 itl6=500"],
              "ramp": ["option noopiter gminsteps=0"]}
OP_ORDER = {"ss": ("default", "patient", "ramp")}
OP_ORDER_OTHER = ("ramp", "default", "patient")
OP_FAILED = ("source stepping failed", "transient op started")
PICK_FILE = "trim_pick.raw"  # the chosen code, as an ngspice raw file that the session loads
NEXT_FILE = "trim_next.raw"  # the next code whose sweep the procedure asks for, or -1 when it is done


class BenchError(Exception):
    """The simulation failed or left results that cannot be read."""


def env(name: str) -> str:
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set: the trim bench runs under signoff (command bench 'trim')")
    return value


def number(text: str, what: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise BenchError(f"{what}: {text!r} is not finite")
    return x


def sweep_spec(vdd: float) -> tuple[float, float, float, int]:
    """DC sweep of VICM from 0.1 V to vdd - 0.1 V: (start, stop, step, points), step at most 25 mV.

    The stop given to ngspice lies 1/1000 of a step past the last point, so that rounding of the step cannot
    drop that point (the count of points read back is checked)."""
    plan = trim.vicm_steps(vdd)
    step = (plan[-1] - plan[0]) / (len(plan) - 1)
    return plan[0], plan[-1] + step / 1000, step, len(plan)


def bits(code: int, vdd: float) -> list[float]:
    """Trim pin levels T0..T3 for a code."""
    return [vdd if code >> b & 1 else 0.0 for b in range(4)]


def deck(header: str, netlist: str, vdd: float, temp: float, ibias: float, hot: bool, op_method: str,
         nominal: bool) -> str:
    """The whole ngspice session."""
    t_start, t_stop, t_step, _ = sweep_spec(TRIM_VDD)
    c_start, c_stop, c_step, _ = sweep_spec(vdd)
    spice = os.path.join(ROOT, "spice")
    lines = [
        "* Quarail trim bench: trim readings at 27 C / 1.2 V, then the corner's figures (benches/trim_bench.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(spice, 'qr_tia.spice')}",
        f".include {os.path.join(spice, 'qr_channel.spice')}",
        f".include {os.path.join(spice, 'quarail_open.spice')}",
        f".include {os.path.join(spice, 'quarail.spice')}",
        "",
        "* supply through 10 Ohm; VSS is the bench ground",
        f"vsup VDDS 0 dc {TRIM_VDD}",
        "rsup VDDS VDD 10",
        "vss VSS 0 0",
        "* bias current from VDD into the pin, 100 MOhm || 1 pF across the source",
        f"iib VDD IBIAS dc {ibias:.6g}",
        "rib VDD IBIAS 100meg",
        "cib VDD IBIAS 1p",
        "* mid-rail reference through 10 kOhm with 100 nF",
        f"vrefs VREFS VSS dc {TRIM_VDD / 2}",
        "rref VREFS VREF 10k",
        "cref VREF VSS 100n",
        "* input common mode (vcm) and differential (vdp, vdn) sources, each input through 51 kOhm || 47 nF",
        "vcm CMS VSS dc 0.6 ac 0",
        "vdp INPS CMS dc 0 ac 0",
        "vdn INNS CMS dc 0 ac 0 180",
        "rep INPS INP 51k",
        "cep INPS INP 47n",
        "ren INNS INN 51k",
        "cen INNS INN 47n",
        "rep1 INPS INP1 51k",
        "cep1 INPS INP1 47n",
        "ren1 INNS INN1 51k",
        "cen1 INNS INN1 47n",
        "* trim pins through 10 kOhm; levels set per code in .control",
    ]
    for b, level in enumerate(bits(trim.RESET_CODE, TRIM_VDD)):
        lines += [f"vt{b} T{b}S VSS dc {level}", f"rt{b} T{b}S T0{b} 10k", f"rt1{b} T{b}S T1{b} 10k"]
    lines += [
        "* the macro",
        "xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 quarail",
        "* next-stage load on each output: 5 pF of cap_cmim (57.7 um square at 1.5 fF/um2)",
        OUT_LOAD.format(side="P"),
        OUT_LOAD.format(side="N"),
        OUT_LOAD.format(side="P1"),
        OUT_LOAD.format(side="N1"),
        "* thermometer: a kit rhigh on its own source, apart from the macro; its resistance shows each phase's"
        " temperature",
        f"vthermo TH 0 dc {THERMO_V}",
        "xthermo TH 0 0 rhigh w=0.5u l=62u m=1 b=0",
        "",
        ".control",
        "set num_threads=1",
        *OP_METHODS[op_method],
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* phase 1: the trim readings, at 27 C and 1.2 V",
        f"option temp={TRIM_TEMP:g}",
        *_supply(TRIM_VDD),
        *_witness("trim", TRIM_VDD),
        "* the product procedure asks for each sweep it reads, then picks the code; when it fails the part it",
        "* writes no next code, so the loop ends and the session finds no pick",
        "set code = 0",
        "while $code >= 0",
        f"  shell {sys.executable} {os.path.abspath(__file__)} --next .",
        "  let c = -2",
        f"  load {NEXT_FILE}",
        "  let c = trim_code",
        '  set code = "$&c"',
        "  if c >= 0",
        *("  " + line for line in _pins(TRIM_VDD)),
        f"    dc vcm {t_start:.6f} {t_stop:.8f} {t_step:.8f}",
        "    wrdata trim27_c{$code}.txt v(voutp) v(voutn)",
        "  end",
        "  destroy all",
        "end",
        "",
        "* phase 2: the code picked",
        f"load {PICK_FILE}",
        "let chosen = trim_code",
        'set chosen = "$&chosen"',
        "echo trim_bench: code $chosen picked in session",
        *(["set corner_codes = ( $chosen )"] if not nominal else [
            f"if $chosen = {trim.RESET_CODE}",
            "  set corner_codes = ( $chosen )",
            "else",
            f"  set corner_codes = ( $chosen {trim.RESET_CODE} )",
            "end"]),
        "",
        f"* phase 3: the corner, {temp:g} C and {vdd:g} V, the chosen code (and the reset code on a nominal run)",
        f"option temp={temp:g}",
        *_supply(vdd),
        *_witness("corner", vdd),
        *_code_loop(vdd, ["$corner_codes"],
                    [f"dc vcm {c_start:.6f} {c_stop:.8f} {c_step:.8f}",
                     "wrdata corner_c{$code}.txt v(voutp) v(voutn)",
                     *_ac_runs(vdd, "corner")]),
    ]
    if hot:
        lines += [
            "",
            f"* phase 4: the slow corner's supply at {HOT_TEMP:g} C, CMRR only",
            f"option temp={HOT_TEMP:g}",
            *_supply(vdd),
            *_witness("hot", vdd),
            *_code_loop(vdd, ["$chosen"], _ac_runs(vdd, "hot")),
        ]
    lines += ["", "echo trim_bench: session complete", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _supply(vdd: float) -> list[str]:
    return [f"alter vsup dc = {vdd}", f"alter vrefs dc = {vdd / 2}"]


def _witness(phase: str, vdd: float) -> list[str]:
    """An operating point at the reset code and mid-rail that records the temperature (thermometer resistance),
    the supply and the IBIAS pin's voltage."""
    return [
        *(f"alter vt{b} dc = {level}" for b, level in enumerate(bits(trim.RESET_CODE, vdd))),
        f"alter vcm dc = {vdd / 2}",
        "op",
        f"let w_rthermo = {THERMO_V} / abs(i(vthermo))",
        "let w_vdd = v(vdd)",
        "let w_ibias = v(ibias)",
        f"wrdata witness_{phase}.txt w_rthermo w_vdd w_ibias",
    ]


def _pins(vdd: float) -> list[str]:
    """Trim pins T0..T3 from the vector c."""
    out = []
    for b in range(4):
        out += [f"  let tl = {vdd} * (floor(c / {2 ** b}) - 2 * floor(c / {2 ** (b + 1)}))",
                f"  alter vt{b} dc = $&tl"]
    return out


def _code_loop(vdd: float, codes, body: list[str]) -> list[str]:
    out = ["foreach code " + " ".join(str(c) for c in codes), "  let c = $code", *_pins(vdd)]
    out += ["  " + line for line in body]
    out += ["  destroy all", "end"]
    return out


def _ac_runs(vdd: float, phase: str) -> list[str]:
    out = []
    for tag, vicm in (("lo", AC_MARGIN), ("hi", vdd - AC_MARGIN)):
        out += [
            f"alter vcm dc = {vicm:.6f}",
            "alter @vcm[acmag] = 0",
            "alter @vdp[acmag] = 0.5",
            "alter @vdn[acmag] = 0.5",
            "ac lin 1 50 50",
            "let a_dm = v(voutp) - v(voutn)",
            f"wrdata ac_{phase}_{tag}_dm_c{{$code}}.txt a_dm",
            "alter @vcm[acmag] = 1",
            "alter @vdp[acmag] = 0",
            "alter @vdn[acmag] = 0",
            "ac lin 1 50 50",
            "let a_cm = v(voutp) - v(voutn)",
            f"wrdata ac_{phase}_{tag}_cm_c{{$code}}.txt a_cm",
        ]
    return out + ["alter @vcm[acmag] = 0"]


def read_columns(path: str, columns: int) -> list[list[float]]:
    """Rows of a wrdata file (header line skipped), each with exactly `columns` numbers."""
    if not os.path.exists(path):
        raise BenchError(f"{os.path.basename(path)} is missing: the simulation did not write it")
    rows = []
    with open(path, encoding="utf-8") as f:
        for n, line in enumerate(f, 1):
            cols = line.split()
            if not cols:
                continue
            if n == 1 and not _numeric(cols[0]):
                continue
            if len(cols) != columns:
                raise BenchError(f"{os.path.basename(path)}:{n}: {len(cols)} columns, expected {columns}")
            rows.append([number(c, f"{os.path.basename(path)}:{n}") for c in cols])
    if not rows:
        raise BenchError(f"{os.path.basename(path)} holds no data")
    return rows


def _numeric(text: str) -> bool:
    try:
        float(text)
        return True
    except ValueError:
        return False


def read_sweep(path: str, points: int) -> list[tuple[float, float, float]]:
    rows = read_columns(path, 3)
    if len(rows) != points:
        raise BenchError(f"{os.path.basename(path)}: {len(rows)} VICM steps, expected {points}")
    return [tuple(r) for r in rows]


def read_ac(path: str) -> complex:
    rows = read_columns(path, 3)  # frequency, real, imaginary
    if len(rows) != 1 or abs(rows[0][0] - 50.0) > 1e-6:
        raise BenchError(f"{os.path.basename(path)}: expected one point at 50 Hz")
    return complex(rows[0][1], rows[0][2])


def read_witness(path: str) -> tuple[float, float, float]:
    rows = read_columns(path, 4)  # scale, resistance, vdd, ibias pin
    return rows[0][1], rows[0][2], rows[0][3]


def check_log(log: str, rc: int) -> None:
    bad = [line for line in log.splitlines()
           if any(k in line.lower() for k in ("error", "timestep too small", "aborted", "no such vector",
                                                 "iteration limit") + OP_FAILED)]
    if rc != 0 or bad or "trim_bench: session complete" not in log:
        detail = "; ".join(bad[:5]) or "no completion line"
        raise BenchError(f"ngspice failed (exit {rc}): {detail}")


def corner_figures(run_dir: str, code: int, vdd: float, phases: list[str]):
    """Output common-mode shift (mV) over the corner's sweep, and CMRR at both test points for each phase."""
    _, _, _, n_corner = sweep_spec(vdd)
    sweep = read_sweep(os.path.join(run_dir, f"corner_c{code}.txt"), n_corner)
    shift_mv = measure.cm_shift([p for _, p, _ in sweep], [n for _, _, n in sweep]) * 1e3
    cmrr = {}
    for tag in ("lo", "hi"):
        found = []
        for phase in phases:
            dm = read_ac(os.path.join(run_dir, f"ac_{phase}_{tag}_dm_c{code}.txt"))
            cm = read_ac(os.path.join(run_dir, f"ac_{phase}_{tag}_cm_c{code}.txt"))
            found.append(measure.cmrr_db(dm, cm))
        cmrr[tag] = (found, measure.worst(found, "min"))
    return shift_mv, cmrr


def clear_outputs(run_dir: str) -> None:
    """Remove what an earlier session of this run wrote, so that nothing stale is read."""
    for name in os.listdir(run_dir):
        if name in (PICK_FILE, NEXT_FILE) or (name.endswith(".txt") and name.startswith(("trim27_", "corner_", "ac_", "witness_"))):
            os.remove(os.path.join(run_dir, name))


class NeedSweep(Exception):
    """The procedure asked for a code whose sweep the session has not run yet."""

    def __init__(self, code: int):
        super().__init__(f"code {code} not swept yet")
        self.code = code


def sweeps_reader(run_dir: str):
    """The ngspice adapter of the trim procedure's reader: the sweeps the session wrote so far."""
    _, _, _, n_trim = sweep_spec(TRIM_VDD)

    def reader(code: int):
        path = os.path.join(run_dir, f"trim27_c{code}.txt")
        if not os.path.exists(path):
            raise NeedSweep(code)
        return read_sweep(path, n_trim)
    return reader


def choose(run_dir: str, exhaustive: bool):
    """The product procedure on the 27 C / 1.2 V readings: the linear search, and on a nominal run the
    exhaustive one as well, which must agree (a mismatch sample runs the production search alone)."""
    reader = sweeps_reader(run_dir)
    vref = TRIM_VDD / 2
    chosen = trim.trim_part(reader, search="linear", vref=vref)
    every = trim.trim_part(reader, search="exhaustive", vref=vref) if exhaustive else None
    if every is not None and chosen.code != every.code:
        raise BenchError(f"the linear search chose code {chosen.code}, the exhaustive one {every.code}")
    return chosen, every


def write_table(run_dir: str, corner: str, seed: str) -> None:
    """Every sweep taken, as one table in the form a tester's file has."""
    _, _, _, n_trim = sweep_spec(TRIM_VDD)
    with open(os.path.join(run_dir, "trim_readings.txt"), "w", encoding="utf-8") as f:
        f.write(f"# code vicm voutp voutn (V) at {TRIM_TEMP:g} C, {TRIM_VDD:g} V; corner {corner}, seed {seed}\n")
        for code in trim.CODES:
            path = os.path.join(run_dir, f"trim27_c{code}.txt")
            if os.path.exists(path):
                for v, p, n in read_sweep(path, n_trim):
                    f.write(f"{code} {v:.6f} {p:.9f} {n:.9f}\n")


def _raw_code(path: str, code: int) -> None:
    with open(path, "w", encoding="utf-8") as f:
        f.write("Title: trim code\nDate: -\nPlotname: trim code\nFlags: real\nNo. Variables: 1\n"
                f"No. Points: 1\nVariables:\n\t0\ttrim_code\tnotype\nValues:\n 0\t{code}\n")


def next_step(run_dir: str) -> int:
    """In-session step: name the next code to sweep, or, when the procedure is done, the code it picked. A part
    that fails writes neither, so the session stops at its next load."""
    for name in (NEXT_FILE, PICK_FILE):
        if os.path.exists(os.path.join(run_dir, name)):
            os.remove(os.path.join(run_dir, name))
    try:
        chosen, _ = choose(run_dir, exhaustive=not os.environ.get("SIGNOFF_SEED"))
    except NeedSweep as need:
        _raw_code(os.path.join(run_dir, NEXT_FILE), need.code)
        return 0
    _raw_code(os.path.join(run_dir, PICK_FILE), chosen.code)
    _raw_code(os.path.join(run_dir, NEXT_FILE), -1)
    return 0


def main() -> int:
    t0 = time.monotonic()
    run_dir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    process = env("SIGNOFF_PROCESS")
    vdd = number(env("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temp = number(env("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal run)"  # set only on mismatch samples
    ibias = number(env("SIGNOFF_IBIAS"), "SIGNOFF_IBIAS")
    hot = process == "ss"
    nominal = not os.environ.get("SIGNOFF_SEED")

    for op_method in OP_ORDER.get(process, OP_ORDER_OTHER):
        clear_outputs(run_dir)
        path = os.path.join(run_dir, "trim.sp")
        with open(path, "w", encoding="utf-8") as f:
            f.write(deck(header, netlist, vdd, temp, ibias, hot, op_method, nominal))
        proc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        with open(os.path.join(run_dir, f"trim_{op_method}.log"), "w", encoding="utf-8") as f:
            f.write(log)
        if not any(k in log.lower() for k in OP_FAILED):
            break
        print(f"trim: an operating point failed with op method '{op_method}'"
              f" (trim_{op_method}.log); the session runs again, whole, with the next")
    write_table(run_dir, corner, seed)
    if not os.path.exists(os.path.join(run_dir, PICK_FILE)):
        choose(run_dir, nominal)  # raises the reason the in-session search wrote no code
        raise BenchError(f"{PICK_FILE} is missing: the in-session search did not finish")
    check_log(log, proc.returncode)
    t_sim = time.monotonic() - t0

    chosen, every = choose(run_dir, nominal)
    code = chosen.code

    phases = ["corner"] + (["hot"] if hot else [])
    shift_mv, cmrr = corner_figures(run_dir, code, vdd, phases)
    reset = corner_figures(run_dir, trim.RESET_CODE, vdd, ["corner"]) if nominal else None

    # what each phase ran at
    w_trim = read_witness(os.path.join(run_dir, "witness_trim.txt"))
    w_corner = read_witness(os.path.join(run_dir, "witness_corner.txt"))
    w_hot = read_witness(os.path.join(run_dir, "witness_hot.txt")) if hot else None
    checks = [("trim", TRIM_TEMP, TRIM_VDD, w_trim), ("corner", temp, vdd, w_corner)]
    if hot:
        checks.append(("hot", HOT_TEMP, vdd, w_hot))
    for name, _, v_set, w in checks:
        if abs(w[1] - v_set) > 0.005:
            raise BenchError(f"{name} phase: VDD reads {w[1]:.4f} V, set to {v_set:g} V")
    for (n1, t1, _, w1), (n2, t2, _, w2) in zip(checks, checks[1:]):
        if abs(t1 - t2) >= 10 and abs(w2[0] / w1[0] - 1) < 0.005:
            raise BenchError(f"the thermometer reads the same in the {n1} ({t1:g} C) and {n2} ({t2:g} C) phases:"
                             " the temperature change did not take effect")

    t_all = time.monotonic() - t0
    print(f"trim: corner {corner} (process {process}, seed {seed}), one ngspice session (op method"
          f" '{op_method}'), {t_sim:.1f} s of simulation, {t_all:.1f} s in all")
    for name, t_set, v_set, w in checks:
        print(f"trim: {name} phase ran at {t_set:g} C, VDD {w[1]:.4f} V (set {v_set:g} V);"
              f" thermometer rhigh {w[0] / 1e3:.2f} kOhm, IBIAS pin {w[2]:.4f} V")
    print(f"trim: chosen code {code} ({code:04b}), linear search: {chosen.sweeps} sweeps, {chosen.readings}"
          f" readings ({chosen.search})"
          + (f"; the exhaustive search ({every.sweeps} sweeps, {every.readings} readings) agrees" if every
             else "; a mismatch sample runs the production search alone"))
    print(f"trim: at {TRIM_TEMP:g} C, {TRIM_VDD:g} V the shift is {chosen.untrimmed_shift_mv:.2f} mV untrimmed"
          f" (code 8) and {chosen.shift_mv:.2f} mV at code {code}; residual {chosen.slope_mv_per_code:+.2f} mV"
          " a code")
    print("trim: shifts at 27 C, 1.2 V by code (mV): "
          + " ".join(f"{c}:{s:.1f}" for c, s in (every or chosen).shifts_mv.items()))
    if reset:
        print(f"trim: untrimmed (code 8) at the corner, {temp:g} C: shift {reset[0]:.2f} mV; CMRR "
              + ", ".join(f"{reset[1][tag][1].db:.2f} dB at VICM {vicm:.2f} V"
                          for tag, vicm in (("lo", AC_MARGIN), ("hi", vdd - AC_MARGIN))))
    print(f"cm_shift_mv = {shift_mv:.4f}")
    for tag, vicm in (("lo", AC_MARGIN), ("hi", vdd - AC_MARGIN)):
        found, worst = cmrr[tag]
        temps = [temp] + ([HOT_TEMP] if hot else [])
        each = ", ".join(f"{c.db:.2f} dB at {t:g} C" for c, t in zip(found, temps))
        print(f"trim: CMRR at VICM {vicm:.2f} V: {each}" + (" (the worse is printed)" if hot else ""))
        if worst.capped:
            print(f"note: VICM {vicm:.2f} V: {worst.note}")
        print(f"cmrr_db = {worst.db:.4f}")
    return 0


if __name__ == "__main__":
    try:
        if len(sys.argv) == 3 and sys.argv[1] == "--next":
            sys.exit(next_step(sys.argv[2]))
        sys.exit(main())
    except trim.PartFailed as e:
        print(f"trim: the part fails trim ({type(e).__name__}): {e}", file=sys.stderr)
        print(f"trim: the part fails trim ({type(e).__name__}): {e}")
        sys.exit(3)
    except (trim.ReadingError, measure.MeasureError, BenchError) as e:
        print(f"trim bench: {type(e).__name__}: {e}", file=sys.stderr)
        print(f"trim bench: {type(e).__name__}: {e}")
        sys.exit(2)
