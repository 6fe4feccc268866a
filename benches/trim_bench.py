#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------------------
# trim_bench.py  Production trim of both channels, then corner figures
# ----------------------------------------------------------------------------------------------------------------
"""Command bench "trim": benches/trim.sp as one ngspice session a corner and sample. `trim_bench.py --next
RUN_DIR` is the session's call for its next job."""

from __future__ import annotations

import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from quarail import measure, trim  # noqa: E402
from quarail import trim_procedure as procedure  # noqa: E402
from quarail.session import BenchError, op_failed, op_order, run_env  # noqa: E402

CHANNELS = procedure.CHANNELS
AC_MARGIN = procedure.AC_MARGIN


def check_log(log: str, rc: int) -> None:
    bad = procedure.bad_lines(log)
    if rc != 0 or bad or "trim_bench: session complete" not in log:
        detail = "; ".join(bad[:5]) or "no completion line"
        raise BenchError(f"ngspice failed (exit {rc}): {detail}")


def next_step(run_dir: str) -> int:
    run = run_env("trim")
    procedure.next_step(run_dir, run.vdd, run.temp, run.process == "ss", not os.environ.get("SIGNOFF_SEED"))
    return 0


def main() -> int:
    t0 = time.monotonic()
    run = run_env("trim")
    run_dir, corner, process, vdd, temp = run.dir, run.corner, run.process, run.vdd, run.temp
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal run)"
    hot = process == "ss"
    nominal = not os.environ.get("SIGNOFF_SEED")
    full = procedure.full_corner(hot, nominal)

    # session, again with the next operating-point order if one failed
    for op_method in op_order(process):
        procedure.clear_outputs(run_dir)
        path = os.path.join(run_dir, "trim.sp")
        with open(path, "w", encoding="utf-8") as f:
            f.write(procedure.session_deck(f"Quarail trim bench, corner {corner} (benches/trim.sp, written by"
                                           " benches/trim_bench.py)", run.header, run.netlist, run.ibias,
                                           op_method, __file__))
        proc = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        with open(os.path.join(run_dir, f"trim_{op_method}.log"), "w", encoding="utf-8") as f:
            f.write(log)
        if not op_failed(log):
            break
        print(f"trim: an operating point failed with op method '{op_method}'"
              f" (trim_{op_method}.log); the session runs again, whole, with the next")
    procedure.write_table(run_dir, corner, seed)
    try:
        results = procedure.picks(run_dir, nominal)  # raises the reason a part failed
    except procedure.NeedSweep as need:
        raise BenchError(f"the session stopped before the procedure finished: {need}") from None
    check_log(log, proc.returncode)
    t_sim = time.monotonic() - t0

    # corner figures at the codes picked, and at the reset codes on a nominal run
    phases = ["corner"] + (["hot"] if hot else [])
    picked = procedure.corner_figures(run_dir, 0, vdd, phases, full)
    reset = procedure.corner_figures(run_dir, 1, vdd, ["corner"]) if nominal else None

    # what each phase ran at
    w_trim = procedure.read_witness(os.path.join(run_dir, "witness_trim.txt"), procedure.witness_row())
    w_corner = procedure.corner_witness(run_dir, vdd, full)
    checks = [("trim", trim.TRIM_TEMP_C, trim.TRIM_VDD, w_trim), ("corner", temp, vdd, w_corner)]
    if hot:
        checks.append(("hot", procedure.HOT_TEMP, vdd,
                       procedure.read_witness(os.path.join(run_dir, "witness_hot.txt"), procedure.hand_row(vdd))))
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
    if not full:
        print(f"trim: a mismatch sample at corner {corner} runs the corner's CM sweep alone: no 50 Hz AC runs and"
              " no hand-over sweep, so no gain, offset, CMRR or hand-over figure is printed")
    temps = [temp] + ([procedure.HOT_TEMP] if hot else [])
    points = ((0, AC_MARGIN), (1, vdd - AC_MARGIN))
    for ch in CHANNELS:
        chosen, step, every = results[ch].cm, results[ch].step, results[ch].reference
        code = chosen.code
        label = f"trim: channel {ch}:"
        f = picked[ch]
        print(f"{label} chosen code {code} ({code:04b}), {chosen.search} search: {chosen.sweeps} codes read,"
              f" {chosen.readings} readings (codes {', '.join(str(c) for c in chosen.shifts_mv)} on"
              f" {len(trim.SPARSE_VICM)} VICM steps); largest miss of a prediction {chosen.bend_mv:.2f} mV")
        if every:
            verdict = "agrees" if every.code == code else "differs"
            print(f"{label} picks at {trim.TRIM_TEMP_C:g} C, {trim.TRIM_VDD:g} V: {chosen.search} search code {code}"
                  f" ({chosen.shift_mv:.2f} mV on its steps, {every.shifts_mv[code]:.2f} mV on 41 steps);"
                  f" exhaustive search code {every.code} ({every.shift_mv:.2f} mV, {every.sweeps} codes,"
                  f" {every.readings} readings): {verdict}")
        else:
            print(f"{label} a mismatch sample runs the production search alone")
        print(f"{label} at {trim.TRIM_TEMP_C:g} C, {trim.TRIM_VDD:g} V the shift is {chosen.untrimmed_shift_mv:.2f} mV"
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
                  + "; ".join(f"VICM {at:.2f} V: CMRR {r['cmrr'][p][1].db:.2f} dB, input offset"
                              f" {r['offset_uv'][p]:+.1f} uV" for p, at in points))
        elif full:
            c8 = chosen.taken[trim.RESET_CODE]
            offsets = [measure.input_offset([r[0] for r in c8], [r[1] for r in c8], [r[2] for r in c8],
                                            f["gain"]["corner"][p], at) * 1e6
                       for p, at in ((0, AC_MARGIN), (1, trim.TRIM_VDD - AC_MARGIN))]
            print(f"{label} untrimmed (code 8) at {trim.TRIM_TEMP_C:g} C, {trim.TRIM_VDD:g} V (trim readings, over"
                  f" the corner's gain): input offset {offsets[0]:+.1f} uV at VICM {AC_MARGIN:.2f} V,"
                  f" {offsets[1]:+.1f} uV at VICM {trim.TRIM_VDD - AC_MARGIN:.2f} V")
        if full:
            print(f"{label} at code {code}, {temp:g} C: "
                  + "; ".join(f"VICM {at:.2f} V: gain {f['gain']['corner'][p]:.3f} V/V at 50 Hz, input offset"
                              f" {f['offset_uv'][p]:+.1f} uV" for p, at in points))
        print(f"cm_shift_mv = {f['shift_mv']:.4f}")
        for p, at in (points if full else ()):
            found, worst = f["cmrr"][p]
            each = ", ".join(f"{c.db:.2f} dB at {t:g} C" for c, t in zip(found, temps))
            print(f"{label} CMRR at VICM {at:.2f} V: {each}" + (" (the worse is printed)" if hot else ""))
            if worst.capped:
                print(f"note: channel {ch}, VICM {at:.2f} V: {worst.note}")
            print(f"cmrr_db = {worst.db:.4f}")

        # step code and hand-over figures
        print(f"{label} step code {step.code} picked (predicted {step.predicted_code}) at code {code},"
              f" {trim.TRIM_TEMP_C:g} C, {trim.TRIM_VDD:g} V: step codes {', '.join(map(str, step.codes_read))} read,"
              f" {step.readings} readings on {len(trim.STEP_VICM)} VICM steps beyond the CM trim; VOUTP - VOUTN"
              f" across the hand-overs moves {step.slope_mv_per_code:+.3f} mV a step code")
        untrimmed, trimmed = "", ""
        if full:
            g_trim = min(f["gain"]["corner"].values())
            untrimmed = f" ({step.untrimmed_pp_mv / g_trim * 1e3:.1f} uV over the corner's gain)"
            trimmed = f" ({step.pp_mv / g_trim * 1e3:.1f} uV)"
        print(f"{label} untrimmed step (step code {trim.STEP_RESET_CODE}): VOUTP - VOUTN {step.untrimmed_step_mv:+.3f} mV"
              f" from VICM {trim.STEP_VICM[0]:.2f} to {trim.STEP_VICM[-1]:.2f} V, peak-to-peak"
              f" {step.untrimmed_pp_mv:.3f} mV{untrimmed}; {step.pp_mv:.3f} mV{trimmed} at step code {step.code}")
        print(f"{label} peak-to-peak of VOUTP - VOUTN by step code (mV), read: "
              + " ".join(f"{c}:{x:.3f}" for c, x in step.pp_by_code_mv.items()))
        if not full:
            continue
        pp_each = ", ".join(f"{x:.1f} uV at {t:g} C" for x, t in zip(f["hand_pp_uv"], temps))
        cmrr_each = ", ".join(f"{c.db:.2f} dB at {t:g} C" for c, t in zip(f["hand_cmrr"], temps))
        print(f"{label} hand-over at codes {code} and {step.code}, VICM {AC_MARGIN:.2f} to {vdd - AC_MARGIN:.2f} V"
              f" in {procedure.HAND_STEP * 1e3:g} mV steps: peak-to-peak {pp_each}; CMRR {cmrr_each}"
              + (" (the worse of each is printed)" if hot else ""))
        worst_cmrr = measure.worst(f["hand_cmrr"], "min")
        if worst_cmrr.capped:
            print(f"note: channel {ch}, hand-over: VOUTP - VOUTN is flat over the span, handover_cmrr_db capped"
                  f" at {measure.CMRR_CAP_DB:g} dB")
        print(f"handover_pp_uv = {measure.worst(f['hand_pp_uv'], 'max'):.4f}")
        print(f"handover_cmrr_db = {worst_cmrr.db:.4f}")
    if full:
        gains = [picked[ch]["gain"]["corner"][0] for ch in CHANNELS]
        print(f"trim: channel gain match at 50 Hz, VICM {AC_MARGIN:.2f} V: {measure.match_pct(*gains):+.3f} %"
              " (channel 1 against channel 0, in % of their mean)")
    return 0


if __name__ == "__main__":
    sys.exit(procedure.command("trim", "trim bench", main, next_step))
