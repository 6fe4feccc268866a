#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# trim_bench.py  Production trim of both channels, then corner figures
# ----------------------------------------------------------------------------------------------------------------
"""Command bench "trim". `trim_bench.py --next RUN_DIR` is the in-session step of the search."""

from __future__ import annotations

import math
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from quarail import measure, trim  # noqa: E402
from quarail.session import (OP_FAILED, OP_METHODS, BenchError, number, op_failed, op_order,  # noqa: E402
                             run_env, sweep_spec)

TRIM_VDD = trim.TRIM_VDD
TRIM_TEMP = trim.TRIM_TEMP_C
HOT_TEMP = 70.0  # the top of the rows' temperature range, added at the slow corner
AC_MARGIN = 0.3  # CMRR at VICM = 0.3 V and VDD - 0.3 V
OUT_LOAD = "xcl{side} VOUT{side} VSS cap_cmim w=57.7u l=57.7u m=1"  # 5.0 pF: 1.5 fF/um2 x 3329 um2 + 40 aF/um of edge
CHANNELS = (0, 1)
THERMO_V = 0.1  # across the thermometer resistor
PICK_FILE = "trim_pick.raw"  # the chosen codes, as an ngspice raw file that the session loads
NEXT_FILE = "trim_next.raw"  # the next code of each channel to sweep, -1 for a channel that is done, and the plan
SPARSE, FINE = 1, 2          # plans of the next sweep: the production procedure's, and 41 steps for the reference


def bits(code: int, vdd: float) -> list[float]:
    """Trim pin levels, bit 0 first, for a code."""
    return [vdd if code >> b & 1 else 0.0 for b in range(4)]


# ============================================================================================================
# Sweeps on the production plan
# ============================================================================================================
# Each sweep on the production plan is one DC sweep of an index through a pwl table, so that every point starts
# from the one before it instead of from a fresh operating point, which takes seconds on the extracted input
# stage. Points that the procedure does not read are added where the plan steps by more than STEP_V: the
# 0.2 V steps at the ends made ngspice fall back to source stepping within the sweep. A sweep that stepped a
# trim bit within it fell back too, at some ramps and not at others, so each code has its own sweep.

STEP_V = 0.1
WITNESS_VICM = TRIM_VDD / 2  # the trim phase's witness, read from the first sweep (the reset code on both)


def plan_points() -> list[tuple[float, int | None]]:
    """(VICM, step of the plan or None for a point not read) of one sweep up the plan."""
    out = []
    for i, v in enumerate(trim.SPARSE_VICM):
        if out:
            last = out[-1][0]
            n = math.ceil((v - last) / STEP_V - 1e-9)
            out += [(last + (v - last) * k / n, None) for k in range(1, n)]
        out.append((v, i))
    return out


def plan_table() -> str:
    """pwl pairs (index, VICM); index -1 gives 0 V, so that vcm alone sets VICM."""
    pairs = [(-1, 0.0)] + [(i, v) for i, (v, _) in enumerate(plan_points())]
    return ", ".join(f"{i}, {v:.4f}" for i, v in pairs)


def deck(header: str, netlist: str, vdd: float, temp: float, ibias: float, hot: bool, op_method: str,
         nominal: bool) -> str:
    """The whole ngspice session."""
    t_start, t_stop, t_step, _ = sweep_spec(TRIM_VDD)
    last = len(plan_points()) - 1
    c_start, c_stop, c_step, _ = sweep_spec(vdd)
    spice = os.path.join(ROOT, "spice")
    lines = [
        "* Quarail trim bench: trim readings at 27 C / 1.2 V, then the corner's figures (benches/trim_bench.py)",
        f".include {header}",
        f".include {netlist}",
        ".option rshunt=1e11",
        f".include {os.path.join(spice, 'qr_tia.spice')}",
        f".include {os.path.join(spice, 'qr_channel.spice')}",
        f".include {os.path.join(spice, 'quarail_open.spice')}",
        f".include {os.path.join(spice, 'quarail.spice')}",
        "",
        "* supply through 10 Ohm",
        f"vsup VDDS 0 dc {TRIM_VDD}",
        "rsup VDDS VDD 10",
        "vss VSS 0 0",
        "* bias current, 100 MOhm || 1 pF across the source",
        f"iib VDD IBIAS dc {ibias:.6g}",
        "rib VDD IBIAS 100meg",
        "cib VDD IBIAS 1p",
        "* mid-rail reference through 10 kOhm with 100 nF",
        f"vrefs VREFS VSS dc {TRIM_VDD / 2}",
        "rref VREFS VREF 10k",
        "cref VREF VSS 100n",
        "* input common mode, shared; each channel has its own AC common-mode (vcc) and differential sources",
        "vcm CMS CMP dc 0.6",
        "* the production plan's index (-1 outside its sweeps) and its VICM",
        f"bplan CMP VSS v = pwl(v(plan), {plan_table()})",
        "vplan PLAN 0 dc -1",
    ]
    for ch in CHANNELS:
        sfx = "" if ch == 0 else "1"
        lines += [
            f"vcc{ch} CMS{ch} CMS dc 0 ac 0",
            f"vdp{ch} INPS{ch} CMS{ch} dc 0 ac 0",
            f"vdn{ch} INNS{ch} CMS{ch} dc 0 ac 0 180",
            f"rep{ch} INPS{ch} INP{sfx} 51k",
            f"cep{ch} INPS{ch} INP{sfx} 47n",
            f"ren{ch} INNS{ch} INN{sfx} 51k",
            f"cen{ch} INNS{ch} INN{sfx} 47n",
        ]
    lines.append("* trim pins through 10 kOhm; levels set per code in .control")
    for ch in CHANNELS:
        for b, level in enumerate(bits(trim.RESET_CODE, TRIM_VDD)):
            lines += [f"vt{ch}{b} T{ch}{b}S VSS dc {level}", f"rt{ch}{b} T{ch}{b}S T{ch}{b} 10k"]
    lines += [
        "* the macro",
        "xq VDD VSS IBIAS VREF INP INN VOUTP VOUTN INP1 INN1 VOUTP1 VOUTN1 T00 T01 T02 T03 T10 T11 T12 T13 quarail",
        "* next stage on each output: 5 pF of cap_cmim",
        *(OUT_LOAD.format(side=side) for side in ("P", "N", "P1", "N1")),
        "* thermometer: a kit rhigh on its own source, apart from the macro",
        f"vthermo TH 0 dc {THERMO_V}",
        "xthermo TH 0 0 rhigh w=0.5u l=62u m=1 b=0",
        "",
        ".control",
        "set num_threads=1",
        *OP_METHODS[op_method],
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* phase 1: trim readings at 27 C and 1.2 V. The procedure's first code is the reset code on both",
        "* channels, and its sweep's point at mid-rail is the phase's witness.",
        f"option temp={TRIM_TEMP:g}",
        *_supply(TRIM_VDD),
        *(f"alter vt{ch}{b} dc = {level}" for ch in CHANNELS
          for b, level in enumerate(bits(trim.RESET_CODE, TRIM_VDD))),
        "alter vcm dc = 0",
        f"dc vplan 0 {last} 1",
        "alter vcm dc = 0.6",
        "alter vplan dc = -1",
        f"let w_rthermo = {THERMO_V} / abs(i(vthermo))",
        "let w_vdd = v(vdd)",
        "let w_ibias = v(ibias)",
        "wrdata witness_trim.txt w_rthermo w_vdd w_ibias",
        f"wrdata trimsp_0_c{trim.RESET_CODE}.txt v(cms) v(voutp) v(voutn)",
        f"wrdata trimsp_1_c{trim.RESET_CODE}.txt v(cms) v(voutp1) v(voutn1)",
        "destroy all",
        "",
        "* The procedure names the next code of each channel, -1 for a channel that is done, and the plan. A",
        "* part that fails gets no next file, so both codes stay -2 and the loop ends without a pick.",
        "set more = 1",
        "while $more > 0",
        f"  shell {sys.executable} {os.path.abspath(__file__)} --next .",
        "  let c0 = -2",
        "  let c1 = -2",
        "  let pl = 0",
        f"  load {NEXT_FILE}",
        "  let c0 = trim_code0",
        "  let c1 = trim_code1",
        "  let pl = trim_code2",
        '  set code0 = "$&c0"',
        '  set code1 = "$&c1"',
        '  set plan = "$&pl"',
        "  let more = (c0 >= 0) | (c1 >= 0)",
        '  set more = "$&more"',
        "  if $more > 0",
        *("    " + line for line in _pins_if_set(TRIM_VDD)),
        f"    if $plan = {SPARSE}",
        "      alter vcm dc = 0",
        f"      dc vplan 0 {last} 1",
        "      alter vcm dc = 0.6",
        "      alter vplan dc = -1",
        "      if $code0 >= 0",
        "        wrdata trimsp_0_c{$code0}.txt v(cms) v(voutp) v(voutn)",
        "      end",
        "      if $code1 >= 0",
        "        wrdata trimsp_1_c{$code1}.txt v(cms) v(voutp1) v(voutn1)",
        "      end",
        "    else",
        f"      dc vcm {t_start:.6f} {t_stop:.8f} {t_step:.8f}",
        "      if $code0 >= 0",
        "        wrdata trim27_0_c{$code0}.txt v(voutp) v(voutn)",
        "      end",
        "      if $code1 >= 0",
        "        wrdata trim27_1_c{$code1}.txt v(voutp1) v(voutn1)",
        "      end",
        "    end",
        "  end",
        "  destroy all",
        "end",
        "",
        "* phase 2: the codes picked",
        f"load {PICK_FILE}",
        "let p0 = trim_code0",
        "let p1 = trim_code1",
        'set pick0 = "$&p0"',
        'set pick1 = "$&p1"',
        "echo trim_bench: codes $pick0 and $pick1 picked in session",
        "set corner_sets = ( 0 1 )" if nominal else "set corner_sets = ( 0 )",
        "",
        f"* phase 3: the corner, {temp:g} C and {vdd:g} V, the codes picked (and the reset code on a nominal run)",
        f"option temp={temp:g}",
        *_supply(vdd),
        *_witness("corner", vdd),
        *_set_loop(vdd, "$corner_sets",
                   [f"dc vcm {c_start:.6f} {c_stop:.8f} {c_step:.8f}",
                    "wrdata corner_s{$set}.txt v(voutp) v(voutn) v(voutp1) v(voutn1)",
                    *_ac_runs(vdd, "corner")]),
    ]
    if hot:
        lines += [
            "",
            f"* phase 4: the slow corner's supply at {HOT_TEMP:g} C, CMRR only",
            f"option temp={HOT_TEMP:g}",
            *_supply(vdd),
            *_witness("hot", vdd),
            *_set_loop(vdd, "0", _ac_runs(vdd, "hot")),
        ]
    lines += ["", "echo trim_bench: session complete", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _supply(vdd: float) -> list[str]:
    return [f"alter vsup dc = {vdd}", f"alter vrefs dc = {vdd / 2}"]


def _witness(phase: str, vdd: float) -> list[str]:
    """Operating point at the reset code and mid-rail: thermometer, supply and IBIAS pin."""
    return [
        *(f"alter vt{ch}{b} dc = {level}" for ch in CHANNELS
          for b, level in enumerate(bits(trim.RESET_CODE, vdd))),
        f"alter vcm dc = {vdd / 2}",
        "op",
        f"let w_rthermo = {THERMO_V} / abs(i(vthermo))",
        "let w_vdd = v(vdd)",
        "let w_ibias = v(ibias)",
        f"wrdata witness_{phase}.txt w_rthermo w_vdd w_ibias",
    ]


def _pins(vdd: float, ch: int, code: str) -> list[str]:
    """Trim pins of one channel from a code (a number or a $variable)."""
    out = []
    for b in range(4):
        out += [f"let tl = {vdd} * (floor({code} / {2 ** b}) - 2 * floor({code} / {2 ** (b + 1)}))",
                f"alter vt{ch}{b} dc = $&tl"]
    return out


def _pins_if_set(vdd: float) -> list[str]:
    out = []
    for ch in CHANNELS:
        out += [f"if $code{ch} >= 0", *("  " + line for line in _pins(vdd, ch, f"$code{ch}")), "end"]
    return out


def _set_loop(vdd: float, sets: str, body: list[str]) -> list[str]:
    """Each set of codes: 0 for the codes picked, 1 for the reset code on both channels."""
    out = [f"foreach set {sets}", "  if $set = 0"]
    for ch in CHANNELS:
        out += ["    " + line for line in _pins(vdd, ch, f"$pick{ch}")]
    out += ["  else"]
    for ch in CHANNELS:
        out += ["    " + line for line in _pins(vdd, ch, str(trim.RESET_CODE))]
    out += ["  end"]
    out += ["  " + line for line in body]
    out += ["  destroy all", "end"]
    return out


def _ac_runs(vdd: float, phase: str) -> list[str]:
    """50 Hz AC at VICM = 0.3 V and VDD - 0.3 V. Run "a" drives channel 0 differentially and channel 1 in
    common mode, run "b" the reverse, so two runs give both channels' gains."""
    out = []
    for tag, vicm in (("lo", AC_MARGIN), ("hi", vdd - AC_MARGIN)):
        out.append(f"alter vcm dc = {vicm:.6f}")
        for run, dm_ch, cm_ch in (("a", 0, 1), ("b", 1, 0)):
            out += [
                f"alter @vdp{dm_ch}[acmag] = 0.5",
                f"alter @vdn{dm_ch}[acmag] = 0.5",
                f"alter @vcc{dm_ch}[acmag] = 0",
                f"alter @vdp{cm_ch}[acmag] = 0",
                f"alter @vdn{cm_ch}[acmag] = 0",
                f"alter @vcc{cm_ch}[acmag] = 1",
                "ac lin 1 50 50",
                "let a_out0 = v(voutp) - v(voutn)",
                "let a_out1 = v(voutp1) - v(voutn1)",
                f"wrdata ac_{phase}_{tag}_{run}_s{{$set}}.txt a_out0 a_out1",
            ]
    for ch in CHANNELS:
        out += [f"alter @vdp{ch}[acmag] = 0", f"alter @vdn{ch}[acmag] = 0", f"alter @vcc{ch}[acmag] = 0"]
    return out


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


def read_sweep(path: str, points: int, columns: int = 3) -> list[tuple]:
    rows = read_columns(path, columns)
    if len(rows) != points:
        raise BenchError(f"{os.path.basename(path)}: {len(rows)} VICM steps, expected {points}")
    return [tuple(r) for r in rows]


def read_ac(path: str) -> tuple[complex, complex]:
    """Both channels' VOUTP - VOUTN of one 50 Hz AC run."""
    rows = read_columns(path, 5)  # frequency, then real and imaginary of each channel
    if len(rows) != 1 or abs(rows[0][0] - 50.0) > 1e-6:
        raise BenchError(f"{os.path.basename(path)}: expected one point at 50 Hz")
    return complex(rows[0][1], rows[0][2]), complex(rows[0][3], rows[0][4])


def read_witness(path: str, row: int = 0) -> tuple[float, float, float]:
    rows = read_columns(path, 4)  # scale, resistance, vdd, ibias pin
    if row >= len(rows):
        raise BenchError(f"{os.path.basename(path)}: {len(rows)} rows, no row {row}")
    return rows[row][1], rows[row][2], rows[row][3]


def witness_row() -> int:
    """The first sweep's point at mid-rail."""
    for i, (v, _) in enumerate(plan_points()):
        if abs(v - WITNESS_VICM) < 1e-9:
            return i
    raise BenchError(f"the production plan has no point at {WITNESS_VICM} V")


def check_log(log: str, rc: int) -> None:
    bad = [line for line in log.splitlines()
           if any(k in line.lower() for k in ("error", "timestep too small", "aborted", "no such vector",
                                                 "iteration limit") + OP_FAILED)]
    if rc != 0 or bad or "trim_bench: session complete" not in log:
        detail = "; ".join(bad[:5]) or "no completion line"
        raise BenchError(f"ngspice failed (exit {rc}): {detail}")


def corner_figures(run_dir: str, code_set: int, vdd: float, phases: list[str]) -> dict:
    """Each channel's output common-mode shift (mV), CMRR and input offset at both test points."""
    _, _, _, n_corner = sweep_spec(vdd)
    sweep = read_sweep(os.path.join(run_dir, f"corner_s{code_set}.txt"), n_corner, columns=5)
    vicm = [row[0] for row in sweep]
    figures = {}
    for ch in CHANNELS:
        voutp = [row[1 + 2 * ch] for row in sweep]
        voutn = [row[2 + 2 * ch] for row in sweep]
        result = {"shift_mv": measure.cm_shift(voutp, voutn) * 1e3, "cmrr": {}, "offset_uv": {}, "gain": {}}
        for tag, at in (("lo", AC_MARGIN), ("hi", vdd - AC_MARGIN)):
            found = []
            for phase in phases:
                run_a = read_ac(os.path.join(run_dir, f"ac_{phase}_{tag}_a_s{code_set}.txt"))
                run_b = read_ac(os.path.join(run_dir, f"ac_{phase}_{tag}_b_s{code_set}.txt"))
                a_dm, a_cm = (run_a[0], run_b[0]) if ch == 0 else (run_b[1], run_a[1])
                found.append(measure.cmrr_db(a_dm, a_cm))
                if phase == "corner":
                    result["gain"][tag] = abs(a_dm)
                    result["offset_uv"][tag] = measure.input_offset(vicm, voutp, voutn, a_dm, at) * 1e6
            result["cmrr"][tag] = (found, measure.worst(found, "min"))
        figures[ch] = result
    return figures


def clear_outputs(run_dir: str) -> None:
    """Remove what an earlier session of this run wrote, so that nothing stale is read."""
    for name in os.listdir(run_dir):
        if name in (PICK_FILE, NEXT_FILE) or (name.endswith(".txt") and name.startswith(
                ("trim27_", "trimsp_", "corner_", "ac_", "witness_"))):
            os.remove(os.path.join(run_dir, name))


class NeedSweep(Exception):
    """The procedure asked for a code whose sweep the session has not run yet."""

    def __init__(self, code: int):
        super().__init__(f"code {code} not swept yet")
        self.code = code


def read_indexed(path: str, first: int, count: int) -> list[list[float]]:
    """Rows (vicm, voutp, voutn) of a sweep of the plan's index, which is its scale, from first on."""
    rows = read_columns(path, 4)
    if len(rows) != count:
        raise BenchError(f"{os.path.basename(path)}: {len(rows)} points, expected {count}")
    for i, row in enumerate(rows):
        if abs(row[0] - (first + i)) > 1e-6:
            raise BenchError(f"{os.path.basename(path)}: point {i} has index {row[0]}, expected {first + i}")
    return [row[1:] for row in rows]


def read_sparse(path: str) -> list[tuple]:
    """(vicm, voutp, voutn) of a sweep on the production plan, the points read only."""
    points = plan_points()
    rows = read_indexed(path, 0, len(points))
    return [tuple(row) for row, (_, step) in zip(rows, points) if step is not None]


def sweeps_reader(run_dir: str, ch: int, plan: int):
    """The ngspice adapter of the trim procedure's reader: one channel's sweeps on one plan written so far."""
    _, _, _, n_trim = sweep_spec(TRIM_VDD)
    prefix = "trimsp" if plan == SPARSE else "trim27"

    def reader(code: int):
        path = os.path.join(run_dir, f"{prefix}_{ch}_c{code}.txt")
        if not os.path.exists(path):
            raise NeedSweep(code)
        return read_sparse(path) if plan == SPARSE else read_sweep(path, n_trim)
    return reader


def production(run_dir: str, ch: int) -> trim.TrimResult:
    """The production procedure on one channel's 27 C / 1.2 V readings on its own plan."""
    return trim.trim_part(sweeps_reader(run_dir, ch, SPARSE), search="sparse", vref=TRIM_VDD / 2)


def reference(run_dir: str, ch: int) -> trim.TrimResult:
    """The exhaustive search on one channel's 41-step sweeps of every code."""
    return trim.trim_part(sweeps_reader(run_dir, ch, FINE), search="exhaustive", vref=TRIM_VDD / 2)


def choose(run_dir: str, ch: int, exhaustive: bool):
    """The production procedure and, on a nominal run, the exhaustive search as its reference."""
    return production(run_dir, ch), (reference(run_dir, ch) if exhaustive else None)


def write_table(run_dir: str, corner: str, seed: str) -> None:
    """Every sweep taken, as tables in the form a tester's file has: the production procedure's readings and
    the reference's 41-step sweeps."""
    for name, plan in (("trim_readings_sparse.txt", SPARSE), ("trim_readings.txt", FINE)):
        with open(os.path.join(run_dir, name), "w", encoding="utf-8") as f:
            f.write(f"# channel code vicm voutp voutn (V) at {TRIM_TEMP:g} C, {TRIM_VDD:g} V; corner {corner},"
                    f" seed {seed}\n")
            for ch in CHANNELS:
                reader = sweeps_reader(run_dir, ch, plan)
                for code in trim.CODES:
                    try:
                        sweep = reader(code)
                    except NeedSweep:
                        continue
                    for v, p, n in sweep:
                        f.write(f"{ch} {code} {v:.6f} {p:.9f} {n:.9f}\n")


def _raw_codes(path: str, codes: list[int]) -> None:
    names = "".join(f"\t{i}\ttrim_code{i}\tnotype\n" for i in range(len(codes)))
    values = "".join(f"\t{c}\n" for c in codes).replace("\t", " 0\t", 1)
    with open(path, "w", encoding="utf-8") as f:
        f.write(f"Title: trim codes\nDate: -\nPlotname: trim codes\nFlags: real\nNo. Variables: {len(codes)}\n"
                f"No. Points: 1\nVariables:\n{names}Values:\n{values}")


def next_step(run_dir: str) -> int:
    """In-session step: name each channel's next code to sweep and its plan, or, when both are done, the codes
    picked. The production procedure runs first; a nominal run then sweeps every code on the 41-step plan for
    the exhaustive search. A part that fails writes neither file, so the session stops at its next load."""
    for name in (NEXT_FILE, PICK_FILE):
        if os.path.exists(os.path.join(run_dir, name)):
            os.remove(os.path.join(run_dir, name))
    wanted, picked = [], []
    for ch in CHANNELS:
        try:
            picked.append(production(run_dir, ch).code)
            wanted.append(-1)
        except NeedSweep as need:
            wanted.append(need.code)
    if any(code >= 0 for code in wanted):
        _raw_codes(os.path.join(run_dir, NEXT_FILE), wanted + [SPARSE])
        return 0
    if not os.environ.get("SIGNOFF_SEED"):
        for ch in CHANNELS:
            try:
                reference(run_dir, ch)
                wanted[ch] = -1
            except NeedSweep as need:
                wanted[ch] = need.code
        if any(code >= 0 for code in wanted):
            _raw_codes(os.path.join(run_dir, NEXT_FILE), wanted + [FINE])
            return 0
    _raw_codes(os.path.join(run_dir, PICK_FILE), picked)
    _raw_codes(os.path.join(run_dir, NEXT_FILE), wanted + [0])
    return 0


def main() -> int:
    t0 = time.monotonic()
    run = run_env("trim")
    run_dir, header, netlist, corner, process = run.dir, run.header, run.netlist, run.corner, run.process
    vdd, temp, ibias = run.vdd, run.temp, run.ibias
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal run)"
    hot = process == "ss"
    nominal = not os.environ.get("SIGNOFF_SEED")

    # session, again with the next operating-point order if one failed
    for op_method in op_order(process):
        clear_outputs(run_dir)
        path = os.path.join(run_dir, "trim.sp")
        with open(path, "w", encoding="utf-8") as f:
            f.write(deck(header, netlist, vdd, temp, ibias, hot, op_method, nominal))
        proc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        with open(os.path.join(run_dir, f"trim_{op_method}.log"), "w", encoding="utf-8") as f:
            f.write(log)
        if not op_failed(log):
            break
        print(f"trim: an operating point failed with op method '{op_method}'"
              f" (trim_{op_method}.log); the session runs again, whole, with the next")
    write_table(run_dir, corner, seed)
    if not os.path.exists(os.path.join(run_dir, PICK_FILE)):
        for ch in CHANNELS:
            choose(run_dir, ch, nominal)  # raises the reason the in-session search wrote no code
        raise BenchError(f"{PICK_FILE} is missing: the in-session search did not finish")
    check_log(log, proc.returncode)
    t_sim = time.monotonic() - t0

    # codes and corner figures
    results = {ch: choose(run_dir, ch, nominal) for ch in CHANNELS}
    phases = ["corner"] + (["hot"] if hot else [])
    picked = corner_figures(run_dir, 0, vdd, phases)
    reset = corner_figures(run_dir, 1, vdd, ["corner"]) if nominal else None

    # what each phase ran at
    w_trim = read_witness(os.path.join(run_dir, "witness_trim.txt"), witness_row())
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

    # report
    t_all = time.monotonic() - t0
    cpu = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
              for field in ("ru_utime", "ru_stime"))
    print(f"trim: corner {corner} (process {process}, seed {seed}), one ngspice session (op method"
          f" '{op_method}'), {t_sim:.1f} s of simulation, {t_all:.1f} s in all, {cpu:.1f} s of CPU (user + sys)")
    for name, t_set, v_set, w in checks:
        print(f"trim: {name} phase ran at {t_set:g} C, VDD {w[1]:.4f} V (set {v_set:g} V);"
              f" thermometer rhigh {w[0] / 1e3:.2f} kOhm, IBIAS pin {w[2]:.4f} V")
    temps = [temp] + ([HOT_TEMP] if hot else [])
    points = (("lo", AC_MARGIN), ("hi", vdd - AC_MARGIN))
    for ch in CHANNELS:
        chosen, every = results[ch]
        code = chosen.code
        label = f"trim: channel {ch}:"
        print(f"{label} chosen code {code} ({code:04b}), {chosen.search} search: {chosen.sweeps} codes read,"
              f" {chosen.readings} readings (codes {', '.join(str(c) for c in chosen.shifts_mv)} on"
              f" {len(trim.SPARSE_VICM)} VICM steps); largest miss of a prediction {chosen.bend_mv:.2f} mV")
        if every:
            verdict = "agrees" if every.code == code else "differs"
            print(f"{label} picks at {TRIM_TEMP:g} C, {TRIM_VDD:g} V: {chosen.search} search code {code}"
                  f" ({chosen.shift_mv:.2f} mV on its steps, {every.shifts_mv[code]:.2f} mV on 41 steps);"
                  f" exhaustive search code {every.code} ({every.shift_mv:.2f} mV, {every.sweeps} codes,"
                  f" {every.readings} readings): {verdict}")
        else:
            print(f"{label} a mismatch sample runs the production search alone")
        print(f"{label} at {TRIM_TEMP:g} C, {TRIM_VDD:g} V the shift is {chosen.untrimmed_shift_mv:.2f} mV"
              f" untrimmed (code 8) and {chosen.shift_mv:.2f} mV at code {code}, on the production steps;"
              f" residual {chosen.slope_mv_per_code:+.2f} mV a code")
        print(f"{label} shifts at 27 C, 1.2 V by code (mV), predicted from codes "
              f"{' and '.join(str(c) for c in trim.SPARSE_CODES)}: "
              + " ".join(f"{c}:{s:.1f}" for c, s in chosen.predicted_mv.items()))
        if every:
            print(f"{label} shifts at 27 C, 1.2 V by code (mV), 41 steps: "
                  + " ".join(f"{c}:{s:.1f}" for c, s in every.shifts_mv.items()))
        if reset:
            r = reset[ch]
            print(f"{label} untrimmed (code 8) at the corner, {temp:g} C: shift {r['shift_mv']:.2f} mV; "
                  + "; ".join(f"VICM {at:.2f} V: CMRR {r['cmrr'][tag][1].db:.2f} dB, input offset"
                              f" {r['offset_uv'][tag]:+.1f} uV" for tag, at in points))
        f = picked[ch]
        if not reset:
            c8 = read_sparse(os.path.join(run_dir, f"trimsp_{ch}_c{trim.RESET_CODE}.txt"))
            offsets = [measure.input_offset([r[0] for r in c8], [r[1] for r in c8], [r[2] for r in c8],
                                            f["gain"][tag], at) * 1e6
                       for tag, at in (("lo", AC_MARGIN), ("hi", TRIM_VDD - AC_MARGIN))]
            print(f"{label} untrimmed (code 8) at {TRIM_TEMP:g} C, {TRIM_VDD:g} V (trim readings, over the corner's"
                  f" gain): input offset {offsets[0]:+.1f} uV at VICM {AC_MARGIN:.2f} V,"
                  f" {offsets[1]:+.1f} uV at VICM {TRIM_VDD - AC_MARGIN:.2f} V")
        print(f"{label} at code {code}, {temp:g} C: "
              + "; ".join(f"VICM {at:.2f} V: gain {f['gain'][tag]:.3f} V/V at 50 Hz, input offset"
                          f" {f['offset_uv'][tag]:+.1f} uV" for tag, at in points))
        print(f"cm_shift_mv = {f['shift_mv']:.4f}")
        for tag, at in points:
            found, worst = f["cmrr"][tag]
            each = ", ".join(f"{c.db:.2f} dB at {t:g} C" for c, t in zip(found, temps))
            print(f"{label} CMRR at VICM {at:.2f} V: {each}" + (" (the worse is printed)" if hot else ""))
            if worst.capped:
                print(f"note: channel {ch}, VICM {at:.2f} V: {worst.note}")
            print(f"cmrr_db = {worst.db:.4f}")
    gains = [picked[ch]["gain"]["lo"] for ch in CHANNELS]
    print(f"trim: channel gain match at 50 Hz, VICM {AC_MARGIN:.2f} V: {measure.match_pct(*gains):+.3f} %"
          " (channel 1 against channel 0, in % of their mean)")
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
